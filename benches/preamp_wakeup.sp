* preamp wake-up into the filter: output travel after release, no input
.include cells/filter.spice

* SUPPLY, PINS AND REFERENCE
* The supply ramps with pd high, pd falls at 1 ms and rst falls 20 ms later, as in the channel.
.option method=gear reltol=1e-4
vsup vdd 0 dc {vdd} pwl(0 0 0.5m {vdd})
vpd pd_host 0 pwl(0 0 0.5m {vdd} 1m {vdd} 1.001m 0)
vrst rst_host 0 pwl(0 0 0.5m {vdd} 21m {vdd} 21.001m 0)
rpd pd_host pd_in 10k
rrst rst_host rst_in 10k
vfast fast_in 0 0
xpins vdd 0 pd_in rst_in fast_in pd pdb rst rstb fast fastb pins
xbias vdd 0 pd pdb vcm ib_pre ib_f1 ib_f2 ib_f3 ib_f4 ib_rect ib_avg bias_ref

* PIEZO AT REST
vpiezo piezo 0 0
cpiezo piezo inp 550p

* PREAMP INTO THE FILTER
* The filter's vref is the buffered vcm in the channel; an exact copy stands in for the buffer here.
* preamp_core with drive on out is the preamp cell, one level down for the probes on plus and sum.
* signoff loads the cell file for a deck that places preamp, so an unpowered copy stands beside it.
xpre vdd 0 inp pre_out pre_out vcm ib_pre pd pdb rst rstb preamp_core
xpre_cell 0 0 0 0 0 0 0 0 0 0 preamp
xfilt vdd 0 pre_out bp lp vref ib_f1 ib_f2 ib_f3 ib_f4 pd pdb rst rstb filter
evref vref 0 vcm 0 1
cw_pre_out pre_out 0 30f
cw_vcm vcm 0 40f

* STEP PACING
* The sources below only place breakpoints. They keep the steps short at power-up, at the fall of
* rst, at the late release of the reset switch 8 to 10 ms later and over the filter's first periods,
* and the long settling runs with steps of up to 4 ms. A 0.5 ms limit over the whole run took more
* than 30 minutes at fast_hot.
vpace_rst pace_rst 0 pulse(0 1 0 0.1m 0.1m 0 0.2m 105)
vpace_release pace_release 0 pulse(0 1 21m 10u 10u 0 20u 25)
vpace_settle pace_settle 0 pulse(0 1 21.5m 0.1m 0.1m 0 0.2m 117)
vpace_late pace_late 0 pulse(0 1 28m 10u 10u 0 20u 250)
vpace_filter pace_filter 0 pulse(0 1 45m 0.5m 0.5m 0 1m 155)

.control
set num_threads=1
save pre_out bp vcm xpre.plus xpre.sum xpre.gate_pr xpre.gate_r xpre.stage1 xpre.rst_late
tran 0.2m 2.021 0 4m uic
meas tran out_end avg v(pre_out) from=1.971 to=2.021
meas tran bp_end avg v(bp) from=1.971 to=2.021
meas tran out_rst find v(pre_out) at=20.9m
meas tran plus_rst find v(xpre.plus) at=20.9m
meas tran plus_after avg v(xpre.plus) from=40m to=60m
meas tran bp_50ms find v(bp) at=71m
let dev = abs(v(pre_out) - out_end)
meas tran out_travel max dev from=51m to=2.021
meas tran out_peak max dev from=21m to=2.021
if out_end > 0
  let preamp_wake_travel_mv = out_travel*1e3
  let preamp_wake_peak_mv = out_peak*1e3
  let preamp_wake_step_mv = (out_end - out_rst)*1e3
  let preamp_plus_step_uv = (plus_after - plus_rst)*1e6
  let filter_wake_50ms_mv = (bp_50ms - bp_end)*1e3
  echo "preamp_wake_travel_mv = $&preamp_wake_travel_mv"
  echo "preamp_wake_peak_mv = $&preamp_wake_peak_mv"
  echo "preamp_wake_step_mv = $&preamp_wake_step_mv"
  echo "preamp_plus_step_uv = $&preamp_plus_step_uv"
  echo "filter_wake_50ms_mv = $&filter_wake_50ms_mv"
end
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(pre_out) v(bp) v(xpre.plus) v(xpre.sum) v(vcm) v(xpre.gate_pr) v(xpre.gate_r) v(xpre.stage1) v(xpre.rst_late)
.endc
.end
