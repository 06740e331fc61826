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

* Levels read from the settled transient of the gain bench, close enough for every corner. Without
* them the solver can fall back to a transient operating point at slow_cold and find a dead amplifier.
.nodeset v(vcm)=0.6 v(out)=0.6 v(xdut.sum)=0.6 v(xdut.plus)=0.6 v(xdut.f1)=0.6 v(xdut.f2)=0.6
+ v(xdut.f3)=0.6 v(xdut.l1)=0.6 v(xdut.l2)=0.6 v(xdut.l3)=0.6 v(xdut.tail)=1.42 v(xdut.stage1)=0.77
+ v(xdut.mirror)=0.45 v(xdut.miller)=0.77 v(xdut.load_minus)=0.08 v(xdut.load_plus)=0.08
+ v(xdut.gate_pr)=0.3 v(xdut.gate_r)=0.3 v(inp)=0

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
