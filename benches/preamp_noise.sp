* preamp input-referred noise, 0.5 to 15 Hz

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
.include benches/bias.spice

* HOST PINS IN RUN MODE
vpd pd_host 0 0
vpdb pdb_host 0 {vdd}
vrst rst_host 0 0
vrstb rstb_host 0 {vdd}
rpd pd_host pd 10k
rpdb pdb_host pdb 10k
rrst rst_host rst 10k
rrstb rstb_host rstb 10k

* PIEZO AND FILTER INPUT LOAD
vpiezo piezo 0 dc 0 ac 1
cpiezo piezo inp 550p
cload out 0 0.5p

* preamp_core with drive on out is the preamp cell, one level down for the probes. signoff loads the
* cell file for a deck that places preamp, so an unpowered copy stands beside it.
xdut vdd 0 inp out out vcm ib_pre pd pdb rst rstb preamp_core
xcell 0 0 0 0 0 0 0 0 0 0 preamp

.control
set num_threads=1
op
print v(xbias.nr) v(xbias.rv1) v(xbias.pbias) v(xbias.nbias) v(out) v(vcm) v(xdut.sum) v(xdut.plus) v(xdut.gate_pr) v(xdut.gate_r) v(xdut.stage1) v(xdut.tail)
noise v(out) vpiezo lin 146 0.5 15
setplot noise2
let vn_uvrms = inoise_total*1e6
let out_uvrms = onoise_total*1e6
if vn_uvrms > 0
  echo "preamp_vn_uvrms = $&vn_uvrms"
  echo "preamp_out_noise_uvrms = $&out_uvrms"
end
.endc
.end
