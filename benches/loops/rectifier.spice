* RECTIFIER LOOPS
* The coupling node is held by a bench source so that its DC level sets the current through rin
* (105 mV gives 21 nA). x is the inverting input, so T = H/(1 - H) with H = x/cn. The force is
* taken from the copy of vcm, never from vref: referred to vref it closes a positive loop through
* rin and the vref buffer. vcm is the non-inverting input of the vref buffer, so its loop is
* T = H/(1 - H) with H = vref/vcm. In precharge the filter and averager hang C2 and Cavg on vref
* through their switches; that case asserts rst, adds them as one bench capacitor and lets the
* coupling node follow vref.
vsup vdd 0 dc {vdd} pwl(0 0 0.5m {vdd})
vpd pd 0 0
vpdb pdb 0 dc {vdd} pwl(0 0 0.5m {vdd})
xbias vdd 0 pd pdb vcm ib_pre ib_f1 ib_f2 ib_f3 ib_f4 ib_rect ib_avg bias_ref
evcm vcm_copy 0 vcm 0 1
vcm_drive vcm_copy rect_vcm_ac dc 0 ac 0
rrect_vcm rect_vcm_ac rect_vcm 60meg
crect_in rect_in 0 2p
vrect_in rect_in vcm_copy 0
erect_rst rect_rst 0 vdd 0 {precharge}
erect_rstb rect_rstb 0 vdd 0 {1 - precharge}
xrect vdd 0 rect_in rect_out vref rect_vcm ib_rect pd pdb rect_rst rect_rstb rectifier
crect_load rect_out 0 10p
vforce force vcm_copy dc {rect_level} ac 0
rforce force xrect.cn {1 + 1e15*precharge}
cprecharge vref 0 {1f + 215p*precharge}
