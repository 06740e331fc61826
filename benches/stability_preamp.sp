* preamp loop gain in run and in precharge

* The loop of preamp_core is opened between the amplifier output (drive) and the output node by a series
* voltage injection and a shunt current injection (Middlebrook). Neither carries DC, so each mode is
* measured at its own operating point.

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ibias ibias 0 10n

* VCM THROUGH ITS SOURCE IMPEDANCE
vcm_host vcm_host 0 0.6
rcm vcm_host vcm 60meg

* HOST PINS
vpd pd_host 0 0
vpdb pdb_host 0 {vdd}
vrst rst_host 0 {vdd}
vrstb rstb_host 0 0
rpd pd_host pd 10k
rpdb pdb_host pdb 10k
rrst rst_host rst 10k
rrstb rstb_host rstb 10k

* PIEZO AND FILTER INPUT LOAD
cpiezo inp 0 550p
cload out 0 0.5p

* LOOP BREAK
vinject drive out dc 0 ac 0
iinject 0 drive dc 0 ac 0
xamp vdd 0 inp out drive vcm ibias pd pdb rst rstb preamp_core

* preamp_core is defined in the preamp cell file, which signoff loads for a deck that places preamp.
* This copy is left unpowered and takes no part in the measurement.
xcell 0 0 0 0 0 0 0 0 0 0 preamp

.control
set num_threads=1
save drive out vinject#branch

* PRECHARGE
* Precharge goes first, because its operating point converges at every corner and then seeds run mode.
alter vinject ac = 1
ac dec 20 0.1 1meg
let tv = -v(drive)/v(out)
alter vinject ac = 0
alter iinject ac = 1
ac dec 20 0.1 1meg
let ti = (1 - i(vinject))/i(vinject)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let phase = 180/pi*cph(loop)
meas ac cross_rst when loop_db=0 fall=last
meas ac lag_rst find phase at=cross_rst
let pm_rst = 0
if cross_rst > 0
  let pm_rst = 180 + lag_rst
  echo "preamp_pm_rst_deg = $&pm_rst"
  echo "preamp_crossover_rst_hz = $&cross_rst"
end
set pm_rst = "$&pm_rst"

* RUN
alter vrst dc = 0
alter vrstb dc = @vsup[dc]
alter iinject ac = 0
alter vinject ac = 1
ac dec 20 0.1 1meg
let tv = -v(drive)/v(out)
alter vinject ac = 0
alter iinject ac = 1
ac dec 20 0.1 1meg
let ti = (1 - i(vinject))/i(vinject)
let loop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let loop_db = db(loop)
let phase = 180/pi*cph(loop)
meas ac cross_run when loop_db=0 fall=last
meas ac lag_run find phase at=cross_run
meas ac loop_8hz_db find loop_db at=8
if cross_run > 0
  let pm_run = 180 + lag_run
  echo "preamp_pm_run_deg = $&pm_run"
  echo "preamp_crossover_run_hz = $&cross_run"
  echo "preamp_loop_8hz_db = $&loop_8hz_db"
  let pm_worse = $pm_rst
  if pm_worse > 0
    if pm_run < pm_worse
      let pm_worse = pm_run
    end
    echo "preamp_pm_deg = $&pm_worse"
  end
end
.endc
.end
