ingate SPAD spread: the step of one code for SPADs that differ

.include parts/rig.spice
Vrst_source vrst_source 0 {vrst}
.include parts/drive.spice

.param code=16
Vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 22.4n 50n)
.option method=trap klu

* Pixel 0 carries the nominal SPAD. Pixels 1 to 6 take a swing 50 mV lower
* and higher, half and twice the series resistance, and 0.7 and 1.4 times
* the anode capacitance. Pixel 7 avalanches twice as long in the first
* window and half as long in the second, against pixel 0's second count.
.param swing1={swing - 0.05} swing2={swing + 0.05} series3=400 series4=1600
.param anode_cap5=35f anode_cap6=70f

* windows run from the start, so vwl settles before the photons at 4.5 us
Vwindow window_source 0 pulse(0 {vdd} 25n 100p 100p 1.4n 50n)
Vreset reset_source 0 pwl(0 {vdd} 2.005u {vdd} 2.0051u 0)
Vselect0 select0_source 0 0
Vcompare compare_source 0 0

* every pixel counts in window 90, pixels 0 and 7 again in window 92
Vfirst first 0 pulse(0 1 {90*50n + 25.85n} 20p 20p 0.56n 1)
Vsecond second 0 pulse(0 1 {92*50n + 25.85n} 20p 20p 0.56n 1)
Vlong long 0 pulse(0 1 {90*50n + 25.85n} 20p 20p 1.12n 1)
Vshort short 0 pulse(0 1 {92*50n + 25.85n} 20p 20p 0.28n 1)
Btrigger0 trigger0 0 V = v(first) + v(second)
Rtrigger1 trigger1 first 1
Rtrigger2 trigger2 first 1
Rtrigger3 trigger3 first 1
Rtrigger4 trigger4 first 1
Rtrigger5 trigger5 first 1
Rtrigger6 trigger6 first 1
Btrigger7 trigger7 0 V = v(long) + v(short)

.control
set num_threads=1
save v(xdut.xquad0.xpixel0_store) v(xdut.xquad0.xpixel1_store) v(xdut.xquad0.xpixel2_store) v(xdut.xquad0.xpixel3_store)
+ v(xdut.xquad1.xpixel0_store) v(xdut.xquad1.xpixel1_store) v(xdut.xquad1.xpixel2_store) v(xdut.xquad1.xpixel3_store)
tran 1n 4.66u 0 5n

* first steps, each from before its window to after the refill
let steps = vector(8)
meas tran b0 find v(xdut.xquad0.xpixel0_store) at=4.52u
meas tran a0 find v(xdut.xquad0.xpixel0_store) at=4.555u
meas tran b1 find v(xdut.xquad0.xpixel1_store) at=4.52u
meas tran a1 find v(xdut.xquad0.xpixel1_store) at=4.555u
meas tran b2 find v(xdut.xquad0.xpixel2_store) at=4.52u
meas tran a2 find v(xdut.xquad0.xpixel2_store) at=4.555u
meas tran b3 find v(xdut.xquad0.xpixel3_store) at=4.52u
meas tran a3 find v(xdut.xquad0.xpixel3_store) at=4.555u
meas tran b4 find v(xdut.xquad1.xpixel0_store) at=4.52u
meas tran a4 find v(xdut.xquad1.xpixel0_store) at=4.555u
meas tran b5 find v(xdut.xquad1.xpixel1_store) at=4.52u
meas tran a5 find v(xdut.xquad1.xpixel1_store) at=4.555u
meas tran b6 find v(xdut.xquad1.xpixel2_store) at=4.52u
meas tran a6 find v(xdut.xquad1.xpixel2_store) at=4.555u
meas tran b7 find v(xdut.xquad1.xpixel3_store) at=4.52u
meas tran a7 find v(xdut.xquad1.xpixel3_store) at=4.555u
let steps[0] = (b0 - a0) * 1000
let steps[1] = (b1 - a1) * 1000
let steps[2] = (b2 - a2) * 1000
let steps[3] = (b3 - a3) * 1000
let steps[4] = (b4 - a4) * 1000
let steps[5] = (b5 - a5) * 1000
let steps[6] = (b6 - a6) * 1000
let steps[7] = (b7 - a7) * 1000

* second counts of pixels 0 and 7
meas tran c0 find v(xdut.xquad0.xpixel0_store) at=4.62u
meas tran d0 find v(xdut.xquad0.xpixel0_store) at=4.655u
meas tran c7 find v(xdut.xquad1.xpixel3_store) at=4.62u
meas tran d7 find v(xdut.xquad1.xpixel3_store) at=4.655u
let second0_mv = (c0 - d0) * 1000
let second7_mv = (c7 - d7) * 1000

* each variant as a share of the nominal SPAD's step
let shares = steps / steps[0] * 100
let short_pct = second7_mv / second0_mv * 100
let pixel = 1
while pixel lt 8
  let share = shares[pixel]
  echo "variant $&pixel share $&share %"
  let pixel = pixel + 1
end
echo "variant short share $&short_pct %"
let spread_pct = vecmax(abs(shares - 100))
if abs(short_pct - 100) gt spread_pct
  let spread_pct = abs(short_pct - 100)
end
let nominal_step_mv = steps[0]
print nominal_step_mv spread_pct
.endc
.end
