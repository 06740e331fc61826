* coupling node at rest, settled over 25 s from power-up with the filter and averager around it
.include cells/filter.spice
.include benches/bias.spice

.option method=gear reltol=1e-4

vsup vdd 0 dc {vdd} pwl(0 0 0.5m {vdd})
vsupply vdd block_vdd 0

* HOST SEQUENCE
vpd pd_host 0 0
vpdb pdb_host 0 dc {vdd} pwl(0 0 0.5m {vdd})
vrst rst_host 0 dc 0 pwl(0 0 0.5m {vdd} 20m {vdd} 20.001m 0)
vrstb rstb_host 0 pwl(0 0 20m 0 20.001m {vdd})
rpd pd_host pd 10k
rpdb pdb_host pdb 10k
rrst rst_host rst 10k
rrstb rstb_host rstb 10k
rfast rst_host fast 10k
rfastb rstb_host fastb 10k

* The preamp output is a low-impedance node, so vcm behind 10 kOhm stands in for it.
rtone vcm_copy filter_in 10k

* CHANNEL
xfilt vdd 0 filter_in bp lp vref ib_f1 ib_f2 ib_f3 ib_f4 pd pdb rst rstb filter
xrect block_vdd 0 bp rect_out vref vcm ib_rect pd pdb rst rstb rectifier
xavg vdd 0 rect_out out vref ib_avg pd pdb rst rstb fast fastb averager
cw2 bp 0 30f
cw3 rect_out 0 20f
cw4 vcm 0 40f
cw5 vref 0 60f
cadc out 0 10p

.control
set num_threads=1

* The filter output settles onto its own offset after release and the coupling node follows it
* through Cc, then relaxes onto vref through the pseudo-resistor. The figures are read over the
* last second, after five or more time constants.
save v(bp) v(rect_out) v(xrect.cn) v(xrect.x) v(vref) i(vsupply)
tran 1m 25 0 1m uic
let cn = v(xrect.cn) - v(vref)
let x = v(xrect.x) - v(xrect.cn)
let bp = v(bp) - v(vref)
let rect = v(rect_out) - v(vref)
meas tran cn_late avg cn from=24 to=25
meas tran cn_mid avg cn from=19 to=20
meas tran cn_early avg cn from=1 to=2
meas tran x_late avg x from=24 to=25
meas tran bp_late avg bp from=24 to=25
meas tran rect_late avg rect from=24 to=25
meas tran rect_rst avg rect from=15m to=19.9m
meas tran idd avg i(vsupply) from=24 to=25
let cn_mv = 1000*cn_late
let cn_drift_mv = 1000*(cn_late - cn_mid)
let cn_early_mv = 1000*cn_early
let x_mv = 1000*x_late
let bp_mv = 1000*bp_late
let out_mv = 1000*rect_late
let out_rst_mv = 1000*rect_rst
let idd_na = 1e9*idd
echo "rest_cn_offset_mv = $&cn_mv"
echo "rest_cn_drift_mv = $&cn_drift_mv"
echo "rest_cn_early_mv = $&cn_early_mv"
echo "rest_x_offset_mv = $&x_mv"
echo "rest_bp_offset_mv = $&bp_mv"
echo "rest_out_mv = $&out_mv"
echo "rest_out_precharge_mv = $&out_rst_mv"
echo "rest_idd_na = $&idd_na"
.endc
.end
