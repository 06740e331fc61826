* rectifier driven by the filter, loaded by the averager: rectified mean and coupling node DC
.include cells/filter.spice
.include benches/bias.spice

* As in the channel decks: at the default reltol Newton can accept a false state at a crossover.
.option method=gear reltol=1e-4
.param amp = 0
.param tone = 10

vsup vdd 0 {vdd}
vsupply vdd block_vdd 0

* HOST SEQUENCE
vpd pd_host 0 0
vpdb pdb_host 0 {vdd}
vrst rst_host 0 pwl(0 {vdd} 20m {vdd} 20.001m 0)
vrstb rstb_host 0 pwl(0 0 20m 0 20.001m {vdd})
rpd pd_host pd 10k
rpdb pdb_host pdb 10k
rrst rst_host rst 10k
rrstb rstb_host rstb 10k
rfast rst_host fast 10k
rfastb rstb_host fastb 10k

* FILTER INPUT
* The preamp output is a low-impedance node, so a tone about vcm behind 10 kOhm stands in for it.
* The tone starts at release, at zero phase, where the filter's slow mode is least excited.
vtone tone vcm_copy sin(0 {amp} {tone} 20m 0 0)
rtone tone filter_in 10k

* CHANNEL
xfilt vdd 0 filter_in bp lp vref ib_f1 ib_f2 ib_f3 ib_f4 pd pdb rst rstb filter
xrect block_vdd 0 bp rect_out vref vcm ib_rect pd pdb rst rstb rectifier
xavg vdd 0 rect_out out vref ib_avg pd pdb rst rstb fast fastb averager
cw2 bp 0 30f
cw3 rect_out 0 20f
cw4 vcm 0 40f
cw5 vref 0 60f
cadc out 0 10p

.nodeset v(vref)=0.6 v(xrect.x)=0.6 v(xrect.mid)=0.6 v(rect_out)=0.61 v(xrect.omid)=0.605
+ v(xrect.amp)=0.675 v(xrect.dio)=0.67 v(xrect.tail)=1.39 v(xrect.bgate)=0.57 v(xrect.bdiode)=0.57
+ v(xrect.btail)=1.44 v(xrect.bcomp_rst)=0.57 v(xrect.prg)=0.885 v(xrect.nref)=1.26 v(xrect.ncasc)=0.6
+ v(xrect.skg)=0.63 v(xrect.dio_s)=0.083 v(xrect.amp_s)=0.083 v(xrect.steer_s)=0.086
+ v(xrect.steer_c)=0.475 v(xrect.ncg)=1.29 v(xrect.ncg_low)=0.55 v(xrect.ncopy)={vdd - 0.83}
+ v(xrect.cn)=0.6 v(bp)=0.6 v(lp)=0.6

.control
set num_threads=1
set keep = ""

