ingate column: power-up, trim, counts 1 to 8 in pixels 0 to 7, readout

.include parts/rig.spice
Vrst_source vrst_source 0 {vrst}
.include parts/controller.spice

.param vtrim_hi=0.236 vtrim_lo=0.156 vq=0.9 burst=188u
.option method=gear klu

* clock and window
Vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
Vwindow window_source 0 pulse(0 {vdd} 25n 100p 100p 1.4n 50n)

* laser at mid-window while exposed, then a burst of k+1 photons into pixel k
Vlaser laser 0 pulse(0 1 25.85n 20p 20p 0.56n 50n)
Btrigger0 trigger0 0 V = v(laser) * min(1, v(expose)/{vdd} + (time > burst) * (time < burst + 25n))
Btrigger1 trigger1 0 V = v(laser) * min(1, v(expose)/{vdd} + (time > burst) * (time < burst + 75n))
Btrigger2 trigger2 0 V = v(laser) * min(1, v(expose)/{vdd} + (time > burst) * (time < burst + 125n))
Btrigger3 trigger3 0 V = v(laser) * min(1, v(expose)/{vdd} + (time > burst) * (time < burst + 175n))
Btrigger4 trigger4 0 V = v(laser) * min(1, v(expose)/{vdd} + (time > burst) * (time < burst + 225n))
Btrigger5 trigger5 0 V = v(laser) * min(1, v(expose)/{vdd} + (time > burst) * (time < burst + 275n))
Btrigger6 trigger6 0 V = v(laser) * min(1, v(expose)/{vdd} + (time > burst) * (time < burst + 325n))
Btrigger7 trigger7 0 V = v(laser) * min(1, v(expose)/{vdd} + (time > burst) * (time < burst + 375n))
.control
set num_threads=1
save v(col) v(ref_out) v(sample) v(trim_done) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(xdut.xquad1.xpixel3.store) v(xdut.xquad0.xpixel0.store) v(xdut.xreference.store) v(vrst) v(vref) v(xdut.vwl)
tran 1n 286u 0 5n

* trim result
meas tran trim_done_us when v(trim_done)=0.85 rise=1
let trim_code = (v(code4) > 0.85)*16 + (v(code3) > 0.85)*8 + (v(code2) > 0.85)*4 + (v(code1) > 0.85)*2 + (v(code0) > 0.85)
meas tran code find trim_code at=185u
meas tran vwl_mv find v(xdut.vwl) at=185u
let vwl_mv = vwl_mv * 1000
print code vwl_mv

* reset release at the store and at the replica
meas tran store_released find v(xdut.xquad0.xpixel0.store) at=97u
meas tran replica_released find v(xdut.xreference.store) at=97u
meas tran vrst_level find v(vrst) at=97u
meas tran vref_level find v(vref) at=97u
let store_release_mv = (vrst_level - store_released) * 1000
let replica_release_mv = (vref_level - replica_released) * 1000
print store_release_mv replica_release_mv

* steps of pixel 7 at its storage node while it counts
let n = 0
while n < 8
  let t_photon = 188u + n * 50n + 25.85n
  meas tran before find v(xdut.xquad1.xpixel3.store) at=$&t_photon-5n
  meas tran after find v(xdut.xquad1.xpixel3.store) at=$&t_photon+20n
  let counting_step_mv = (before - after) * 1000
  echo "counting step $&n $&counting_step_mv mV"
  let n = n + 1
end

* eight steps of pixel 7 at its storage node, read with select on
meas tran t_reset7 when v(sample)=0.85 rise=16
meas tran t_signal7 when v(sample)=0.85 rise=31
meas tran store_reset7 find v(xdut.xquad1.xpixel3.store) at=$&t_reset7+40n
meas tran store_signal7 find v(xdut.xquad1.xpixel3.store) at=$&t_signal7+40n
let step_mean_mv = (store_reset7 - store_signal7) / 8 * 1000
print step_mean_mv

* counts read through the column
let count_errors = 0
let p = 0
while p < 8
  let reset_edge = 2 * p + 2
  let signal_edge = 16 + 2 * p + 1
  meas tran t_reset when v(sample)=0.85 rise=$&reset_edge
  meas tran t_signal when v(sample)=0.85 rise=$&signal_edge
  meas tran col_reset find v(col) at=$&t_reset+40n
  meas tran col_signal find v(col) at=$&t_signal+40n
  meas tran ref_level find v(ref_out) at=$&t_signal+40n
  let read = 8 * (col_reset - col_signal) / (col_reset - ref_level)
  let sent = p + 1
  echo "pixel $&p sent $&sent read $&read"
  if abs(read - sent) >= 0.5
    let count_errors = count_errors + 1
  end
  let p = p + 1
end
print count_errors
.endc
.end
