* every pixel counts once, at mid-window in the period that the bench names lit

* Windows and the clock run from the start, so vwl settles before the
* photons.
Vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 22.4n 50n)
Vwindow window_source 0 pulse(0 {vdd} 25n 100p 100p 1.4n 50n)
Vreset reset_source 0 pwl(0 {vdd} 2.005u {vdd} 2.0051u 0)
Vselect0 select0_source 0 0
Vcompare compare_source 0 0
Vlaser trigger0 0 pulse(0 1 {lit*50n + 25.85n} 20p 20p 0.56n 1)
Rlaser1 trigger1 trigger0 1
Rlaser2 trigger2 trigger0 1
Rlaser3 trigger3 trigger0 1
Rlaser4 trigger4 trigger0 1
Rlaser5 trigger5 trigger0 1
Rlaser6 trigger6 trigger0 1
Rlaser7 trigger7 trigger0 1
