* reference start-up from a supply ramp and from a power-down release
vsup vdd 0 pwl(0 0 100u {vdd})
rpd pd_host pd_in 10k
vpd pd_host 0 pwl(0 0 20m 0 20.001m {vdd} 30m {vdd} 30.001m 0)
vrst rst_in 0 0
vfast fast_in 0 0
xpins vdd 0 pd_in rst_in fast_in pd pdb rst rstb fast fastb pins
xbias vdd 0 pd pdb vcm ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias_ref

* sinks held where a PMOS diode would hold them
vload load 0 {vdd - 0.8}
vi1 load ib1 0
vi2 load ib2 0
vi3 load ib3 0
vi4 load ib4 0
vi5 load ib5 0
vi6 load ib6 0
vi7 load ib7 0

.control
set num_threads=1
save i(vi1) v(vcm)
tran 10u 60m 0 20u
meas tran iramp find i(vi1) at=5m
meas tran iset find i(vi1) at=19m
meas tran irel find i(vi1) at=35m
meas tran ifinal find i(vi1) at=59m
meas tran vcm_v find v(vcm) at=19m
if iramp = 0 | iset = 0 | vcm_v = 0 | irel = 0 | ifinal = 0
  echo "startup: a measure failed"
  quit 1
end
let ratio_ramp = iramp/iset
let ratio_release = irel/ifinal
let worse = ratio_ramp
if abs(ratio_release - 1) > abs(ratio_ramp - 1)
  let worse = ratio_release
end
let iref_na = ifinal*1e9
let vcm_mv = vcm_v*1e3
echo "iref_ratio = $&worse"
echo "ratio_ramp = $&ratio_ramp"
echo "ratio_release = $&ratio_release"
echo "iref_na = $&iref_na"
echo "vcm_mv = $&vcm_mv"
.endc
.end
