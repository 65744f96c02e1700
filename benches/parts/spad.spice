* SPAD bench model

* The avalanche is an excess-bias source of swing (1.5 V) behind 800 Ohm,
* switched on by trigger (0 to 1 V) for 0.6 ns, so the anode stops at the
* breakdown limit.
.param swing=1.5
.subckt spad anode trigger vss
Canode anode vss 50f
Bavalanche vss anode I = max(v(trigger, vss), 0) * max({swing} - v(anode, vss), 0) / 800
.ends
