ingate flatness: 24 counts over eight pixels, each step read after a 100 us hold

.include parts/rig.spice
.include parts/drive.spice
Vrst_source vrst_source 0 {vrst}

.option method=trap klu
.param code=17

* Pixel k first takes 3k photons in consecutive windows at 6 us, then one
* photon in each of three cycles of 106.5 us, so its steps are counts 3k+1
* to 3k+3 and each is read after a hold of 100 us. The windows and the clock
* run for 6 us from power-up and for 5 us before each cycle's photon, and
* through the holds the windows park at vdd and the clock rests high, so the
* preset parks every bucket.
.include parts/flatness_sources.spice
Vreset reset_source 0 pwl(0 {vdd} 2.005u {vdd} 2.0051u 0)
Vselect0 select0_source 0 0
Vcompare compare_source 0 0

.control
set num_threads=1
save v(xdut.vwl) v(xdut.xquad0.xpixel0_store) v(xdut.xquad0.xpixel1_store) v(xdut.xquad0.xpixel2_store)
+ v(xdut.xquad0.xpixel3_store) v(xdut.xquad1.xpixel0_store) v(xdut.xquad1.xpixel1_store)
+ v(xdut.xquad1.xpixel2_store) v(xdut.xquad1.xpixel3_store)
tran 1n 427u 0 1u

* vwl over the last microsecond before each cycle's photon
let vwl_move_mv = 0
let j = 0
while j lt 3
  let photon = 113.02585u + j * 106.5u
  let t_early = photon - 1.1u
  let t_early_end = photon - 1.05u
  let t_late = photon - 0.1u
  let t_late_end = photon - 0.05u
  meas tran vwl_before avg v(xdut.vwl) from=$&t_early to=$&t_early_end
  meas tran vwl_after avg v(xdut.vwl) from=$&t_late to=$&t_late_end
  let move = abs(vwl_after - vwl_before) * 1000
  if move gt vwl_move_mv
    let vwl_move_mv = move
  end
  let j = j + 1
end
print vwl_move_mv

wrdata store.txt v(xdut.xquad0.xpixel0_store) v(xdut.xquad0.xpixel1_store) v(xdut.xquad0.xpixel2_store)
+ v(xdut.xquad0.xpixel3_store) v(xdut.xquad1.xpixel0_store) v(xdut.xquad1.xpixel1_store)
+ v(xdut.xquad1.xpixel2_store) v(xdut.xquad1.xpixel3_store)
.endc
.end
