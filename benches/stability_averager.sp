* averager follower loop gain, normal and fast mode
vsupply vdd 0 {vdd}
* BIAS OF THE CORNER
* bias_ref gives about 6.6 nA at slow_cold and 15.5 nA at fast_hot, and the supply tells the corners apart.
.param ibias_corner = {vdd < 2.4 ? 6.6n : (vdd > 3.0 ? 15.5n : 10n)}
ibias ibias 0 {ibias_corner}
vref_src vref 0 0.6
vin in 0 dc 0.62 ac 1
vpd pd 0 0
vpdb pdb 0 {vdd}
vrst rst 0 0
vrstb rstb 0 {vdd}
vfast fast 0 0
vfastb fastb 0 {vdd}
xdut vdd 0 in out vref ibias pd pdb rst rstb fast fastb averager
cload out 0 10p

* LOOP GAIN
* The follower feeds cavg straight back to its own input, so T = H/(1 - H) with H = cavg/in.
* Phase margin is read at |T| = 1.
.control
set num_threads=1

op
ac dec 20 1m 100k
let tav = v(xdut.cavg)/(v(in) - v(xdut.cavg))
let mav = mag(tav)
let phav = cph(tav)*180/pi
meas ac fav when mav=1 fall=1
meas ac pav find phav at=$&fav
let pm_avg_normal = 180 + pav
echo "averager_normal_crossover_hz = $&fav"
echo "averager_normal_pm_deg = $&pm_avg_normal"
let worst = pm_avg_normal
set worst_first = $&worst

alter vfast dc = {vdd}
alter vfastb dc = 0
op
ac dec 20 1m 100k
let tav = v(xdut.cavg)/(v(in) - v(xdut.cavg))
let mav = mag(tav)
let phav = cph(tav)*180/pi
meas ac ffast when mav=1 fall=1
meas ac pfast find phav at=$&ffast
let pm_avg_fast = 180 + pfast
let worst = $worst_first
if pm_avg_fast < worst
  let worst = pm_avg_fast
end

echo "averager_fast_crossover_hz = $&ffast"
echo "averager_fast_pm_deg = $&pm_avg_fast"
echo "averager_pm_deg = $&worst"
.endc
.end
