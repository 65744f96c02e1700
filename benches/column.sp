ingate column: power-up, trim, counts 1 to 8 in pixels 0 to 7, readout

.include parts/rig.spice
Vrst_source vrst_source 0 {vrst}
.include parts/controller.spice

.param vtrim_hi=0.236 vtrim_lo=0.156 vq=0.9 burst=188u
.option method=trap trtol=1 klu

* clock and window
Vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
Vwindow window_source 0 pulse(0 {vdd} 25n 100p 100p 1.4n 50n)

* laser at mid-window while exposed, then a burst of k+1 photons into pixel k
Vlaser laser 0 pulse(0 1 25.85n 20p 20p 0.56n 50n)
Btrigger0 trigger0 0 V = v(laser) * min(1, v(expose)/{vdd} + (time > burst) * (time < burst + 40n))
Btrigger1 trigger1 0 V = v(laser) * min(1, v(expose)/{vdd} + (time > burst) * (time < burst + 90n))
Btrigger2 trigger2 0 V = v(laser) * min(1, v(expose)/{vdd} + (time > burst) * (time < burst + 140n))
Btrigger3 trigger3 0 V = v(laser) * min(1, v(expose)/{vdd} + (time > burst) * (time < burst + 190n))
Btrigger4 trigger4 0 V = v(laser) * min(1, v(expose)/{vdd} + (time > burst) * (time < burst + 240n))
Btrigger5 trigger5 0 V = v(laser) * min(1, v(expose)/{vdd} + (time > burst) * (time < burst + 290n))
Btrigger6 trigger6 0 V = v(laser) * min(1, v(expose)/{vdd} + (time > burst) * (time < burst + 340n))
Btrigger7 trigger7 0 V = v(laser) * min(1, v(expose)/{vdd} + (time > burst) * (time < burst + 390n))
.control
set num_threads=1
save v(col) v(ref_out) v(sample) v(trim_done) v(code0) v(code1) v(code2) v(code3) v(code4) v(xdut.vwl) v(vrst) v(vref)
+ v(xdut.xquad0.xpixel0.store) v(xdut.xquad0.xpixel1.store) v(xdut.xquad0.xpixel2.store) v(xdut.xquad0.xpixel3.store)
+ v(xdut.xquad1.xpixel0.store) v(xdut.xquad1.xpixel1.store) v(xdut.xquad1.xpixel2.store) v(xdut.xquad1.xpixel3.store)
+ v(xdut.xreference.store)
tran 1n 286u 0 5n

* trim result
meas tran trim_done_time when v(trim_done)=0.85 rise=1
let trim_code = (v(code4) gt 0.85)*16 + (v(code3) gt 0.85)*8 + (v(code2) gt 0.85)*4 + (v(code1) gt 0.85)*2 + (v(code0) gt 0.85)
meas tran code find trim_code at=185u
meas tran vwl_level avg v(xdut.vwl) from=180u to=185u
let vwl_mv = vwl_level * 1000
print code vwl_mv

* reset release of pixel 0 and of the replica, at pixel 0's reset sample
meas tran t_released when v(sample)=0.85 rise=2 td=$&trim_done_time
meas tran store_released find v(xdut.xquad0.xpixel0.store) at=$&t_released
meas tran replica_released find v(xdut.xreference.store) at=$&t_released
meas tran vrst_level find v(vrst) at=$&t_released
meas tran vref_level find v(vref) at=$&t_released
let store_release_mv = (vrst_level - store_released) * 1000
let replica_release_mv = (vref_level - replica_released) * 1000
print store_release_mv replica_release_mv

* steps of pixel 7 at its storage node while it counts
let n = 0
while n lt 8
  let t_before = 188u + n * 50n + 20n
  let t_after = t_before + 25n
  meas tran before find v(xdut.xquad1.xpixel3.store) at=$&t_before
  meas tran after find v(xdut.xquad1.xpixel3.store) at=$&t_after
  let counting_step_mv = (before - after) * 1000
  echo "counting step $&n $&counting_step_mv mV"
  let n = n + 1
end

* counts read through the column, each against the reset sample of frame 1
let count_errors = 0
let p = 0
while p lt 8
  let reset_edge = 2 * p + 2
  let signal_edge = 16 + 2 * p + 1
  meas tran t_reset when v(sample)=0.85 rise=$&reset_edge td=$&trim_done_time
  meas tran t_signal when v(sample)=0.85 rise=$&signal_edge td=$&trim_done_time
  let at_reset = t_reset + 40n
  let at_signal = t_signal + 40n
  meas tran col_reset find v(col) at=$&at_reset
  meas tran col_signal find v(col) at=$&at_signal
  meas tran ref_level find v(ref_out) at=$&at_signal
  let read = 8 * (col_reset - col_signal) / (col_reset - ref_level)
  let sent = p + 1
  echo "pixel $&p sent $&sent read $&read"
  if abs(read - sent) ge 0.5
    let count_errors = count_errors + 1
  end
  let p = p + 1
end
print count_errors

* eight steps of pixel 7 at its storage node, read with select on
meas tran store_reset7 find v(xdut.xquad1.xpixel3.store) at=$&at_reset
meas tran store_signal7 find v(xdut.xquad1.xpixel3.store) at=$&at_signal
let step_mean_mv = (store_reset7 - store_signal7) / 8 * 1000
print step_mean_mv
.endc
.end
