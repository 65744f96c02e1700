ingate eight against one: the step with every pixel lit against one pixel lit

.include parts/rig.spice
Vrst_source vrst_source 0 {vrst}
.include parts/drive.spice

.param code=16
.option method=trap klu

* windows and the clock run from the start, so vwl settles before the photons
Vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 22.4n 50n)
Vwindow window_source 0 pulse(0 {vdd} 25n 100p 100p 1.4n 50n)
Vreset reset_source 0 pwl(0 {vdd} 2.005u {vdd} 2.0051u 0)
Vselect0 select0_source 0 0
Vcompare compare_source 0 0

* Pixel 0 counts alone in period 90. Every pixel counts in period 92, where
* pixels 1 to 7 take their first count as pixel 0 took its own alone.
Valone alone 0 pulse(0 1 {90*50n + 25.85n} 20p 20p 0.56n 1)
Vall all 0 pulse(0 1 {92*50n + 25.85n} 20p 20p 0.56n 1)
Btrigger0 trigger0 0 V = v(alone) + v(all)
Rtrigger1 trigger1 all 1
Rtrigger2 trigger2 all 1
Rtrigger3 trigger3 all 1
Rtrigger4 trigger4 all 1
Rtrigger5 trigger5 all 1
Rtrigger6 trigger6 all 1
Rtrigger7 trigger7 all 1

.control
set num_threads=1
save v(xdut.xquad0.xpixel0_store) v(xdut.xquad0.xpixel1_store) v(xdut.xquad0.xpixel2_store) v(xdut.xquad0.xpixel3_store)
+ v(xdut.xquad1.xpixel0_store) v(xdut.xquad1.xpixel1_store) v(xdut.xquad1.xpixel2_store) v(xdut.xquad1.xpixel3_store)
tran 1n 4.67u 0 5n

* pixel 0 alone
meas tran alone_before find v(xdut.xquad0.xpixel0_store) at=4.52u
meas tran alone_after find v(xdut.xquad0.xpixel0_store) at=4.555u
let alone_mv = (alone_before - alone_after) * 1000

* pixels 1 to 7 among eight
meas tran b1 find v(xdut.xquad0.xpixel1_store) at=4.62u
meas tran a1 find v(xdut.xquad0.xpixel1_store) at=4.655u
meas tran b2 find v(xdut.xquad0.xpixel2_store) at=4.62u
meas tran a2 find v(xdut.xquad0.xpixel2_store) at=4.655u
meas tran b3 find v(xdut.xquad0.xpixel3_store) at=4.62u
meas tran a3 find v(xdut.xquad0.xpixel3_store) at=4.655u
meas tran b4 find v(xdut.xquad1.xpixel0_store) at=4.62u
meas tran a4 find v(xdut.xquad1.xpixel0_store) at=4.655u
meas tran b5 find v(xdut.xquad1.xpixel1_store) at=4.62u
meas tran a5 find v(xdut.xquad1.xpixel1_store) at=4.655u
meas tran b6 find v(xdut.xquad1.xpixel2_store) at=4.62u
meas tran a6 find v(xdut.xquad1.xpixel2_store) at=4.655u
meas tran b7 find v(xdut.xquad1.xpixel3_store) at=4.62u
meas tran a7 find v(xdut.xquad1.xpixel3_store) at=4.655u
let eight_mv = (b1 - a1 + b2 - a2 + b3 - a3 + b4 - a4 + b5 - a5 + b6 - a6 + b7 - a7) / 7 * 1000
let eight_change_pct = abs(eight_mv / alone_mv - 1) * 100
print alone_mv eight_mv eight_change_pct
.endc
.end
