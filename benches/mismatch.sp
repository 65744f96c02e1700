ingate mismatch: eight pixels, one photon each, at one code

.include parts/rig.spice
Vrst_source vrst_source 0 {vrst}
.include parts/drive.spice

.param code=17 lit=80
.option method=trap klu
.include parts/lit_window.spice

* Start vwl at the level that the running windows hold it to at code 17 and
* tt, 82.5 mV in the gate bench, so that it settles in 3 us in place of 5.
* mismatch_vwl_settled fails where this level has gone stale.
.ic v(xdut.vwl)=82.5m

.control
set num_threads=1
save i(vsupply) v(xdut.vwl) v(xdut.xquad0.xpixel0_store) v(xdut.xquad0.xpixel1_store) v(xdut.xquad0.xpixel2_store) v(xdut.xquad0.xpixel3_store)
+ v(xdut.xquad1.xpixel0_store) v(xdut.xquad1.xpixel1_store) v(xdut.xquad1.xpixel2_store) v(xdut.xquad1.xpixel3_store)
tran 1n 4.1u 0 5n

* supply current with windows running, before the photons
meas tran supply_avg avg i(vsupply) from=3u to=4u
let windows_idd_ua = -supply_avg * 1e6
print windows_idd_ua

* vwl over the last microsecond before the photons
meas tran vwl_before avg v(xdut.vwl) from=2.95u to=3u
meas tran vwl_after avg v(xdut.vwl) from=3.95u to=4u
let vwl_move_mv = abs(vwl_after - vwl_before) * 1000
print vwl_move_mv

* step of each pixel across the window
meas tran before0 find v(xdut.xquad0.xpixel0_store) at=4.02u
meas tran after0 find v(xdut.xquad0.xpixel0_store) at=4.055u
meas tran before1 find v(xdut.xquad0.xpixel1_store) at=4.02u
meas tran after1 find v(xdut.xquad0.xpixel1_store) at=4.055u
meas tran before2 find v(xdut.xquad0.xpixel2_store) at=4.02u
meas tran after2 find v(xdut.xquad0.xpixel2_store) at=4.055u
meas tran before3 find v(xdut.xquad0.xpixel3_store) at=4.02u
meas tran after3 find v(xdut.xquad0.xpixel3_store) at=4.055u
meas tran before4 find v(xdut.xquad1.xpixel0_store) at=4.02u
meas tran after4 find v(xdut.xquad1.xpixel0_store) at=4.055u
meas tran before5 find v(xdut.xquad1.xpixel1_store) at=4.02u
meas tran after5 find v(xdut.xquad1.xpixel1_store) at=4.055u
meas tran before6 find v(xdut.xquad1.xpixel2_store) at=4.02u
meas tran after6 find v(xdut.xquad1.xpixel2_store) at=4.055u
meas tran before7 find v(xdut.xquad1.xpixel3_store) at=4.02u
meas tran after7 find v(xdut.xquad1.xpixel3_store) at=4.055u
let steps = vector(8)
let steps[0] = (before0 - after0) * 1000
let steps[1] = (before1 - after1) * 1000
let steps[2] = (before2 - after2) * 1000
let steps[3] = (before3 - after3) * 1000
let steps[4] = (before4 - after4) * 1000
let steps[5] = (before5 - after5) * 1000
let steps[6] = (before6 - after6) * 1000
let steps[7] = (before7 - after7) * 1000
print steps
let column_mean_mv = mean(steps)
let deviation = steps - column_mean_mv
let step_sigma_pct = sqrt(mean(deviation * deviation) * 8 / 7) / column_mean_mv * 100
print column_mean_mv step_sigma_pct
.endc
.end
