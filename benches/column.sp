ingate column: power-up, trim, counts 1 to 8 in pixels 0 to 7, readout

.include ../spice/pixel_quad.spice
.include ../spice/ingate.spice
.include parts/spad.spice
.include parts/controller.spice

.param vtrim_hi=0.26 vtrim_lo=0.10 vq=0.9 burst=188u
.option method=gear

* supply and bench levels
Vsupply vdd 0 {vdd}
Vground vss 0 0
Vrst_source vrst_source 0 {vrst}
Rrst vrst_source vrst 1k
Crst vrst 0 10p
Vref_source vref_source 0 {vref}
Rref vref_source vref 1k
Cref vref 0 10p
Vhi_source vtrim_hi_source 0 {vtrim_hi}
Rhi vtrim_hi_source vtrim_hi 1k
Chi vtrim_hi 0 10p
Vlo_source vtrim_lo_source 0 {vtrim_lo}
Rlo vtrim_lo_source vtrim_lo 1k
Clo vtrim_lo 0 10p
Vq_source vq_source 0 {vq}
Rq vq_source vq 1k
Cq vq 0 10p
Ibias vdd nbias 0.5u

* clock, window and controller pins
Vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
Rclk clk_source clk 50
Vwindow window_source 0 pulse(0 {vdd} 25n 100p 100p 1.4n 50n)
Rwindow window_source window 50
Vrst_n rst_n_source 0 pwl(0 0 120n 0 220n {vdd})
Rrst_n rst_n_source rst_n 50
Vstart start_source 0 pwl(0 0 220n 0 220.1n {vdd} 330n {vdd} 330.1n 0)
Rstart start_source start 50
Rload load 0 50
Rcode_in0 code_in0 0 50
Rcode_in1 code_in1 0 50
Rcode_in2 code_in2 0 50
Rcode_in3 code_in3 0 50
Rcode_in4 code_in4 0 50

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
xspad0 anode0 trigger0 0 spad
xspad1 anode1 trigger1 0 spad
xspad2 anode2 trigger2 0 spad
xspad3 anode3 trigger3 0 spad
xspad4 anode4 trigger4 0 spad
xspad5 anode5 trigger5 0 spad
xspad6 anode6 trigger6 0 spad
xspad7 anode7 trigger7 0 spad

* column under test
xdut anode0 anode1 anode2 anode3 anode4 anode5 anode6 anode7
+ vq vrst vref vtrim_hi vtrim_lo nbias window
+ code0 code1 code2 code3 code4 rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst_ref
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 win_en compare
+ col ref_out decision vdd 0 ingate

.control
set num_threads=1
save v(col) v(ref_out) v(sample) v(trim_done) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(xdut.xquad1.xpixel3.store) v(xdut.xquad0.xpixel0.store) v(xdut.xreference.store) v(vrst) v(vref) v(xdut.vwl)
tran 1n 286u 0 5n

* trim result
meas tran trim_done_us when v(trim_done)={vdd/2} rise=1
let trim_code = (v(code4) > 0.9)*16 + (v(code3) > 0.9)*8 + (v(code2) > 0.9)*4 + (v(code1) > 0.9)*2 + (v(code0) > 0.9)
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

* steps of pixel 7 at its storage node
let steps = vector(8)
let n = 0
while n < 8
  let t_photon = 188u + n * 50n + 25.85n
  meas tran before find v(xdut.xquad1.xpixel3.store) at=$&t_photon-5n
  meas tran after find v(xdut.xquad1.xpixel3.store) at=$&t_photon+20n
  let steps[n] = (before - after) * 1000
  let n = n + 1
end
print steps
let step_mean_mv = mean(steps)
print step_mean_mv

* counts read through the column
let count_errors = 0
let p = 0
while p < 8
  let reset_edge = 2 * p + 2
  let signal_edge = 16 + 2 * p + 1
  meas tran t_reset when v(sample)=0.9 rise=$&reset_edge
  meas tran t_signal when v(sample)=0.9 rise=$&signal_edge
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
