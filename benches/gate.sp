ingate gate: full step, mid-window and late photons, 1.5 and 1.0 ns windows

.include parts/rig.spice
.include parts/drive.spice
Vrst_source vrst_source 0 {vrst}

.option method=trap klu
.param code=17
Vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 22.4n 50n)

* Windows open at 25 ns in every 50 ns period and run from the start, so
* that vwl has settled by period 100. Period 103 has a 1.0 ns window.
* Periods 101 and 108 have a 3.5 ns window that opens after the preset has
* fallen and closes with the normal one, so the bucket's refill lasts as
* long. Its photon 1 ns after the opening gives the full step of the 1.5 ns
* and the 1.0 ns case.
.param first=100 edge=100p
Vwindow_normal window_normal 0 pulse(0 {vdd} 25n {edge} {edge} 1.4n 50n {first + 12})
Vwindow_long window_long 0 pulse(0 {vdd} {(first+1)*50n+23n} {edge} {edge} 3.4n {7*50n} 2)
Vwindow_short window_short 0 pulse(0 {vdd} {(first+3)*50n+25n} {edge} {edge} 0.9n 1)
Bwindow window_source 0 V = (time > (first+1)*50n + 5n) * (time < (first+1)*50n + 45n) * v(window_long)
+ + (time > (first+8)*50n + 5n) * (time < (first+8)*50n + 45n) * v(window_long)
+ + (time > (first+3)*50n + 5n) * (time < (first+3)*50n + 45n) * v(window_short)
+ + (1 - (time > (first+1)*50n + 5n) * (time < (first+1)*50n + 45n)
+ - (time > (first+8)*50n + 5n) * (time < (first+8)*50n + 45n)
+ - (time > (first+3)*50n + 5n) * (time < (first+3)*50n + 45n)) * v(window_normal)
Vreset reset_source 0 pwl(0 {vdd} 2.005u {vdd} 2.0051u 0)
Vselect0 select0_source 0 0
Vcompare compare_source 0 0

* One photon a pixel, each at its own delay after the window line opens.
* Pixel 0 takes a second photon in period 108, since the late photon leaves
* its store in place.
.param open=25.1n
Vphoton0 photon0 0 pulse(0 1 {(first+0)*50n+open+2.5n} 20p 20p 0.56n 1)
Vphoton_full photon_full 0 pulse(0 1 {(first+8)*50n+open-1.1n} 20p 20p 0.56n 1)
Bphoton0 trigger0 0 V = v(photon0) + v(photon_full)
Vphoton1 trigger1 0 pulse(0 1 {(first+1)*50n+open-1.1n} 20p 20p 0.56n 1)
Vphoton2 trigger2 0 pulse(0 1 {(first+2)*50n+open+0.75n} 20p 20p 0.56n 1)
Vphoton3 trigger3 0 pulse(0 1 {(first+3)*50n+open+0.5n} 20p 20p 0.56n 1)
Vphoton4 trigger4 0 pulse(0 1 {(first+4)*50n+open-0.25n} 20p 20p 0.56n 1)
Vphoton5 trigger5 0 pulse(0 1 {(first+5)*50n+open+0.25n} 20p 20p 0.56n 1)
Vphoton6 trigger6 0 pulse(0 1 {(first+6)*50n+open+1.25n} 20p 20p 0.56n 1)
Vphoton7 trigger7 0 pulse(0 1 {(first+7)*50n+open+1.75n} 20p 20p 0.56n 1)

.control
set num_threads=1
save v(window) v(xdut.win) v(anode2) v(xdut.vwl)
+ v(xdut.xquad0.xpixel0_store) v(xdut.xquad0.xpixel1_store) v(xdut.xquad0.xpixel2_store) v(xdut.xquad0.xpixel3_store)
+ v(xdut.xquad1.xpixel0_store) v(xdut.xquad1.xpixel1_store) v(xdut.xquad1.xpixel2_store) v(xdut.xquad1.xpixel3_store)
tran 1n 5.5u 0 5n

* delay of the window line behind the bench window, in period 102
meas tran window_open when v(window)=0.9 rise=1 td=5.1u
meas tran line_open when v(xdut.win)=1 fall=1 td=5.1u
let line_delay_ps = (line_open - window_open) * 1e12
print line_delay_ps

