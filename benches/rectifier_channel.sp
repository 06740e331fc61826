* rectifier in the channel: vref ripple under the filter, rectifier and averager loads
.include cells/filter.spice

* CORNER
* bias_ref gives about 6.6 nA at slow_cold and 15.5 nA at fast_hot, and the supply tells the corners apart.
.param ibias_corner = {vdd < 2.4 ? 6.6n : (vdd > 3.0 ? 15.5n : 10n)}
.param vcm_corner = {vdd < 2.4 ? 0.50 : (vdd > 3.0 ? 0.69 : 0.60)}
.param amp = 105m

vsup vdd 0 {vdd}

* BIAS
ib_f1 ib_f1 0 {ibias_corner}
ib_f2 ib_f2 0 {ibias_corner}
ib_f3 ib_f3 0 {ibias_corner}
ib_f4 ib_f4 0 {ibias_corner}
ib_rect ib_rect 0 {ibias_corner}
ib_avg ib_avg 0 {ibias_corner}
vcm_src vcm_in 0 {vcm_corner}
rcm vcm_in vcm 60meg

* HOST SEQUENCE
vpd pd_host 0 pwl(0 {vdd} 1m {vdd} 1.001m 0)
vpdb pdb_host 0 pwl(0 0 1m 0 1.001m {vdd})
vrst rst_host 0 pwl(0 {vdd} 21m {vdd} 21.001m 0)
vrstb rstb_host 0 pwl(0 0 21m 0 21.001m {vdd})
rpd pd_host pd 10k
rpdb pdb_host pdb 10k
rrst rst_host rst 10k
rrstb rstb_host rstb 10k
rfast rst_host fast 10k
rfastb rstb_host fastb 10k

* PREAMP OUTPUT
vtone tone 0 dc {vcm_corner} sin({vcm_corner} {amp} 10)
rtone tone pre_out 10k

* CHANNEL
xfilt vdd 0 pre_out bp lp vref ib_f1 ib_f2 ib_f3 ib_f4 pd pdb rst rstb filter
xrect vdd 0 bp rect_out vref vcm ib_rect pd pdb rst rstb rectifier
xavg vdd 0 rect_out out vref ib_avg pd pdb rst rstb fast fastb averager
cw2 bp 0 30f
cw3 rect_out 0 20f
cw4 vcm 0 40f
cw5 vref 0 60f
cadc out 0 10p

* Trapezoidal integration rings from step to step after each class-B crossover, and that ringing
* would be read as ripple, so this deck integrates with gear.
.options method=gear

.control
set num_threads=1
let points = 0
let ripple_large = -1
let ripple_small = -1

* full signal, then 11 mVp
foreach level 105m 11m
  alterparam amp = $level
  reset
  save v(vref) v(vcm) v(bp) v(rect_out)
  tran 100u 0.3 0 1m
  let points = points + length(time)
  let settled = -1
  let error = 0
  let bp_pp = 0
  meas tran vref_max max v(vref) from=0.2 to=0.3
  meas tran vref_min min v(vref) from=0.2 to=0.3
  meas tran vref_mean avg v(vref) from=0.2 to=0.3
  meas tran vcm_mean avg v(vcm) from=0.2 to=0.3
  meas tran vref_start find v(vref) at=20.9m
  meas tran vcm_start find v(vcm) at=20.9m
  meas tran bp_max max v(bp) from=0.2 to=0.3
  meas tran bp_min min v(bp) from=0.2 to=0.3
  if vref_max > vref_min
    let settled = 1000*(vref_max - vref_min)
    let error = 1000*(vref_mean - vcm_mean)
    let bp_pp = 1000*(bp_max - bp_min)
  end
  let release_error = 1e6*(vref_start - vcm_start)
  echo "level $level: vref ripple $&settled mVpp, vref - vcm $&error mV, at release $&release_error uV, bp $&bp_pp mVpp"
  if $level > 50m
    let ripple_large = settled
  else
    let ripple_small = settled
  end
  set keep_large = $&ripple_large
  set keep_small = $&ripple_small
  set keep_points = $&points
  destroy
  let ripple_large = $keep_large
  let ripple_small = $keep_small
  let points = $keep_points
end

let rate = points/0.6
echo "rectifier_vref_ripple_mv = $&ripple_large"
echo "rectifier_vref_ripple_small_mv = $&ripple_small"
echo "rectifier_points_per_s = $&rate"
rusage totcputime
.endc
.end
