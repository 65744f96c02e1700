* pixel 0 counts eight photons alone at mid-window, from the period named lit

* Windows and the clock run from the start, so vwl settles before the
* photons. Every pixel is reset until release, and pixel 0 is selected
* across it until deselect, as the readout resets, and again from reselect.
Vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 22.4n 50n)
Vwindow window_source 0 pulse(0 {vdd} 25n 100p 100p 1.4n 50n)
Vreset reset_source 0 pwl(0 {vdd} {release} {vdd} {release + 0.1n} 0)
Vselect0 select0_source 0 pwl(0 0 {release - 105n} 0 {release - 104.9n} {vdd} {deselect} {vdd}
+ {deselect + 0.1n} 0 {reselect} 0 {reselect + 0.1n} {vdd})
Vcompare compare_source 0 0
Vlaser trigger0 0 pulse(0 1 {lit*50n + 25.85n} 20p 20p 0.56n 50n 8)
Vdark dark 0 0
Rdark1 trigger1 dark 1
Rdark2 trigger2 dark 1
Rdark3 trigger3 dark 1
Rdark4 trigger4 dark 1
Rdark5 trigger5 dark 1
Rdark6 trigger6 dark 1
Rdark7 trigger7 dark 1
