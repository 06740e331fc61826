* rectifier static transfer, offset, dead zone and supply current
vsup vdd 0 {vdd}
vsupply vdd block_vdd 0
.include benches/bias.spice

* INPUT STEPS
* Steps of 0, +1, +3, +10, 0, -1, -3, -10 mV, 10 ms each after a 40 ms precharge. The coupling
* node is read directly, so the slow droop through the pseudo-resistor does not enter the figures.
vin in vcm_copy pwl(0 0 40m 0 40.01m 1m 50m 1m 50.01m 3m 60m 3m 60.01m 10m 70m 10m
+ 70.01m 0 80m 0 80.01m -1m 90m -1m 90.01m -3m 100m -3m 100.01m -10m 110m -10m)
cin in 0 2p

vpd pd_src 0 0
rpd pd_src pd 10k
vpdb pdb_src 0 {vdd}
rpdb pdb_src pdb 10k
vrst rst_src 0 pwl(0 {vdd} 20m {vdd} 20.001m 0)
rrst rst_src rst 10k
vrstb rstb_src 0 pwl(0 0 20m 0 20.001m {vdd})
rrstb rstb_src rstb 10k

xdut block_vdd 0 in out vref vcm ib_rect pd pdb rst rstb rectifier
cload out 0 10p

.control
set num_threads=1
save v(out) v(vref) v(vcm) v(xdut.cn) v(xdut.x) i(vsupply)
tran 20u 110m 0 100u

let o = v(out) - v(vref)
let d = v(xdut.cn) - v(vref)
meas tran idd avg i(vsupply) from=30m to=40m
meas tran vref_err avg v(vref) from=35m to=40m
meas tran vcm_val avg v(vcm) from=35m to=40m
meas tran o0 avg o from=38m to=40m
meas tran op1 avg o from=48m to=50m
meas tran dp1 avg d from=48m to=50m
meas tran op3 avg o from=58m to=60m
meas tran dp3 avg d from=58m to=60m
meas tran op10 avg o from=68m to=70m
meas tran dp10 avg d from=68m to=70m
meas tran on1 avg o from=88m to=90m
meas tran dn1 avg d from=88m to=90m
meas tran on3 avg o from=98m to=100m
meas tran dn3 avg d from=98m to=100m
meas tran on10 avg o from=108m to=110m
meas tran dn10 avg d from=108m to=110m

let gain_pos = (op10 - op3)/(dp10 - dp3)
let gain_neg = (on10 - on3)/(dn3 - dn10)
let ped = o0
* intercepts of both half-wave lines with the zero-input level
let xpos = dp3 - (op3 - ped)/gain_pos
let xneg = dn3 + (on3 - ped)/gain_neg
let pedestal_mv = 1000*ped
let offset_mv = 500*(xpos + xneg)
let deadzone_mv = 1000*(xpos - xneg)
let vref_mv = 1000*(vref_err - vcm_val)
let idd_na = -1e9*idd
print dp1 op1 dp3 op3 dp10 op10 dn1 on1 dn3 on3 dn10 on10
print pedestal_mv
echo "rectifier_gain_pos = $&gain_pos"
echo "rectifier_gain_neg = $&gain_neg"
echo "rectifier_offset_mv = $&offset_mv"
echo "rectifier_deadzone_mv = $&deadzone_mv"
echo "rectifier_vref_mv = $&vref_mv"
echo "rectifier_idd_na = $&idd_na"
.endc
.end