* edges of the window line, 10 to 90% of its swing from vdd to vwl
meas tran line_high find v(xdut.win) at=5.12u
meas tran line_low find v(xdut.win) at=5.126u
let upper = line_low + 0.9 * (line_high - line_low)
let lower = line_low + 0.1 * (line_high - line_low)
meas tran fall_start when v(xdut.win)=$&upper fall=1 td=5.1u
meas tran fall_end when v(xdut.win)=$&lower fall=1 td=5.1u
meas tran rise_start when v(xdut.win)=$&lower rise=1 td=5.1u
meas tran rise_end when v(xdut.win)=$&upper rise=1 td=5.1u
let line_fall_ps = (fall_end - fall_start) * 1e12
let line_rise_ps = (rise_end - rise_start) * 1e12
print line_fall_ps line_rise_ps

* anode of pixel 2, 45 ns after its avalanche
let t_residual = 102 * 50n + 25.1n + 0.75n + 45n
meas tran anode_residual find v(anode2) at=$&t_residual
let anode_residual_mv = anode_residual * 1000
print anode_residual_mv

* vwl over the last microsecond before the photons
meas tran vwl_before avg v(xdut.vwl) from=3.95u to=4u
meas tran vwl_after avg v(xdut.vwl) from=4.95u to=5u
let vwl_move_mv = abs(vwl_after - vwl_before) * 1000
print vwl_move_mv

* step of each pixel across its own period
meas tran before0 find v(xdut.xquad0.xpixel0_store) at=5020n
meas tran after0 find v(xdut.xquad0.xpixel0_store) at=5055n
meas tran before1 find v(xdut.xquad0.xpixel1_store) at=5070n
meas tran after1 find v(xdut.xquad0.xpixel1_store) at=5105n
meas tran before2 find v(xdut.xquad0.xpixel2_store) at=5120n
meas tran after2 find v(xdut.xquad0.xpixel2_store) at=5155n
meas tran before3 find v(xdut.xquad0.xpixel3_store) at=5170n
meas tran after3 find v(xdut.xquad0.xpixel3_store) at=5205n
meas tran before4 find v(xdut.xquad1.xpixel0_store) at=5220n
meas tran after4 find v(xdut.xquad1.xpixel0_store) at=5255n
meas tran before5 find v(xdut.xquad1.xpixel1_store) at=5270n
meas tran after5 find v(xdut.xquad1.xpixel1_store) at=5305n
meas tran before6 find v(xdut.xquad1.xpixel2_store) at=5320n
meas tran after6 find v(xdut.xquad1.xpixel2_store) at=5355n
meas tran before7 find v(xdut.xquad1.xpixel3_store) at=5370n
meas tran after7 find v(xdut.xquad1.xpixel3_store) at=5405n
meas tran before_full find v(xdut.xquad0.xpixel0_store) at=5420n
meas tran after_full find v(xdut.xquad0.xpixel0_store) at=5455n
let full1ns = before_full - after_full
let steps = vector(8)
let steps[0] = before0 - after0
let steps[1] = before1 - after1
let steps[2] = before2 - after2
let steps[3] = before3 - after3
let steps[4] = before4 - after4
let steps[5] = before5 - after5
let steps[6] = before6 - after6
let steps[7] = before7 - after7
print steps

* shares of the full step
let full = steps[1]
let full_step_mv = full * 1000
let mid_pct = steps[2] / full * 100
let late_pct = abs(steps[0]) / full * 100
let mid1ns_pct = steps[3] / full1ns * 100
let full1ns_mv = full1ns * 1000
print full_step_mv full1ns_mv mid_pct late_pct mid1ns_pct

* profile for the edge script
let s4 = steps[4]
let s5 = steps[5]
let s2 = steps[2]
let s6 = steps[6]
let s7 = steps[7]
let s0 = steps[0]
echo "profile -0.25e-9 $&s4"
echo "profile 0.25e-9 $&s5"
echo "profile 0.75e-9 $&s2"
echo "profile 1.25e-9 $&s6"
echo "profile 1.75e-9 $&s7"
echo "profile 2.5e-9 $&s0"
echo "full $&full"
.endc
.end
