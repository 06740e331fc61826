* AVERAGER LOOPS
* The follower feeds cavg straight back to its own input, so T = H/(1 - H) with H = cavg/in. The
* dump follower is a unity follower of cavg and is measured the same way, with rst tying cavg to
* in: the OTA then sees no input and puts no current through the divider into dump. The settling
* transient holds rst and fast for 20 ms, as the host does, then takes the case's mode (fast as
* settle_fast; the operating point takes fast).
vsup vdd 0 dc {vdd} pwl(0 0 0.5m {vdd})
vpd pd 0 0
vpdb pdb 0 dc {vdd} pwl(0 0 0.5m {vdd})
xbias vdd 0 pd pdb vcm ib_pre ib_f1 ib_f2 ib_f3 ib_f4 ib_rect ib_avg bias_ref
evcm vcm_copy 0 vcm 0 1
eavg_in avg_mid 0 vcm 0 1
vavg_in avg_in avg_mid dc 20m ac 1
vavg_fast avg_fast 0 dc {vdd*fast} pwl(0 {vdd} 20m {vdd} 20.001m {vdd*settle_fast})
vavg_fastb avg_fastb 0 dc {vdd*(1 - fast)} pwl(0 0 20m 0 20.001m {vdd*(1 - settle_fast)})
vavg_rst avg_rst 0 dc {vdd*dump} pwl(0 {vdd} 20m {vdd} 20.001m {vdd*dump})
vavg_rstb avg_rstb 0 dc {vdd*(1 - dump)} pwl(0 0 20m 0 20.001m {vdd*(1 - dump)})
xavg vdd 0 avg_in avg_out vcm_copy ib_avg pd pdb avg_rst avg_rstb avg_fast avg_fastb averager
cavg_load avg_out 0 10p