* ZERO INPUT, THEN 9.4 AND 89 MVP AT THE FILTER OUTPUT AT 10 AND 15 HZ
* Each tone is measured over whole cycles once the filter's slow mode has decayed. The input
* amplitudes follow the filter's gain at each frequency. After release the filter output settles
* onto its own offset, about a millivolt, and the coupling node follows it for seconds, so out
* at zero input carries that millivolt rectified until the pseudo-resistor has pulled the
* coupling node back onto vref. The zero-input run therefore lasts 25 s and the zero level of out
* is read over its last second. The coupling node's shift is taken against the zero-input run
* over the tone's own window, where both carry the same filter offset.
compose amps values 0 11.1m 105m 12.6m 119m
compose tones values 10 10 10 15 15
compose names values 0 1 2 3 4
foreach case 0 1 2 3 4
  let amp_now = amps[$case]
  let f = tones[$case]
  alterparam amp = $&amp_now
  alterparam tone = $&f
  reset
  save v(bp) v(rect_out) v(xrect.cn) v(vref) v(xrect.x) i(vsupply)
  let t0 = 0.8
  let t1 = t0 + 8/f
  let tstop = t1 + 1m
  let tmax = 0.2m
  if $case = 0
    let tstop = 25.001
    let tmax = 1m
  end
  let t2 = tstop - 1.001
  let t3 = tstop - 1m
  let t0b = t0 + 1/f
  let t1a = t1 - 1/f
  tran 0.1m $&tstop 0 $&tmax
  meas tran out_mean avg v(rect_out) from=$&t0 to=$&t1
  meas tran out_rest avg v(rect_out) from=15m to=19.9m
  meas tran out_settled avg v(rect_out) from=$&t2 to=$&t3
  meas tran cn_settled avg v(xrect.cn) from=$&t2 to=$&t3
  meas tran vref_settled avg v(vref) from=$&t2 to=$&t3
  meas tran cn_mean avg v(xrect.cn) from=$&t0 to=$&t1
  meas tran cn_early avg v(xrect.cn) from=$&t0 to=$&t0b
  meas tran cn_late avg v(xrect.cn) from=$&t1a to=$&t1
  meas tran vref_mean avg v(vref) from=$&t0 to=$&t1
  meas tran idd avg i(vsupply) from=$&t0 to=$&t1

  let out_mean_keep = out_mean
  let out_settled_keep = out_settled - vref_settled
  let out_rest_keep = out_rest - vref_settled
  let cn_settled_keep = cn_settled - vref_settled
  set out_settled_keep = "$&out_settled_keep"
  set out_rest_keep = "$&out_rest_keep"
  set cn_settled_keep = "$&cn_settled_keep"
  set out_settled_abs = "$&out_settled"
  let cn_mean_keep = cn_mean
  let cn_drift = cn_late - cn_early
  let idd_keep = idd
  set out_mean_keep = "$&out_mean_keep"
  set cn_mean_keep = "$&cn_mean_keep"
  set cn_drift_keep = "$&cn_drift"
  set idd_keep = "$&idd_keep"
  let cn_offset = cn_mean - vref_mean
  set cn_offset_keep = "$&cn_offset"
  set t0_keep = "$&t0"
  set t1_keep = "$&t1"
  set f_keep = "$&f"

  * filter output amplitude, fundamental over the same whole cycles
  linearize v(bp)
  let window = (time ge $t0_keep) & (time le $t1_keep)
  let phase = 2*pi*$f_keep*time
  let share = mean(window)
  let sine = 2*mean(window*v(bp)*sin(phase))/share
  let cosine = 2*mean(window*v(bp)*cos(phase))/share
  let bp_amp = sqrt(sine^2 + cosine^2)
  let out_mean = $out_mean_keep
  let cn_mean = $cn_mean_keep
  let idd = $idd_keep

  if $case = 0
    let cn_zero = cn_mean
    set out_zero_keep = $out_settled_abs
    set cn_zero_keep = "$&cn_zero"
    let idd_na = 1e9*idd
    let cn_offset_mv = 1000*$cn_offset_keep
    let cn_settled_mv = 1000*$cn_settled_keep
    let out_zero_mv = 1000*$out_settled_keep
    let out_precharge_mv = 1000*$out_rest_keep
    echo "block_idd_rest_na = $&idd_na"
    echo "block_cn_offset_mv = $&cn_offset_mv"
    echo "block_cn_settled_mv = $&cn_settled_mv"
    echo "block_out_zero_mv = $&out_zero_mv"
    echo "block_out_precharge_mv = $&out_precharge_mv"
  else
    let rect_mean = out_mean - $out_zero_keep
    let error_pct = 100*(rect_mean/(2/pi*bp_amp) - 1)
    let cn_shift_mv = 1000*(cn_mean - $cn_zero_keep)
    let cn_drift_mv = 1000*$cn_drift_keep
    let bp_mvp = 1000*bp_amp
    let idd_na = 1e9*idd
    echo "block_bp_mvp_$case = $&bp_mvp"
    echo "block_mean_error_pct_$case = $&error_pct"
    echo "block_cn_shift_mv_$case = $&cn_shift_mv"
    echo "block_cn_drift_mv_$case = $&cn_drift_mv"
    echo "block_idd_na_$case = $&idd_na"
  end
end
.endc
.end
