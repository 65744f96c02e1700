Match of the column and reference sinks

* The bias cell is read as a schematic part of the bench, so the row judges column_sink alone.
.include ../build/netlist/bias.spice

* supply
Vsupply vdd 0 {vdd}

* bias current with the board source's output resistance and decoupling
Ibias vdd nbias 0.5u
Rbias vdd nbias 100meg
Cbias nbias 0 10p
xbias nbias pbias vdd 0 bias

* both drains held at 0.8 V, between the two lines' operating points
Vcol col_source 0 0.8
Rcol col_source col 1k
Vref ref_source 0 0.8
Rref ref_source ref_out 1k
xsink col ref_out nbias 0 column_sink

.control
set num_threads=1
op
let col_ua = -i(Vcol) * 1e6
let ref_ua = -i(Vref) * 1e6
let sink_match_pct = 100 * abs(col_ua - ref_ua) / ((col_ua + ref_ua) / 2)
print col_ua
print ref_ua
print sink_match_pct
.endc

.end
