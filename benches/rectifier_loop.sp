* rectifier and vref buffer loop gains over the signal current, on the rectifier and its bias alone
vsup vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
xbias vdd 0 pd pdb vcm ib_pre ib_f1 ib_f2 ib_f3 ib_f4 ib_rect ib_avg bias_ref
evcm vcm_copy 0 vcm 0 1

* RECTIFIER
* The coupling node is held by a bench source so that its DC level sets the current through rin
* (105 mV gives 21 nA). x is the inverting input, so T = H/(1 - H) with H = x/cn. The force is
* taken from the copy of vcm, never from vref: referred to vref it closes a positive loop through
* rin and the vref buffer, and op then finds vref near vss, a state the transient never reaches.
vcm_drive vcm_copy rect_vcm_ac dc 0 ac 0
rrect_vcm rect_vcm_ac rect_vcm 60meg
crect_in rect_in 0 2p
vrect_in rect_in vcm_copy 0
erect_rst rect_rst 0 vdd 0 0
erect_rstb rect_rstb 0 vdd 0 1
xrect vdd 0 rect_in rect_out vref rect_vcm ib_rect pd pdb rect_rst rect_rstb rectifier
crect_load rect_out 0 10p
vforce force vcm_copy dc 0 ac 1
rforce force xrect.cn 1
* The resistors' nodes start near vcm. Left free, gmin stepping can carry a res_xhigh_po body to
* hundreds of volts or leave the vref buffer on a state 30 mV low with the loop dead.
.param rect_level = 0
.param rect_sourcing = 0
.nodeset v(vref)=0.6 v(xrect.x)={0.6 + rect_level} v(xrect.mid)={0.6 + rect_level/2} v(rect_out)={0.61 + abs(rect_level)}
+ v(xrect.omid)={0.605 + abs(rect_level)/2} v(xrect.amp)=0.675 v(xrect.dio)=0.67 v(xrect.tail)=1.39
+ v(xrect.bgate)=0.57 v(xrect.bdiode)=0.57 v(xrect.btail)=1.44 v(xrect.bcomp_rst)=0.57
+ v(xrect.prg)={0.885 + rect_level/2} v(xrect.nref)=1.26 v(xrect.ncasc)=0.6 v(xrect.skg)=0.63
+ v(xrect.dio_s)=0.083 v(xrect.amp_s)=0.083 v(xrect.steer_s)=0.086 v(xrect.steer_c)=0.475
+ v(xrect.ncg)=1.29 v(xrect.ncg_low)=0.55 v(xrect.steer)={1.1 - 0.52*rect_sourcing}
+ v(xrect.pdio)={vdd - 0.1 - 0.6*rect_sourcing} v(xrect.ncopy)={vdd - 0.75 + 0.49*rect_sourcing}
+ v(xrect.ndio)={0.38 - 0.38*rect_sourcing}
* vcm is the non-inverting input of the vref buffer, so its loop is T = H/(1 - H) with H = vref/vcm.
* During rst the filter and averager hang C2 and Cavg on vref through their switches. The last
* pass asserts rst, adds them as one bench capacitor and lets the coupling node follow vref.
cprecharge vref 0 1f

.control
set num_threads=1
option gmin=1e-17
* RECTIFIER OVER ITS CURRENT, THEN VREF IN PRECHARGE
* The loop below destroys its plots, so its running results live in the const plot.
setplot const
let worst = 360
let worst_vref = 360
let pm_precharge = 0
foreach level -105m -40m -10m -2m 2m 10m 40m 105m -1m
  let rect_force = $level
  let rect_half = rect_force > 0
  alterparam rect_level = $&rect_force
  alterparam rect_sourcing = $&rect_half
  reset
  option gmin=1e-17
  if $level = -1m
    alter cprecharge capacitance = 215p
    alter rforce resistance = 1e15
    alter erect_rst gain = 1
    alter erect_rstb gain = 0
  end
  alter vforce dc = $level
  alter vforce acmag = 1
  alter vcm_drive acmag = 0
  op
  let vref_error = v(vref) - v(rect_vcm)
  set vref_error_keep = $&vref_error

  ac dec 20 1 1meg
  let tloop = v(xrect.x)/(v(xrect.cn) - v(xrect.x))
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
  * a level whose loop gain never reaches 1 does not regulate and keeps pm = 0
  if mloop[0] > 1 & forced > 0
    meas ac fcross when mloop=1 fall=1
    if fcross > 0
      meas ac pcross find ploop at=$&fcross
      let pm = 180 + pcross
    end
  end
  if pm > 180
    let pm = pm - 360
  end
  echo "level $level: dc loop gain $&dc_gain, vref error $vref_error_keep V, crossover $&fcross Hz, phase margin $&pm"
  if pm < worst & forced > 0
    let worst = pm
  end
  set worst_keep = $&worst

  alter vforce acmag = 0
  alter vcm_drive acmag = 1
  ac dec 20 1 1meg
  let hvref = v(vref)/v(rect_vcm)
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
    if fvref > 0
      meas ac pvref_cross find pvref at=$&fvref
      let pm_vref = 180 + pvref_cross
    end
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
