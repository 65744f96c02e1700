ingate flatness: 24 photons into pixel 7, each read after a 100 us hold

.include parts/rig.spice
.include parts/drive.spice
Vrst_source vrst_source 0 {vrst}

.option method=trap trtol=1 klu
.param vtrim_hi=0.236 vtrim_lo=0.156 vq=0.9 code=21

* Windows park at vdd during each hold and run for 10 us before each photon,
* which keeps the run within the bench time. A cycle is 110 us. With park=0
* the windows run through the holds as in operation, and the run is long.
.param cycle=110u park=1
Vwindow_run window_run 0 pulse(0 {vdd} 25n 100p 100p 1.4n {50n + park})
.include parts/flatness_windows.spice
Bwindow window_source 0 V = (1 - park) * v(window_run) + park * {vdd} * v(window_train)
Vreset reset_source 0 pwl(0 {vdd} 2.005u {vdd} 2.0051u 0)
Vselect0 select0_source 0 0
Vcompare compare_source 0 0

* photons at mid-window, 10 us after each restart, from the second cycle on
* so that the first read follows the reset release
Vphoton trigger7 0 pulse(0 1 120.02585u 20p 20p 0.56n {cycle})
Vdark trigger0 0 0
Rdark1 trigger1 trigger0 1
Rdark2 trigger2 trigger0 1
Rdark3 trigger3 trigger0 1
Rdark4 trigger4 trigger0 1
Rdark5 trigger5 trigger0 1
Rdark6 trigger6 trigger0 1

.control
set num_threads=1
save v(xdut.xquad1.xpixel3.store)
tran 1n 2750u 0 1u
wrdata store.txt v(xdut.xquad1.xpixel3.store)
.endc
.end
