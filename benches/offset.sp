ingate offset: slow ramp on the pixel side, repeated decisions, full loads

.include parts/rig.spice
.include parts/drive.spice

.param code=17
* The clock rests high, so the preset parks every bucket.
Vclk clk_source 0 {vdd}
.option method=trap klu reltol=1e-4 vntol=1e-7

* The pixel and the replica stay in reset, so their follower gates sit at
* vrst and vref. vrst ramps from 10 mV below vref to 10 mV above it while the
* comparator decides every 250 ns, so one decision covers 1 mV, which adds
* 0.29 mV rms to an offset sigma near 3 mV. The ramp reaches 10 mV either
* side of the mean offset of the fixed-seed samples, near 0 mV. The offset is
* taken half a decision below the first high decision.
Vrst_source vrst_source 0 pwl(0 {vref - 10m} 1u {vref - 10m} 6u {vref + 10m})
Vwindow window_source 0 0
Vreset reset_source 0 {vdd}
Vselect0 select0_source 0 {vdd}
Vcompare compare_source 0 pulse(0 {vdd} 1.1u 100p 100p 50n 250n)
Vdark trigger0 0 0
Rdark1 trigger1 trigger0 1
Rdark2 trigger2 trigger0 1
Rdark3 trigger3 trigger0 1
Rdark4 trigger4 trigger0 1
Rdark5 trigger5 trigger0 1
Rdark6 trigger6 trigger0 1
Rdark7 trigger7 trigger0 1

.control
set num_threads=1
save v(decision) v(vrst) v(vref) v(col) v(ref_out)
tran 1n 6u 0 5n
meas tran t_flip when v(decision)=0.85 rise=1 td=1.2u
meas tran vrst_flip find v(vrst) at=$&t_flip
meas tran vref_level find v(vref) at=$&t_flip
let offset_mv = (vrst_flip - 0.5m - vref_level) * 1000
print offset_mv
.endc
.end
