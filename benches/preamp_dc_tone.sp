* preamp output DC with a 0.95 mVp tone at the piezo, against the same run at rest

* SUPPLY, PINS AND REFERENCE
* Power-up as in the channel: the supply ramps with pd high, pd falls at 1 ms and rst 20 ms later.
.option method=gear reltol=1e-4
vsup vdd 0 dc {vdd} pwl(0 0 0.5m {vdd})
vpd pd_host 0 pwl(0 0 0.5m {vdd} 1m {vdd} 1.001m 0)
vrst rst_host 0 pwl(0 0 0.5m {vdd} 21m {vdd} 21.001m 0)
rpd pd_host pd_in 10k
rrst rst_host rst_in 10k
vfast fast_in 0 0
xpins vdd 0 pd_in rst_in fast_in pd pdb rst rstb fast fastb pins
xbias vdd 0 pd pdb vcm ib_pre ib_f1 ib_f2 ib_f3 ib_f4 ib_rect ib_avg bias_ref

* PIEZO
* The tone starts 0.1 s after release, after the output has left its release step.
.param tone=0.95m
vpiezo piezo 0 dc 0 sin(0 {tone} 10 0.121)
cpiezo piezo inp 550p

* PREAMP WITH THE FILTER INPUT AS LOAD
xpre vdd 0 inp out out vcm ib_pre pd pdb rst rstb preamp_core
xpre_cell 0 0 0 0 0 0 0 0 0 0 preamp
cload out 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* WITH THE TONE
* Four seconds is about four feedback time constants at 70 C. The mean is taken over whole periods.
save out vcm xpre.sum xpre.plus xpre.gate_pr xpre.gate_r xpre.f1 xpre.f2 xpre.f3
tran 0.5m 4.121 0 0.5m uic
meas tran tone_dc avg v(out) from=3.621 to=4.121
meas tran tone_peak max v(out) from=3.621 to=4.121
meas tran tone_vcm avg v(vcm) from=3.621 to=4.121
meas tran tone_sum avg v(xpre.sum) from=3.621 to=4.121
set keep_dc = "$&tone_dc"
set keep_peak = "$&tone_peak"
wrdata tone.dat v(out) v(vcm) v(xpre.sum) v(xpre.plus) v(xpre.gate_pr) v(xpre.gate_r) v(xpre.f1) v(xpre.f2) v(xpre.f3)

* AT REST
alterparam tone = 0
reset
save out vcm xpre.sum xpre.gate_pr xpre.gate_r
tran 0.5m 4.121 0 0.5m uic
meas tran rest_dc avg v(out) from=3.621 to=4.121
meas tran rest_vcm avg v(vcm) from=3.621 to=4.121
wrdata rest.dat v(out) v(vcm) v(xpre.sum) v(xpre.gate_pr) v(xpre.gate_r)
let shift_mv = ($keep_dc - rest_dc)*1e3
let swing_mv = ($keep_peak - $keep_dc)*1e3
let rest_offset_mv = (rest_dc - rest_vcm)*1e3
echo "preamp_tone_dc_shift_mv = $&shift_mv"
echo "preamp_tone_swing_mvp = $&swing_mv"
echo "preamp_tone_rest_offset_mv = $&rest_offset_mv"
.endc
.end
