* SPAD bench model

* The avalanche is a 1.5 V excess-bias source behind 800 Ohm, switched on by
* trigger (0 to 1 V) for 0.6 ns, so the anode stops at the breakdown limit.
.subckt spad anode trigger vss
Canode anode vss 50f
Bavalanche vss anode I = max(v(trigger, vss), 0) * max(1.5 - v(anode, vss), 0) / 800
.ends
