Step match of the four pixels of one quad

.include parts/spad.spice

* supply and bench levels through the board's source resistance
Vsupply vdd 0 {vdd}
Vground vss 0 0
Vrst_source vrst_source 0 1.35
Rrst vrst_source vrst 1k
Crst vrst 0 10p
Vq_source vq_source 0 0.9
Rq vq_source vq 1k
Cq vq 0 10p
Vcol_source col_source 0 0.6
Rcol col_source col 1k
Vtransfer_source transfer_source 0 1.04
Rtransfer transfer_source transfer 1k
Ctransfer transfer 0 1p

* Preset is high for the first 22.4 ns of each period, so that it falls
* 2.5 ns before the window opens at 25 ns.
Vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 22.4n 50n)
Rpreset clock_source preset 50

* The window's low level comes straight from the bench, because the quad
* is judged without the trim string and the window driver.
Vwindow window_source 0 pulse({vdd} 0.11 25n 100p 100p 1.4n 50n)
Rwindow window_source win 50

* reset released at 1 us, every pixel deselected
Vreset reset_source 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
Rrst0 reset_source rst0 50
Rrst1 reset_source rst1 50
Rrst2 reset_source rst2 50
Rrst3 reset_source rst3 50
Rsel0 0 sel0 50
Rsel1 0 sel1 50
Rsel2 0 sel2 50
Rsel3 0 sel3 50

* one photon into each pixel at the middle of the window at 1.525 us
Vlaser trigger0 0 pulse(0 1 1.52585u 20p 20p 0.56n 1)
Rlaser1 trigger1 trigger0 1
Rlaser2 trigger2 trigger0 1
Rlaser3 trigger3 trigger0 1
xspad0 anode0 trigger0 0 spad
xspad1 anode1 trigger1 0 spad
xspad2 anode2 trigger2 0 spad
xspad3 anode3 trigger3 0 spad

xquad anode0 anode1 anode2 anode3 vq win rst0 rst1 rst2 rst3
+ sel0 sel1 sel2 sel3 vrst col preset transfer vdd vss pixel_quad

.option method=trap trtol=1

.control
set num_threads=1
save v(xquad.xpixel0.store) v(xquad.xpixel1.store) v(xquad.xpixel2.store) v(xquad.xpixel3.store)
* Cap the step at 20 ps to follow the 0.3 ns node2 pulse that empties the
* bucket. A 5 ns cap overstates the step by 0.7%.
tran 1n 1.6u 0 20p

* Read each step after the refill, which the next preset edge ends.
meas tran before0 find v(xquad.xpixel0.store) at=1.52u
meas tran after0 find v(xquad.xpixel0.store) at=1.555u
meas tran before1 find v(xquad.xpixel1.store) at=1.52u
meas tran after1 find v(xquad.xpixel1.store) at=1.555u
meas tran before2 find v(xquad.xpixel2.store) at=1.52u
meas tran after2 find v(xquad.xpixel2.store) at=1.555u
meas tran before3 find v(xquad.xpixel3.store) at=1.52u
meas tran after3 find v(xquad.xpixel3.store) at=1.555u
let steps = vector(4)
let steps[0] = (before0 - after0) * 1000
let steps[1] = (before1 - after1) * 1000
let steps[2] = (before2 - after2) * 1000
let steps[3] = (before3 - after3) * 1000
print steps
let quad_step_mean_mv = mean(steps)
let quad_step_match_pct = vecmax(abs(steps - quad_step_mean_mv)) / quad_step_mean_mv * 100
print quad_step_mean_mv
print quad_step_match_pct
.endc
.end
