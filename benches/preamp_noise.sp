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

xdut vdd 0 inp out vcm ib_pre pd pdb rst rstb preamp

.control
set num_threads=1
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
