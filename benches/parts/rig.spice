* column bench rig

.include ../../spice/ingate.spice
.include spad.spice

* supply and bench levels
.param vtrim_hi=0.2 vtrim_lo=0.01 vq=0.9 vtransfer=0.45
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
Vtransfer_source vtransfer_source 0 {vtransfer}
Rtransfer vtransfer_source vtransfer 1k
Ctransfer vtransfer 0 10p
Ibias vdd nbias 0.5u

* clock
Rclk clk_source clk 50

* window
Rwindow window_source window 50

* SPADs, each with its own swing, series resistance and anode capacitance,
* which a bench may set after this file
.param swing0={swing} swing1={swing} swing2={swing} swing3={swing} swing4={swing} swing5={swing} swing6={swing} swing7={swing}
.param series0=800 series1=800 series2=800 series3=800 series4=800 series5=800 series6=800 series7=800
.param anode_cap0=50f anode_cap1=50f anode_cap2=50f anode_cap3=50f anode_cap4=50f anode_cap5=50f anode_cap6=50f anode_cap7=50f
xspad0 anode0 trigger0 0 spad swing={swing0} series={series0} capacitance={anode_cap0}
xspad1 anode1 trigger1 0 spad swing={swing1} series={series1} capacitance={anode_cap1}
xspad2 anode2 trigger2 0 spad swing={swing2} series={series2} capacitance={anode_cap2}
xspad3 anode3 trigger3 0 spad swing={swing3} series={series3} capacitance={anode_cap3}
xspad4 anode4 trigger4 0 spad swing={swing4} series={series4} capacitance={anode_cap4}
xspad5 anode5 trigger5 0 spad swing={swing5} series={series5} capacitance={anode_cap5}
xspad6 anode6 trigger6 0 spad swing={swing6} series={series6} capacitance={anode_cap6}
xspad7 anode7 trigger7 0 spad swing={swing7} series={series7} capacitance={anode_cap7}

* column under test
xdut anode0 anode1 anode2 anode3 anode4 anode5 anode6 anode7
+ vq vrst vref vtrim_hi vtrim_lo vtransfer nbias window clk
+ code0 code1 code2 code3 code4 rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst_ref
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 win_en compare
+ col ref_out decision vdd 0 ingate
