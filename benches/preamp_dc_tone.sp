* preamp output DC with a 0.95 mVp tone at the piezo, against the same run at rest

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
.include benches/bias.spice

* HOST PINS
vpd pd_host 0 0
vpdb pdb_host 0 {vdd}
vrst rst_host 0 dc 0 pwl(0 {vdd} 20m {vdd} 20.001m 0)
vrstb rstb_host 0 dc {vdd} pwl(0 0 20m 0 20.001m {vdd})
rpd pd_host pd 10k
rpdb pdb_host pdb 10k
rrst rst_host rst 10k
rrstb rstb_host rstb 10k

* PIEZO AND FILTER INPUT LOAD
* The tone starts 0.1 s after release, after the output has left its release step.
.param tone=0.95m
vpiezo piezo 0 sin(0 {tone} 10 0.12)
cpiezo piezo inp 550p
cload out 0 0.5p

xdut vdd 0 inp out vcm ib_pre pd pdb rst rstb preamp

.control
set num_threads=1

* WITH THE TONE
* Four seconds is about four feedback time constants at 70 C. The mean is taken over whole periods.
save out vcm
tran 0.5m 4.12 0 0.5m
meas tran tone_dc avg v(out) from=3.62 to=4.12
meas tran tone_peak max v(out) from=3.62 to=4.12
meas tran tone_vcm avg v(vcm) from=3.62 to=4.12
set keep_dc = "$&tone_dc"
set keep_peak = "$&tone_peak"

* AT REST
alterparam tone = 0
reset
save out
tran 0.5m 4.12 0 0.5m
meas tran rest_dc avg v(out) from=3.62 to=4.12
let shift_mv = ($keep_dc - rest_dc)*1e3
let swing_mv = ($keep_peak - $keep_dc)*1e3
echo "preamp_tone_dc_shift_mv = $&shift_mv"
echo "preamp_tone_swing_mvp = $&swing_mv"
.endc
.end
