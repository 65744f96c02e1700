ingate trim range: the step at codes 3 and 28

.include parts/rig.spice
Vrst_source vrst_source 0 {vrst}
.include parts/drive.spice

.param code=3 lit=130
.option method=trap klu
.include parts/lit_window.spice

.control
set num_threads=1
save v(xdut.xquad0.xpixel0_store) v(xdut.xquad0.xpixel1_store) v(xdut.xquad0.xpixel2_store) v(xdut.xquad0.xpixel3_store)
+ v(xdut.xquad1.xpixel0_store) v(xdut.xquad1.xpixel1_store) v(xdut.xquad1.xpixel2_store) v(xdut.xquad1.xpixel3_store)

* mean step of the eight pixels at code 3, then at code 28
foreach code 3 28
  alterparam code = $code
  reset
  tran 1n 6.56u 0 5n
  let total = 0
  foreach node xquad0.xpixel0_store xquad0.xpixel1_store xquad0.xpixel2_store xquad0.xpixel3_store xquad1.xpixel0_store xquad1.xpixel1_store xquad1.xpixel2_store xquad1.xpixel3_store
    meas tran before find v(xdut.$node) at=6.52u
    meas tran after find v(xdut.$node) at=6.555u
    let total = total + before - after
  end
  let step_mv = total / 8 * 1000
  if $code eq 3
    echo "code3_step_mv = $&step_mv"
  else
    echo "code28_step_mv = $&step_mv"
  end
end
.endc
.end
