ingate noise: column output noise from .noise plus reset kT/C, an estimate

.include parts/rig.spice
.include parts/drive.spice
Vrst_source vrst_source 0 {vrst} ac 1

.param code=17
* The clock rests high, so the preset parks every bucket.
Vclk clk_source 0 {vdd}

* Pixel 0 is selected with its reset on, so the native switch's own noise
* at the store is the reset kT/C. The estimate adds it in quadrature to the
* column noise, which already carries part of it, so it errs high.
Vwindow window_source 0 0
Vreset reset_source 0 {vdd}
Vselect0 select0_source 0 {vdd}
Vcompare compare_source 0 0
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
op

* reset kT/C at the store
noise v(xdut.xquad0.xpixel0_store) Vrst_source dec 20 1k 100G
setplot noise2
let ktc_mv = onoise_total * 1000
print ktc_mv
setplot const

* column output, with the reset kT/C added once more at unit gain
noise v(col) Vrst_source dec 20 1k 100G
setplot noise4
let column_mv = onoise_total * 1000
let noise_mv = sqrt(column_mv * column_mv + noise2.ktc_mv * noise2.ktc_mv)
print column_mv noise_mv
.endc
.end
