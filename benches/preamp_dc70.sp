* preamp output DC after release and a long settle, for the hot corner

* SUPPLY AND BIAS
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

* PIEZO AT REST AND FILTER INPUT LOAD
cpiezo inp 0 550p
cload out 0 0.5p

xdut vdd 0 inp out vcm ib_pre pd pdb rst rstb preamp

.control
set num_threads=1
save out vcm

* Leakage through the feedback pseudo-resistor settles with its own time constant (1 to 3 s), so the
* run goes on for about ten of them.
tran 1m 20 0 20m
meas tran out_end avg v(out) from=19.5 to=20
meas tran out_early avg v(out) from=100m to=300m
meas tran vcm_end avg v(vcm) from=19.5 to=20
if out_end > 0
  let preamp_dc_mv = (out_end - vcm_end)*1e3
  let preamp_dc_early_mv = (out_early - vcm_end)*1e3
  echo "preamp_dc_mv = $&preamp_dc_mv"
  echo "preamp_dc_early_mv = $&preamp_dc_early_mv"
end
.endc
.end
