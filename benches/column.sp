ingate column: power-up, trim, counts 8 to 1 in pixels 0 to 7, readout

.include parts/rig.spice
Vrst_source vrst_source 0 {vrst}
.include parts/controller.spice
.include parts/controller_short_frame.spice

.option method=trap klu

* controller timing, in clocks of 50 ns after the edge at 250 ns that first
* samples start, whose synchroniser takes the first two
.param clock=50n start=250n sync=2 compare=16 busy={2 + 8 + compare}
.param settle4=152 settle3=112 settle2=88 settle1=72 settle0=64
.param reset1={sync + settle4 + busy + settle3} reset2={reset1 + busy + settle2}
.param reset3={reset2 + busy + settle1} reset4={reset3 + busy + settle0}
.param rounding={reset4 + busy + settle0}
.param trim_clocks={rounding + 2 + 4 + settle0 + 4 + compare + settle0 + 2}

* The controller runs slots of 100 clocks, so a frame lasts 40 us in place
* of 100 us. The flatness bench holds each count for the full 100 us.

* The windows run from power-up through the trim and stop in the readout,
* where nothing counts. The burst comes after every pixel's first reset
* sample and before pixel 0 is selected again, and the windows restart
* 6 us before it so that vwl has settled. A pulse source sets breakpoints
* only for its NP pulses.
.param burst={start + trim_clocks * clock + 39.45u} warm=6u
Vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 22.4n 50n)
Vwindow_trim window_trim 0 pulse(0 {vdd} 25n 100p 100p 1.4n 50n {trim_clocks + 10})
Vwindow_burst window_burst 0 pulse(0 {vdd} {burst - warm + 25n} 100p 100p 1.4n 50n {warm / clock + 10})
Bwindow window_source 0 V = v(window_trim) + v(window_burst)

* The laser fires at mid-window in the exposed windows of the trim, from the
* window before each count to the window after it, so that expose alone
* decides.
Vlaser0 laser0 0 pulse(0 1 {start + (sync + settle4 + 1) * clock + 25.85n} 20p 20p 0.56n 50n 10)
Vlaser1 laser1 0 pulse(0 1 {start + (reset1 + 1) * clock + 25.85n} 20p 20p 0.56n 50n 10)
Vlaser2 laser2 0 pulse(0 1 {start + (reset2 + 1) * clock + 25.85n} 20p 20p 0.56n 50n 10)
Vlaser3 laser3 0 pulse(0 1 {start + (reset3 + 1) * clock + 25.85n} 20p 20p 0.56n 50n 10)
Vlaser4 laser4 0 pulse(0 1 {start + (reset4 + 1) * clock + 25.85n} 20p 20p 0.56n 50n 10)
Vlaser5 laser5 0 pulse(0 1 {start + (rounding + 1) * clock + 25.85n} 20p 20p 0.56n 50n 6)
Vlaser6 laser6 0 pulse(0 1 {start + (rounding + 5 + settle0) * clock + 25.85n} 20p 20p 0.56n 50n 6)
Blaser laser 0 V = v(laser0) + v(laser1) + v(laser2) + v(laser3) + v(laser4) + v(laser5) + v(laser6)

* Burst of 8-k photons into pixel k, in consecutive windows. Pixel 0 takes
* eight, 35 us after its reset sample, as most counts come in operation
* long after it. Counts 0.3 us after the reset sample read about 2% less.
Vburst burst_laser 0 pulse(0 1 {burst + 25.85n} 20p 20p 0.56n 50n 8)
Btrigger0 trigger0 0 V = max(v(laser) * v(expose) / {vdd}, v(burst_laser) * (time < burst + 400n))
Btrigger1 trigger1 0 V = max(v(laser) * v(expose) / {vdd}, v(burst_laser) * (time < burst + 350n))
Btrigger2 trigger2 0 V = max(v(laser) * v(expose) / {vdd}, v(burst_laser) * (time < burst + 300n))
Btrigger3 trigger3 0 V = max(v(laser) * v(expose) / {vdd}, v(burst_laser) * (time < burst + 250n))
Btrigger4 trigger4 0 V = max(v(laser) * v(expose) / {vdd}, v(burst_laser) * (time < burst + 200n))
Btrigger5 trigger5 0 V = max(v(laser) * v(expose) / {vdd}, v(burst_laser) * (time < burst + 150n))
Btrigger6 trigger6 0 V = max(v(laser) * v(expose) / {vdd}, v(burst_laser) * (time < burst + 100n))
Btrigger7 trigger7 0 V = max(v(laser) * v(expose) / {vdd}, v(burst_laser) * (time < burst + 50n))
.control
set num_threads=1

