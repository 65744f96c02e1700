# Tree builder crash in the controller flow

## Failure

The first runs of `flow/run.py` stopped in the clock tree stage. `clock_tree_synthesis` ended with signal 11 inside `sta::Sta::checkFanoutPreamble`, called from the tree builder's characterisation.

## Cause

The stock CTS script calls `repair_clock_inverters` before the tree builder. It puts a copy of each inverter in a clock network next to each of its loads and deletes the original. The ripple inverters carry the stages' generated clocks on their outputs, so the clocks were left on deleted pins (the copies came back as `ripple[N].clock_inverter.inverter_65` and so on), and the next timing update crashed. A session that loaded the placed design and ran the tree builder without `repair_clock_inverters` finished, with or without the 5% derate in the SDC.

## Fix

`flow/pre_cts.tcl` (PRE_CTS_TCL) marks the seven ripple inverters dont_touch, so `repair_clock_inverters` leaves them alone. The flow then runs to the finished layout in about 2.5 minutes on two cores (`signoff sim signoff/ingate.toml flow --corner tt`, 3.3 CPU-minutes with the timing and power steps).
