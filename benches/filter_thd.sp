* filter THD at 10 Hz with full-scale input

vsup vdd 0 {vdd}
vgnd vss 0 0
vpd pd_host 0 0
vpdb pdb_host 0 {vdd}
vrst rst_host 0 pwl(0 {vdd} 20m {vdd} 20.001m 0)
vrstb rstb_host 0 pwl(0 0 20m 0 20.001m {vdd})
rpd pd_host pd 10k
rpdb pdb_host pdb 10k
rrst rst_host rst 10k
rrstb rstb_host rstb 10k
ib1 ib1 0 10n
ib2 ib2 0 10n
ib3 ib3 0 10n
ib4 ib4 0 10n
vref vref 0 0.6

* The phase puts release where the slow mode of the loop is barely excited, so 300 ms of settling
* leaves no drift in the window.
vin source 0 sin(0.6 0.105 10 0 0 21)
rin source in 10k
.include cells/filter.spice
xfilter vdd vss in out lp vref ib1 ib2 ib3 ib4 pd pdb rst rstb filter

* rectifier input, its coupling node held near vref
ccouple out coupling 10p
ccn coupling 0 0.2p
rcn coupling vcn 1T
vcn vcn 0 0.6

.control
set num_threads=1
save out

tran 100u 0.72 0.32 100u

* FOUR WHOLE CYCLES
linearize out
let points = length(out) - 1
let x = out[0, points - 1]
let t = time[0, points - 1]
let phase = 2*pi*10*t
let a1 = 2*mean(x*sin(phase))
let b1 = 2*mean(x*cos(phase))
let fundamental = sqrt(a1^2 + b1^2)
let harmonics = 0
let k = 2
while k <= 9
  let ak = 2*mean(x*sin(k*phase))
  let bk = 2*mean(x*cos(k*phase))
  let harmonics = harmonics + ak^2 + bk^2
  let k = k + 1
end
let thd = 100*sqrt(harmonics)/fundamental
let amp_mv = 1e3*fundamental
let offset_mv = 1e3*(mean(x) - 0.6)
if points < 3000
  echo "filter_thd_pct = nan"
else
  echo "filter_thd_pct = $&thd"
  echo "filter_out_mvp = $&amp_mv"
  echo "filter_out_offset_mv = $&offset_mv"
end
.endc
.end
