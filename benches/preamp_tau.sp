* preamp feedback time constant, right after release and at the settled operating point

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
xbias vdd 0 pd pdb vcm ib_pre vdd vdd vdd vdd vdd vdd bias_ref

* PIEZO
* A 50 uV step 40 ms after release gives about 6 mV at the output, 1.5 mV across each unit.
.param step_size=50u
vpiezo piezo 0 dc 0 ac 1 pwl(0 0 61m 0 61.1m {step_size})
cpiezo piezo inp 550p

* PREAMP WITH THE FILTER INPUT AS LOAD
xpre vdd 0 inp out out vcm ib_pre pd pdb rst rstb preamp_core
xpre_cell 0 0 0 0 0 0 0 0 0 0 preamp
cload out 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* RELEASE WITH THE STEP
save out xpre.sum xpre.plus xpre.gate_pr xpre.gate_r xpre.stage1 xpre.rst_late
tran 0.2m 1.061 0 0.5m uic
meas tran step_early find v(out) at=81m
meas tran step_late find v(out) at=361m
meas tran gate_release find v(xpre.gate_pr) at=61m
meas tran replica_release find v(xpre.gate_r) at=61m
meas tran late_edge when v(xpre.rst_late)=1 fall=1
set keep_early = "$&step_early"
set keep_late = "$&step_late"
set keep_gate = "$&gate_release"
set keep_replica = "$&replica_release"
set keep_edge = "$&late_edge"
wrdata step.dat v(out) v(xpre.sum) v(xpre.plus) v(xpre.gate_pr) v(xpre.gate_r) v(xpre.stage1) v(xpre.rst_late)

* RELEASE WITHOUT THE STEP
alterparam step_size = 0
reset
save out xpre.sum xpre.plus xpre.gate_pr xpre.gate_r xpre.stage1 xpre.mirror vcm
tran 0.2m 1.061 0 0.5m uic
meas tran rest_early find v(out) at=81m
meas tran rest_late find v(out) at=361m
wrdata rest.dat v(out) v(xpre.sum) v(xpre.plus) v(xpre.gate_pr) v(xpre.gate_r) v(xpre.stage1)
let early = $keep_early - rest_early
let late = $keep_late - rest_late
if early*late > 0
  let tau_release = 0.28/ln(early/late)
  let gate_offset_mv = ($keep_gate - $keep_replica)*1e3
  let late_ms = ($keep_edge - 21m)*1e3
  echo "preamp_tau_release_s = $&tau_release"
  echo "preamp_gate_offset_release_mv = $&gate_offset_mv"
  echo "preamp_reset_delay_ms = $&late_ms"
end

* SETTLED OPERATING POINT
reset
* At reltol 1e-4 the operating point falls back to a transient op, which finds a state with the
* bias off. The small-signal pass needs none of that accuracy.
option reltol=1e-3
save out inp xpre.sum
ac dec 40 0.01 30
let gain = abs(v(out))
meas ac gain_mid find gain at=8
let corner = gain_mid/sqrt(2)
meas ac f_low when gain=corner rise=1
if f_low > 0
  let tau_settled = 1/(2*pi*f_low)
  echo "preamp_tau_settled_s = $&tau_settled"
end
* The input node has its own high-pass (its leakage against the piezo and Cin), which the output
* corner includes. Its loss at 0.1 Hz is printed beside the corner.
let input_gain = abs(v(inp))
meas ac input_mid find input_gain at=8
meas ac input_low find input_gain at=0.1
let input_loss_db = db(input_low/input_mid)
echo "preamp_input_loss_0p1hz_db = $&input_loss_db"
.endc
.end
