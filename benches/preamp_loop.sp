* preamp loop gain in precharge and run, the preamp section of the stability bench on its own

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
xbias vdd 0 pd pdb vcm ib_pre ib_f1 ib_f2 ib_f3 ib_f4 ib_rect ib_avg bias_ref

* PREAMP
vpre_rst pre_rst_host 0 {vdd}
vpre_rstb pre_rstb_host 0 0
rpre_rst pre_rst_host pre_rst 10k
rpre_rstb pre_rstb_host pre_rstb 10k
cpiezo inp 0 550p
cpre_load pre_out 0 0.5p
vinject drive pre_out dc 0 ac 0
iinject 0 drive dc 0 ac 0
xpre vdd 0 inp pre_out drive vcm ib_pre pd pdb pre_rst pre_rstb preamp_core
xpre_cell 0 0 0 0 0 0 0 0 0 0 preamp

.control
set num_threads=1

* PRECHARGE
op
print v(vcm) v(pre_out) v(xpre.sum) v(xpre.plus) v(xpre.tail) v(xpre.stage1) v(xpre.load_plus) v(xpre.load_minus) v(xpre.gate_pr) v(xpre.gate_r)
save drive pre_out vinject#branch
alter vinject ac = 1
ac dec 20 0.1 1meg
set pre_plot_v = $curplot
let tv = -v(drive)/v(pre_out)
alter vinject ac = 0
alter iinject ac = 1
ac dec 20 0.1 1meg
let ti = (1 - i(vinject))/i(vinject)
let loop = ({$pre_plot_v}.tv*ti - 1)/({$pre_plot_v}.tv + ti + 2)
let loop_db = db(loop)
let phase = 180/pi*cph(loop)
meas ac cross_rst when loop_db=0 fall=last
meas ac lag_rst find phase at=cross_rst
let pm_rst = 180 + lag_rst
echo "preamp_pm_rst_deg = $&pm_rst"
echo "preamp_crossover_rst_hz = $&cross_rst"
set pm_rst = "$&pm_rst"

* RUN
alter vpre_rst dc = 0
alter vpre_rstb dc = @vsup[dc]
save all
op
print v(vcm) v(pre_out) v(xpre.sum) v(xpre.plus) v(xpre.tail) v(xpre.stage1) v(xpre.load_plus) v(xpre.load_minus) v(xpre.gate_pr) v(xpre.gate_r)
save drive pre_out vinject#branch
alter iinject ac = 0
alter vinject ac = 1
ac dec 20 0.1 1meg
set pre_plot_v = $curplot
let tv = -v(drive)/v(pre_out)
alter vinject ac = 0
alter iinject ac = 1
ac dec 20 0.1 1meg
let ti = (1 - i(vinject))/i(vinject)
let loop = ({$pre_plot_v}.tv*ti - 1)/({$pre_plot_v}.tv + ti + 2)
let loop_db = db(loop)
let phase = 180/pi*cph(loop)
meas ac cross_run when loop_db=0 fall=last
meas ac lag_run find phase at=cross_run
let pm_run = 180 + lag_run
let pm_worse = $pm_rst
if pm_run < pm_worse
  let pm_worse = pm_run
end
echo "preamp_pm_run_deg = $&pm_run"
echo "preamp_crossover_run_hz = $&cross_run"
echo "preamp_pm_deg = $&pm_worse"
.endc
.end
