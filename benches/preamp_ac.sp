* preamp gain at 8 Hz, supply current and output DC after release

* SUPPLY AND REFERENCE
* The preamp has a supply of its own, so its current is read without bias_ref's.
vsup vdd 0 dc {vdd} pwl(0 0 0.5m {vdd})
vpre vdd_pre 0 dc {vdd} pwl(0 0 0.5m {vdd})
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

* PIEZO
vpiezo piezo 0 dc 0 ac 1
cpiezo piezo inp 550p

* FILTER INPUT LOAD
cload out 0 0.5p

* preamp_core with drive tied to out is the preamp cell, with its inner nets one level down for the probe
* on plus. The cell file is loaded for a deck that places preamp, so an unpowered copy stands beside it.
xdut vdd_pre 0 inp out out vcm ib_pre pd pdb rst rstb preamp_core
xcell 0 0 0 0 0 0 0 0 0 0 preamp

.control
set num_threads=1
save out

* RUN-MODE GAIN
save all
op
print v(out) v(vcm) v(xdut.sum) v(xdut.plus) v(xdut.gate_pr) v(xdut.gate_r) v(xdut.stage1) v(xdut.tail) v(xdut.load_plus) v(xdut.f1) v(xdut.f2) v(xdut.f3) v(inp) v(ib_pre)
save out
ac lin 3 7.9 8.1
meas ac gain_8hz find vdb(out) at=8
if gain_8hz > 0
  echo "preamp_gain_8hz_db = $&gain_8hz"
end

* POWER-UP, PRECHARGE, RELEASE AND SETTLING
* The transient starts from power-up rather than from an operating point with rst high, where
* bias_ref's vcm resistors gave a false solution at -2.7 V. A step limit of 100 us let the late
* release of the reset switch through as a 0.28 V kick at out, which 10 us removes.
save out vcm vpre#branch xdut.plus xdut.sum xdut.gate_pr xdut.gate_r xdut.rst_late xdut.hold rst
tran 20u 200m 0 10u uic
let idd = -vpre#branch
meas tran idd_mean avg idd from=100m to=200m
meas tran out_end avg v(out) from=190m to=200m
meas tran vcm_end avg v(vcm) from=190m to=200m
meas tran plus_before avg v(xdut.plus) from=18m to=19.9m
meas tran plus_after avg v(xdut.plus) from=30m to=40m
wrdata ac_tran.dat v(out) v(xdut.sum) v(xdut.plus) v(xdut.gate_pr) v(xdut.gate_r) v(xdut.rst_late) v(xdut.hold) v(rst)

if idd_mean > 0
  let preamp_idd_na = idd_mean*1e9
  echo "preamp_idd_na = $&preamp_idd_na"
end
if out_end > 0
  let preamp_dc_mv = (out_end - vcm_end)*1e3
  echo "preamp_dc_mv = $&preamp_dc_mv"
end
if plus_after > 0
  let preamp_plus_step_uv = (plus_after - plus_before)*1e6
  echo "preamp_plus_step_uv = $&preamp_plus_step_uv"
end
.endc
.end
