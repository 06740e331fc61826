* averager block wake-up with no input: out 50 ms after release against its value 25 s later

* HOST
* The channel's sequence: the supply ramps in 0.5 ms with pd high, pd falls at 1 ms, and rst and
* fast fall together 20 ms later.
.param wake = 1m
.param release = {wake + 20m}
.csparam release = {release}
vsup vdd 0 dc {vdd} pwl(0 0 0.5m {vdd})
vpd pd_host 0 pwl(0 0 0.5m {vdd} {wake} {vdd} {wake + 1u} 0)
vrst rst_host 0 pwl(0 0 0.5m {vdd} {release} {vdd} {release + 1u} 0)
rpd pd_host pd 10k
rrst rst_host rst 10k
rfast rst_host fast 10k
xpins vdd 0 pd rst fast pd_i pdb_i rst_i rstb_i fast_i fastb_i pins
xbias vdd 0 pd_i pdb_i vcm ib_pre ib_f1 ib_f2 ib_f3 ib_f4 ib_rect ib_avg bias_ref

* RECTIFIER AT REST
ercin rect_in 0 vcm 0 1
crin rect_in 0 2p
xrect vdd 0 rect_in in vref vcm ib_rect pd_i pdb_i rst_i rstb_i rectifier
cw_in in 0 20f

.option method=gear
xdut vdd 0 in out vref ib_avg pd_i pdb_i rst_i rstb_i fast_i fastb_i averager
cadc out 0 10p

.control
set num_threads=1
save v(in) v(out) v(xdut.cavg) v(vref)
let stop = release + 25.05
tran 1m $&stop 0 5m uic
let before = release - 0.2m
let after = release + 2m
let early = release + 50m
let late = release + 25.05
meas tran cavg_before find v(xdut.cavg) at=$&before
meas tran cavg_after find v(xdut.cavg) at=$&after
meas tran in_before find v(in) at=$&before
meas tran out_early find v(out) at=$&early
meas tran out_late find v(out) at=$&late
meas tran in_late find v(in) at=$&late
let drift_mv = 1000*(out_early - out_late)
let release_step_mv = 1000*(cavg_after - cavg_before)
let precharge_error_mv = 1000*(cavg_before - in_before)
let in_drift_mv = 1000*(in_late - in_before)
echo "averager_wakeup_drift_mv = $&drift_mv"
echo "averager_release_step_mv = $&release_step_mv"
echo "averager_precharge_error_mv = $&precharge_error_mv"
echo "averager_in_drift_mv = $&in_drift_mv"
.endc
.end
