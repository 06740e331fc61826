* whole channel from power-up at 0, 0.1 and 0.95 mVp, 10 Hz: coupling node, x, bp and out over 25 s
.include benches/host.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The coupling node's level is read against vref over the last second and over every second
* from 10 s on, so a slow climb shows as well as its end point. Up to then it still follows the
* filter's offset, taken up through Cc at release.
compose amps values 0 0.1m 0.95m
compose names values 0 1 2
foreach case 0 1 2
  let amp_now = amps[$case]
  alterparam amp = $&amp_now
  reset
  save v(xdut.bp) v(out) v(xdut.xrect.cn) v(xdut.xrect.x) v(vref) v(xdut.rect_out)
  tran 1m 25 0 1m uic
  let cn = v(xdut.xrect.cn) - v(vref)
  let x = v(xdut.xrect.x) - v(xdut.xrect.cn)
  let bp = v(xdut.bp) - v(vref)
  wrdata wake_{$case}.dat cn x bp v(out) v(vref) v(xdut.rect_out)
  meas tran cn_late avg cn from=24 to=25
  meas tran x_late avg x from=24 to=25
  meas tran bp_late avg bp from=24 to=25
  let worst = 0
  let second = 10
  while second < 25
    let until = second + 1
    meas tran cn_second avg cn from=$&second to=$&until
    if abs(cn_second) > abs(worst)
      let worst = cn_second
    end
    let second = second + 1
  end
  let cn_mv = 1000*cn_late
  let worst_mv = 1000*worst
  let x_mv = 1000*x_late
  let bp_mv = 1000*bp_late
  echo "wake_cn_mv_$case = $&cn_mv"
  echo "wake_cn_worst_mv_$case = $&worst_mv"
  echo "wake_x_mv_$case = $&x_mv"
  echo "wake_bp_mv_$case = $&bp_mv"
  if $case = 0
    set zero_keep = "$&cn_mv"
  else
    let shift_mv = cn_mv - $zero_keep
    echo "wake_cn_shift_mv_$case = $&shift_mv"
  end
end
.endc
.end
