ingate spacing: photons 50 ns, 10 us and 15 us apart, and dark stores, with the windows running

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

* Pixels 0, 1, 2 and 4 count in window 120. Pixels 0, 1 and 2 count again
* 50 ns, 10 us and 15 us later. Pixel 4 then stays dark for 15 us, and
* pixels 3, 5, 6 and 7 stay dark throughout.
Vfirst first 0 pulse(0 1 {120*50n + 25.85n} 20p 20p 0.56n 1)
Vsoon soon 0 pulse(0 1 {121*50n + 25.85n} 20p 20p 0.56n 1)
Vlater later 0 pulse(0 1 {320*50n + 25.85n} 20p 20p 0.56n 1)
Vlast last 0 pulse(0 1 {420*50n + 25.85n} 20p 20p 0.56n 1)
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
tran 1n 21.11u 0 20n

* second steps, each from before its window to after its refill
meas tran soon_before find v(xdut.xquad0.xpixel0_store) at=6.07u
meas tran soon_after find v(xdut.xquad0.xpixel0_store) at=6.105u
meas tran later_before find v(xdut.xquad0.xpixel1_store) at=16.02u
meas tran later_after find v(xdut.xquad0.xpixel1_store) at=16.055u
meas tran last_before find v(xdut.xquad0.xpixel2_store) at=21.02u
meas tran last_after find v(xdut.xquad0.xpixel2_store) at=21.055u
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

* Scale each store's change over 15 us to the 100 us between reads.
* A store drifts at a steady rate or slows as it settles, so the scaled
* change does not understate the one over 100 us.

* pixel 4 after its count, against its step
meas tran lit_before find v(xdut.xquad1.xpixel0_store) at=6.02u
meas tran lit_after find v(xdut.xquad1.xpixel0_store) at=6.055u
meas tran lit_end find v(xdut.xquad1.xpixel0_store) at=21.055u
let dark_after_lit_count = 100 / 15 * abs(lit_after - lit_end) / (lit_before - lit_after)
print dark_after_lit_count

* dark stores
let dark_hold_mv = 0
foreach node xquad0.xpixel3_store xquad1.xpixel1_store xquad1.xpixel2_store xquad1.xpixel3_store
  meas tran dark_start find v(xdut.$node) at=6u
  meas tran dark_end find v(xdut.$node) at=21u
  let change = 100 / 15 * abs(dark_end - dark_start) * 1000
  if change gt dark_hold_mv
    let dark_hold_mv = change
  end
end
print dark_hold_mv
.endc
.end
