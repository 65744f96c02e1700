* SPAD bench model

* The avalanche is an excess-bias source of swing (1.5 V) behind 800 Ohm,
* switched on by trigger (0 to 1 V) for as long as the trigger lasts, so the
* anode stops at the breakdown limit. Each SPAD can take its own swing,
* series resistance and anode capacitance.
.param swing=1.5
.subckt spad anode trigger vss swing={swing} series=800 capacitance=50f
Canode anode vss {capacitance}
Bavalanche vss anode I = max(v(trigger, vss), 0) * max({swing} - v(anode, vss), 0) / {series}
.ends
