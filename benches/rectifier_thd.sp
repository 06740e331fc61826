* filter THD at 10 Hz and 105 mVp at its input, alone and with the rectifier and averager attached
.include cells/filter.spice
.include benches/bias.spice
.option method=gear reltol=1e-4
.param attached = 1

vsup vdd 0 {vdd}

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
* Its phase puts release where the filter's slow mode is barely excited.
vtone tone vcm_copy sin(0 105m 10 0 0 21)
rtone tone filter_in 10k

* CHANNEL
* The rectifier stays in place for its vref buffer. Alone, its input is tied to vcm and the
* filter output carries only its wire load.
xfilt vdd 0 filter_in bp lp vref ib_f1 ib_f2 ib_f3 ib_f4 pd pdb rst rstb filter
rattach bp rect_in {1m + 1e15*(1 - attached)}
rdetach rect_in vcm_copy {1 + 1e15*attached}
xrect vdd 0 rect_in rect_out vref vcm ib_rect pd pdb rst rstb rectifier
xavg vdd 0 rect_out out vref ib_avg pd pdb rst rstb fast fastb averager
cw2 bp 0 30f
cw3 rect_out 0 20f
cw4 vcm 0 40f
cw5 vref 0 60f
cadc out 0 10p

.control
set num_threads=1
foreach state 0 1
  alterparam attached = $state
  reset
  save v(bp)
  tran 0.1m 0.82 0.42 0.1m uic

  * FOUR WHOLE CYCLES
  linearize v(bp)
  let points = length(v(bp)) - 1
  let wave = v(bp)[0, points - 1]
  let phase = 2*pi*10*(time[0, points - 1] - time[0])
  let fundamental = sqrt((2*mean(wave*sin(phase)))^2 + (2*mean(wave*cos(phase)))^2)
  let power = 0
  let harmonic = 2
  while harmonic <= 9
    let power = power + (2*mean(wave*sin(harmonic*phase)))^2 + (2*mean(wave*cos(harmonic*phase)))^2
    let harmonic = harmonic + 1
  end
  let thd = 100*sqrt(power)/fundamental
  let amp_mv = 1e3*fundamental
  if points < 3000
    let thd = 100
  end
  if $state = 0
    set thd_alone = "$&thd"
    echo "rectifier_thd_alone_pct = $&thd"
    echo "rectifier_thd_alone_mvp = $&amp_mv"
  else
    let added = thd - $thd_alone
    echo "rectifier_thd_attached_pct = $&thd"
    echo "rectifier_thd_attached_mvp = $&amp_mv"
    echo "rectifier_thd_added_pct = $&added"
  end
end
.endc
.end
