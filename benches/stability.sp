Stability of the window-level buffer

* supply and column bias
vdd vdd 0 {vdd}
ibias 0 nbias 0.5u
xbias nbias pbias vdd 0 bias

* trim levels through the board network, both carrying the test signal
.param vmid=0.15 open=0
vhi hi_source 0 {vmid+0.05} ac 1
rhi hi_source vtrim_hi 1k
chi vtrim_hi 0 10p
vlo lo_source 0 {vmid-0.05} ac 1
rlo lo_source vtrim_lo 1k
clo vtrim_lo 0 10p

* code 16, the middle tap
vcode4 code4_source 0 {vdd}
rcode4 code4_source code4 50
vcode3 code3_source 0 0
rcode3 code3_source code3 50
vcode2 code2_source 0 0
rcode2 code2_source code2 50
vcode1 code1_source 0 0
rcode1 code1_source code1 50
vcode0 code0_source 0 0
rcode0 code0_source code0 50
xtrim vtrim_hi vtrim_lo code4 code3 code2 code1 code0 tap vdd 0 trim_string
xbuffer tap vwl pbias vdd 0 level_buffer

* window line and its estimated load
vwindow window_source 0 {open*vdd}
rwindow window_source window 50
venable enable_source 0 {vdd}
renable enable_source win_en 50
xdriver window win_en vwl win vdd 0 window_driver
cline win 0 45f

.control
* vwl is both the output and the feedback gate inside level_buffer, so the loop is opened
* arithmetically: T = H/(1-H) with H = vwl/tap, exact while the common-mode gain is small.
* vmid 0.155, 0.275 and 0.575 put vwl near 0.06, 0.2 and 0.5 V with the windows idle.
foreach level 0.155 0.275 0.575
  foreach state 0 1
    alterparam vmid = $level
    alterparam open = $state
    reset
    op
    let vwl_level = v(vwl)
    print vwl_level
    ac dec 40 10 1g
    let follower = v(vwl)/v(tap)
    let loop = follower/(1 - follower)
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    meas ac unity_gain_hz when loop_db=0 fall=1
    meas ac loop_phase_deg find loop_deg at=unity_gain_hz
    let phase_margin_deg = 180 + loop_phase_deg
    print phase_margin_deg
  end
end
.endc

.end
