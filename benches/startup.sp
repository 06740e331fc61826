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
save i(vi1) i(vi6) v(vcm)
tran 10u 60m 0 20u
meas tran vcm_v find v(vcm) at=19m
if vcm_v = 0
  echo "startup: the vcm measure failed"
  quit 1
end
let vcm_mv = vcm_v*1e3
echo "vcm_mv = $&vcm_mv"

* VGS OVER R AND PTAT OUTPUTS
let worse = 1
foreach sink vi1 vi6
  let iramp = 0
  let iset = 0
  let irel = 0
  let ifinal = 0
  meas tran iramp find i($sink) at=5m
  meas tran iset find i($sink) at=19m
  meas tran irel find i($sink) at=35m
  meas tran ifinal find i($sink) at=59m
  if iramp = 0 | iset = 0 | irel = 0 | ifinal = 0
    echo "startup: a measure of $sink failed"
    quit 1
  end
  let ratio_ramp = iramp/iset
  let ratio_release = irel/ifinal
  if abs(ratio_ramp - 1) > abs(worse - 1)
    let worse = ratio_ramp
  end
  if abs(ratio_release - 1) > abs(worse - 1)
    let worse = ratio_release
  end
  let iref_na = ifinal*1e9
  echo "$sink: ratio_ramp = $&ratio_ramp, ratio_release = $&ratio_release, settled $&iref_na nA"
end
echo "iref_ratio = $&worse"
.endc
.end
