* averager offset in fast and normal mode, and tau
vsup vdd 0 {vdd}
vsupply vdd block_vdd 0
.include benches/bias.spice

* RECTIFIER AT REST
* The averager is driven as in the channel: vref comes from the rectifier's buffer and in is the
* rectifier's output, Rout with the pedestal about 30 mV above vref. The rectifier's input sits at
* vcm on a 2 pF node.
ercin rect_in 0 vcm 0 1
crin rect_in 0 2p
xrect vdd 0 rect_in in vref vcm ib_rect pd pdb rst rstb rectifier
cw_in in 0 20f

* SIGNAL CURRENT
* The rectifier's output mirrors are current sources, so a 1 nA step enters in at the release of
* fast (4 to 6 mV across Rout); the normal-mode settling gives tau and the final offset from three
* equally spaced samples.
iin 0 in pwl(0 0 100m 0 100.1m 1n)

vpd pd_src 0 0
rpd pd_src pd 10k
vpdb pdb_src 0 {vdd}
rpdb pdb_src pdb 10k
vrst rst_src 0 pwl(0 {vdd} 20m {vdd} 20.001m 0)
rrst rst_src rst 10k
vrstb rstb_src 0 pwl(0 0 20m 0 20.001m {vdd})
rrstb rstb_src rstb 10k
vfast fast_src 0 pwl(0 {vdd} 100m {vdd} 100.001m 0)
rfast fast_src fast 10k
vfastb fastb_src 0 pwl(0 0 100m 0 100.001m {vdd})
rfastb fastb_src fastb 10k

xdut block_vdd 0 in out vref ib_avg pd pdb rst rstb fast fastb averager
cload out 0 10p

.control
set num_threads=1
save v(out) v(in) i(vsupply)
tran 1m 2.6 0 5m

meas tran ofs_fast avg v(out) from=90m to=100m
meas tran in_fast avg v(in) from=90m to=100m
meas tran in_slow avg v(in) from=2.5 to=2.6
meas tran idd avg i(vsupply) from=60m to=100m
meas tran v1 find v(out) at=0.6
meas tran v2 find v(out) at=1.6
meas tran v3 find v(out) at=2.6
let rise1 = v2 - v1
let rise2 = v3 - v2
let veq = (v1*v3 - v2*v2)/(v1 + v3 - 2*v2)
let tau_s = 1/ln(rise1/rise2)
let offset_fast_mv = 1000*(ofs_fast - in_fast)
let offset_slow_mv = 1000*(veq - in_slow)
let idd_na = 1e9*idd
print v1 v2 v3
echo "averager_offset_fast_mv = $&offset_fast_mv"
echo "averager_offset_slow_mv = $&offset_slow_mv"
* leakage on cavg moves only the normal-mode level, by the leakage over the 30 pS of the divided g
let leak_shift_mv = offset_slow_mv - offset_fast_mv
echo "averager_leak_shift_mv = $&leak_shift_mv"
echo "averager_tau_s = $&tau_s"
echo "averager_idd_na = $&idd_na"
.endc
.end
