* rectifier amplifier loop gain over its output current
vsupply vdd 0 {vdd}
* BIAS OF THE CORNER
* bias_ref gives about 6.6 nA at slow_cold and 15.5 nA at fast_hot, and the supply tells the corners apart.
.param ibias_corner = {vdd < 2.4 ? 6.6n : (vdd > 3.0 ? 15.5n : 10n)}
ibias ibias 0 {ibias_corner}
.param vcm_corner = {vdd < 2.4 ? 0.50 : (vdd > 3.0 ? 0.69 : 0.60)}
vcm_src vcm_in 0 {vcm_corner}
vcm_drive vcm_in vcm_ac dc 0 ac 0
rcm vcm_ac vcm 60meg
vin in 0 {vcm_corner}
cin in 0 2p
vpd pd 0 0
vpdb pdb 0 {vdd}
erst rst 0 vdd 0 0
erstb rstb 0 vdd 0 1
xdut vdd 0 in out vref vcm ibias pd pdb rst rstb rectifier
cload out 0 10p

* LOOP GAIN
* The coupling node is held by a bench source so that its DC level sets the current through
* rin (105 mV gives 21 nA). X is the inverting input, so T = H/(1 - H) with H = x/cn.
vforce force vcm_in dc 0 ac 1
rforce force xdut.cn 1

* The force is taken from the ideal vcm source, never from vref. Referred to vref it closes a
* positive loop through rin and the vref buffer, and op at -105 mV then finds vref near vss,
* a state that the transient never reaches.
.nodeset v(vref)={vcm_corner} v(out)={vcm_corner + 0.02} v(xdut.x)={vcm_corner}

* VREF LOOP
* vcm is the non-inverting input of the vref buffer, so its loop is T = H/(1 - H) with H = vref/vcm.
* The rectifier levels above load vref from 2 nA (negative) to 45 nA (positive) of sink current.
* During rst the filter and averager hang C2 and Cavg on vref through their switches. The last
* pass asserts rst, adds them as one bench capacitor and lets the coupling node follow vref.
cprecharge vref 0 1f

.control
set num_threads=1
let worst = 360
let worst_vref = 360
let pm_precharge = 0
foreach level -105m -40m -10m -2m 2m 10m 40m 105m -1m
  if $level = -1m
    alter cprecharge capacitance = 215p
    alter rforce resistance = 1e15
    alter erst gain = 1
    alter erstb gain = 0
  end
  alter vforce dc = $level
  alter vforce acmag = 1
  alter vcm_drive acmag = 0
  op
  let vref_error = v(vref) - v(vcm)
  set vref_error_keep = $&vref_error

  * RECTIFIER LOOP
  ac dec 20 1 1meg
  let tloop = v(xdut.x)/(v(xdut.cn) - v(xdut.x))
  let mloop = mag(tloop)
  let ploop = cph(tloop)*180/pi
  let turns = floor(ploop[0]/360 + 0.5)
  let ploop = ploop - 360*turns
  let pm = 0
  let fcross = 0
  let dc_gain = mloop[0]
  let forced = 1
  if $level = -1m
    let forced = 0
  end
  if mloop[0] > 1 & forced > 0
    meas ac fcross when mloop=1 fall=1
    meas ac pcross find ploop at=$&fcross
    let pm = 180 + pcross
  end
  if pm > 180
    let pm = pm - 360
  end
  echo "level $level: dc loop gain $&dc_gain, vref error $vref_error_keep V, crossover $&fcross Hz, phase margin $&pm"
  if pm < worst & forced > 0
    let worst = pm
  end
  set worst_keep = $&worst

  * VREF LOOP
  alter vforce acmag = 0
  alter vcm_drive acmag = 1
  ac dec 20 1 1meg
  let hvref = v(vref)/v(vcm)
  let tvref = hvref/(1 - hvref)
  let mvref = mag(tvref)
  let pvref = cph(tvref)*180/pi
  let turns = floor(pvref[0]/360 + 0.5)
  let pvref = pvref - 360*turns
  let pm_vref = 0
  let fvref = 0
  let dc_vref = mvref[0]
  if mvref[0] > 1
    meas ac fvref when mvref=1 fall=1
    meas ac pvref_cross find pvref at=$&fvref
    let pm_vref = 180 + pvref_cross
  end
  if pm_vref > 180
    let pm_vref = pm_vref - 360
  end
  echo "level $level: vref dc loop gain $&dc_vref, crossover $&fvref Hz, phase margin $&pm_vref"
  if $level = -1m
    let pm_precharge = pm_vref
  else
    if pm_vref < worst_vref
      let worst_vref = pm_vref
    end
  end
  set worst_vref_keep = $&worst_vref
  set precharge_keep = $&pm_precharge

  destroy all
  let worst = $worst_keep
  let worst_vref = $worst_vref_keep
  let pm_precharge = $precharge_keep
end
echo "rectifier_pm_deg = $&worst"
echo "rectifier_vref_pm_deg = $&worst_vref"
echo "rectifier_vref_pm_precharge_deg = $&pm_precharge"
.endc
.end
