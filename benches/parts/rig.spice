* column bench rig

.include ../../spice/ingate.spice
.include spad.spice

* supply and bench levels
Vsupply vdd 0 {vdd}
Vground vss 0 0
Rrst vrst_source vrst 1k
Crst vrst 0 10p
Vref_source vref_source 0 {vref}
Rref vref_source vref 1k
Cref vref 0 10p
Vhi_source vtrim_hi_source 0 {vtrim_hi}
Rhi vtrim_hi_source vtrim_hi 1k
Chi vtrim_hi 0 10p
Vlo_source vtrim_lo_source 0 {vtrim_lo}
Rlo vtrim_lo_source vtrim_lo 1k
Clo vtrim_lo 0 10p
Vq_source vq_source 0 {vq}
Rq vq_source vq 1k
Cq vq 0 10p
Ibias vdd nbias 0.5u

* window
Rwindow window_source window 50

* SPADs
xspad0 anode0 trigger0 0 spad
xspad1 anode1 trigger1 0 spad
xspad2 anode2 trigger2 0 spad
xspad3 anode3 trigger3 0 spad
xspad4 anode4 trigger4 0 spad
xspad5 anode5 trigger5 0 spad
xspad6 anode6 trigger6 0 spad
xspad7 anode7 trigger7 0 spad

* column under test
xdut anode0 anode1 anode2 anode3 anode4 anode5 anode6 anode7
+ vq vrst vref vtrim_hi vtrim_lo nbias window
+ code0 code1 code2 code3 code4 rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst_ref
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 win_en compare
+ col ref_out decision vdd 0 ingate
