ingate spacing: photons 50 ns, 10 us and 100 us apart, and dark stores, with the windows running

.include parts/rig.spice
Vrst_source vrst_source 0 {vrst}
.include parts/drive.spice

.param code=16
.option method=trap klu

* windows and the clock run throughout
Vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 22.4n 50n)
Vwindow window_source 0 pulse(0 {vdd} 25n 100p 100p 1.4n 50n)
Vreset reset_source 0 pwl(0 {vdd} 2.005u {vdd} 2.0051u 0)
Vselect0 select0_source 0 0
Vcompare compare_source 0 0

* Pixels 0, 1, 2 and 4 count in window 170. Pixels 0, 1 and 2 count again
* 50 ns, 10 us and 100 us later. Pixel 4 then stays dark for 100 us, and
* pixels 3, 5, 6 and 7 stay dark throughout.
Vfirst first 0 pulse(0 1 {170*50n + 25.85n} 20p 20p 0.56n 1)
Vsoon soon 0 pulse(0 1 {171*50n + 25.85n} 20p 20p 0.56n 1)
Vlater later 0 pulse(0 1 {370*50n + 25.85n} 20p 20p 0.56n 1)
Vlast last 0 pulse(0 1 {2170*50n + 25.85n} 20p 20p 0.56n 1)
Btrigger0 trigger0 0 V = v(first) + v(soon)
Btrigger1 trigger1 0 V = v(first) + v(later)
Btrigger2 trigger2 0 V = v(first) + v(last)
Rtrigger4 trigger4 first 1
Vdark trigger3 0 0
Rdark5 trigger5 trigger3 1
Rdark6 trigger6 trigger3 1
Rdark7 trigger7 trigger3 1

.control
set num_threads=1
save v(xdut.xquad0.xpixel0_store) v(xdut.xquad0.xpixel1_store) v(xdut.xquad0.xpixel2_store) v(xdut.xquad0.xpixel3_store)
+ v(xdut.xquad1.xpixel0_store) v(xdut.xquad1.xpixel1_store) v(xdut.xquad1.xpixel2_store) v(xdut.xquad1.xpixel3_store)
tran 1n 108.61u 0 20n

* second steps, each from before its window to after its refill
meas tran soon_before find v(xdut.xquad0.xpixel0_store) at=8.57u
meas tran soon_after find v(xdut.xquad0.xpixel0_store) at=8.605u
meas tran later_before find v(xdut.xquad0.xpixel1_store) at=18.52u
meas tran later_after find v(xdut.xquad0.xpixel1_store) at=18.555u
meas tran last_before find v(xdut.xquad0.xpixel2_store) at=108.52u
meas tran last_after find v(xdut.xquad0.xpixel2_store) at=108.555u
let soon_mv = (soon_before - soon_after) * 1000
let later_mv = (later_before - later_after) * 1000
let last_mv = (last_before - last_after) * 1000
let spacing_mean_mv = (soon_mv + later_mv + last_mv) / 3
let spacing = vector(3)
let spacing[0] = soon_mv
let spacing[1] = later_mv
let spacing[2] = last_mv
let spacing_spread_pct = vecmax(abs(spacing - spacing_mean_mv)) / spacing_mean_mv * 100
print soon_mv later_mv last_mv spacing_spread_pct

* pixel 4 over the 100 us after its count, against its step
meas tran lit_before find v(xdut.xquad1.xpixel0_store) at=8.52u
meas tran lit_after find v(xdut.xquad1.xpixel0_store) at=8.555u
meas tran lit_end find v(xdut.xquad1.xpixel0_store) at=108.555u
let dark_after_lit_count = abs(lit_after - lit_end) / (lit_before - lit_after)
print dark_after_lit_count

* dark stores over 100 us
let dark_hold_mv = 0
foreach node xquad0.xpixel3_store xquad1.xpixel1_store xquad1.xpixel2_store xquad1.xpixel3_store
  meas tran dark_start find v(xdut.$node) at=8.5u
  meas tran dark_end find v(xdut.$node) at=108.5u
  let change = abs(dark_end - dark_start) * 1000
  if change gt dark_hold_mv
    let dark_hold_mv = change
  end
end
print dark_hold_mv
.endc
.end