* Keep trtol at 7, as the benches without the co-simulated controller run.
* XSPICE devices lower it to 1 otherwise, which takes 1.6 times as long.
set xtrtol=7
save v(col) v(ref_out) v(sample) v(trim_done) v(code0) v(code1) v(code2) v(code3) v(code4) v(xdut.vwl) v(vrst) v(vref)
+ v(xdut.xquad0.xpixel0_store) v(xdut.xquad0.xpixel1_store) v(xdut.xquad0.xpixel2_store) v(xdut.xquad0.xpixel3_store)
+ v(xdut.xquad1.xpixel0_store) v(xdut.xquad1.xpixel1_store) v(xdut.xquad1.xpixel2_store) v(xdut.xquad1.xpixel3_store)
+ v(xdut.xreference.store)
tran 1n 119.5u 0 5n

* trim result
meas tran trim_done_time when v(trim_done)=0.85 rise=1
let trim_code = (v(code4) gt 0.85)*16 + (v(code3) gt 0.85)*8 + (v(code2) gt 0.85)*4 + (v(code1) gt 0.85)*2 + (v(code0) gt 0.85)
let burst_time = trim_done_time + 39.45u
let vwl_from = burst_time - 1u
let vwl_middle = burst_time - 0.5u
meas tran code find trim_code at=$&vwl_middle
meas tran vwl_level avg v(xdut.vwl) from=$&vwl_middle to=$&burst_time
meas tran vwl_early avg v(xdut.vwl) from=$&vwl_from to=$&vwl_middle
let vwl_mv = vwl_level * 1000
let vwl_move_mv = abs(vwl_level - vwl_early) * 1000
print code vwl_mv vwl_move_mv

* reset release of pixel 0 and of the replica, at pixel 0's reset sample
meas tran t_released when v(sample)=0.85 rise=2 td=$&trim_done_time
meas tran store_released find v(xdut.xquad0.xpixel0_store) at=$&t_released
meas tran replica_released find v(xdut.xreference.store) at=$&t_released
meas tran vrst_level find v(vrst) at=$&t_released
meas tran vref_level find v(vref) at=$&t_released
let store_release_mv = (vrst_level - store_released) * 1000
let replica_release_mv = (vref_level - replica_released) * 1000
print store_release_mv replica_release_mv

* steps of pixel 0 at its storage node while it counts
let n = 0
while n lt 8
  let t_before = burst_time + n * 50n + 20n
  let t_after = t_before + 35n
  meas tran before find v(xdut.xquad0.xpixel0_store) at=$&t_before
  meas tran after find v(xdut.xquad0.xpixel0_store) at=$&t_after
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
  let sent = 8 - p
  echo "pixel $&p sent $&sent read $&read"
  if abs(read - sent) ge 0.5
    let count_errors = count_errors + 1
  end
  if p eq 0
    let at_reset0 = at_reset
    let at_signal0 = at_signal
  end
  let p = p + 1
end
print count_errors

* eight steps of pixel 0 at its storage node, read with select on
meas tran store_reset0 find v(xdut.xquad0.xpixel0_store) at=$&at_reset0
meas tran store_signal0 find v(xdut.xquad0.xpixel0_store) at=$&at_signal0
let step_mean_mv = (store_reset0 - store_signal0) / 8 * 1000
print step_mean_mv
.endc
.end
