* rectifier coupling node: filter output THD and pseudo-resistor time constant
.include cells/filter.spice
.include benches/bias.spice
.param amp = 105m
.param step = 0
* the tone peaks at release (20 ms)
.param phase = 306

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
vtone tone vcm_copy sin(0 {amp} 10 0 0 {phase})
vstep filter_in tone pwl(0 0 0.5 0 0.500001 {step})

* CHANNEL
xfilt vdd 0 filter_in bp lp vref ib_f1 ib_f2 ib_f3 ib_f4 pd pdb rst rstb filter
xrect vdd 0 bp rect_out vref vcm ib_rect pd pdb rst rstb rectifier
xavg vdd 0 rect_out out vref ib_avg pd pdb rst rstb fast fastb averager
cw2 bp 0 30f
cw3 rect_out 0 20f
cw4 vcm 0 40f
cw5 vref 0 60f
cadc out 0 10p

* The resistors' nodes and the rectifier's amplifier start near their levels at rest, so the
* operating point converges without the transient fallback.
.nodeset v(vref)=0.6 v(xrect.x)=0.6 v(xrect.mid)=0.6 v(rect_out)=0.61 v(xrect.omid)=0.605
+ v(xrect.amp)=0.675 v(xrect.dio)=0.67 v(xrect.tail)=1.39 v(xrect.bgate)=0.57 v(xrect.bdiode)=0.57
+ v(xrect.btail)=1.44 v(xrect.bcomp_rst)=0.57 v(xrect.prg)=0.885 v(xrect.nref)=1.26 v(xrect.ncasc)=0.6
+ v(xrect.skg)=0.63 v(xrect.dio_s)=0.083 v(xrect.amp_s)=0.083 v(xrect.steer_s)=0.086
+ v(xrect.steer_c)=0.475 v(xrect.ncg)=1.29 v(xrect.ncg_low)=0.55 v(xrect.ncopy)={vdd - 0.83}
+ v(xrect.cn)=0.6 v(bp)=0.6 v(lp)=0.6

.control
set num_threads=1
let thd = -1
let tau = -1

* THD OVER THE LAST TEN CYCLES
save v(bp)
tran 0.1m 2.02 1.02 0.1m
linearize v(bp)
let last = length(v(bp)) - 2
let wave = v(bp)[0,$&last]
let phase = 2*pi*10*(time[0,$&last] - time[0])
let harmonic = 1
let fundamental = 0
let power = 0
while harmonic le 15
  let real = 2*mean(wave*cos(harmonic*phase))
  let imag = 2*mean(wave*sin(harmonic*phase))
  let magnitude = sqrt(real^2 + imag^2)
  echo "harmonic $&harmonic: $&magnitude V"
  if harmonic eq 1
    let fundamental = magnitude
  else
    let power = power + magnitude^2
  end
  let harmonic = harmonic + 1
end
if fundamental > 10m
  let thd = 100*sqrt(power)/fundamental
end
set keep_thd = $&thd

* COUPLING TIME CONSTANT
* The step run less a run without it leaves the step response alone. cn follows bp through Cc and
* relaxes through the pseudo-resistor, so cn = k bp - (1/tau) integral(cn), fitted by least squares.
alterparam amp = 0
foreach level 0 10m
  alterparam step = $level
  reset
  save v(xrect.cn) v(vref) v(bp)
  tran 1m 6.5 0 10m
  linearize v(xrect.cn) v(vref) v(bp)
  wrdata coupling_{$level}.dat v(xrect.cn) v(vref) v(bp)
  if $level = 0
    let cn_base = v(xrect.cn) - v(vref)
    let bp_base = v(bp) - v(vref)
    set base = $curplot
  end
end
let window = time ge 0.5
let cn = (v(xrect.cn) - v(vref) - {$base}.cn_base)*window
let bp = (v(bp) - v(vref) - {$base}.bp_base)*window
let area = avg(cn)*(time - time[0] + 1m)
let sbb = mean(bp*bp)
let sba = mean(bp*area)
let saa = mean(area*area)
let sbc = mean(bp*cn)
let sac = mean(area*cn)
let det = sbb*saa - sba^2
let tau = -1
if det > 0
  let rate = (sba*sbc - sbb*sac)/det
  if rate > 0
    let tau = 1/rate
  end
end
echo "rectifier_bp_thd_pct = $keep_thd"
echo "rectifier_coupling_tau_s = $&tau"
.endc
.end
