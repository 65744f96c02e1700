# Routed controller current

## Failure

The operation bench adds the synthesized controller's current to the column's, and the supply row leaves 0.38 uA for the routed controller above the synthesized 2.98 uA. The first routed controllers drew far more. With the stock clock tree stage the routed controller drew 30.95 uA, and with no tree but the counter clocked on the rising edge it still drew 4.21 uA.

## Cause

The stock tree builder puts a tree of `clkbuf_16` on clk and on each gated clock, and balances the control gate against count[0] with a chain of seven more `clkbuf_16` on clk. Each buffer on clk draws about 4 uW. A tree of `clkbuf_1` with no delay chain and no dummy loads still drew 4.50 uA, because its three buffers on clk draw 2.0 uW between them.

With no tree, count[0] was clocked straight from clk while the registers it feeds are clocked through two gate levels. The paths from count[0] into them had a few tens of picoseconds of hold slack at the fast corner, and hold repair put `dlygate4sd3_1` cells on count[0]'s net, which toggles at 10 MHz. One such cell drew 0.62 to 0.77 uW.

The extracted wiring adds about 0.3 uA against the synthesized figure, which estimates wire loads.

## Fix

- The tree stage builds no buffered tree (CTS_ARGS in `flow/config.mk`). The controller's gates distribute clk, with at most 13 sinks on a gated net.
- count[0] toggles on the fall of clk. The count then settles in the second half of each clock, and every path from the counter has half a clock of setup and hold, so no delay cell lands on the counter's nets. The release of count_hold has half a clock of recovery and removal against every stage's clock, so the SDC needs no exception for it.
- count[0] and the ripple stages are kit flops whose Q_N feeds the toggle, and the ripple inverters are `inv_1`.
- Synthesis uses the area script, placement is at 60% utilisation and not timing driven.

| Step | Routed current (uA) |
| --- | --- |
| Stock tree stage | 30.95 |
| clkbuf_1 tree, no delay chain or dummy load | 4.50 |
| No tree, count[0] on the rising edge, hold margin 0.05 ns | 4.21 |
| Ripple stages with Q_N, denser and not timing-driven placement | 3.89 |
| Area script, counter nets kept from hold repair | 3.57 |
| count[0] on the falling edge | 3.30 |
| inv_1 ripple inverters, 60% utilisation | 3.28 |

Each figure is the routed netlist simulated in Icarus with the bench of `scripts/controller_power.py` (decisions 011110, window of the second readout frame) and OpenSTA's report_power at tt with the extracted SPEF, as `flow/run.py` measures it. The first three rows use the final RTL with the tree arguments changed, and the middle rows are intermediate versions of the RTL and `flow/config.mk`.

## Result

`signoff sim signoff/ingate.toml flow --corner tt` gives routed_controller_ua = 3.2814 against synthesized_controller_ua = 2.8543, with setup slack 7.18 ns, hold slack 0.091 ns and no violation. The operation bench at tt (`signoff sim signoff/ingate.toml operation --corner tt`) gives analog_ua = 8.6371, controller_ua = 2.8543, idd_ua = 11.491 and count_errors = 0. With the routed figure in place of the synthesized one the column draws 11.92 uA, within the 12 uA row. The only hold cells left are on the synchronised reset, which changes only at reset.
