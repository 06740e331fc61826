* coupling node at rest, from the operating point after release
vsup vdd 0 {vdd}
vsupply vdd block_vdd 0
.include benches/bias.spice

* The filter output is held at vcm behind 10 kOhm. Cc blocks its level, so the coupling node settles
* where the leakage on it meets the pseudo-resistor, which is what the operating point gives.
vin in_src vcm_copy 0
rin_src in_src in 10k
cin in 0 2p

vpd pd 0 0
vpdb pdb 0 {vdd}
vrst rst 0 0
vrstb rstb 0 {vdd}

xdut block_vdd 0 in out vref vcm ib_rect pd pdb rst rstb rectifier
cload out 0 10p

.nodeset v(vref)=0.6 v(xdut.x)=0.6 v(xdut.cn)=0.6 v(xdut.mid)=0.6 v(out)=0.61 v(xdut.omid)=0.605
+ v(xdut.amp)=0.675 v(xdut.dio)=0.67 v(xdut.tail)=1.39 v(xdut.bgate)=0.57 v(xdut.bdiode)=0.57
+ v(xdut.btail)=1.44 v(xdut.bcomp_rst)=0.57 v(xdut.prg)=0.885 v(xdut.nref)=1.26 v(xdut.ncasc)=0.6
+ v(xdut.skg)=0.63 v(xdut.dio_s)=0.083 v(xdut.amp_s)=0.083 v(xdut.steer_s)=0.086
+ v(xdut.steer_c)=0.475 v(xdut.ncg)=1.29 v(xdut.ncg_low)=0.55

.control
set num_threads=1
op
let cn_mv = 1000*(v(xdut.cn) - v(vref))
let x_mv = 1000*(v(xdut.x) - v(vref))
let out_mv = 1000*(v(out) - v(vref))
let vref_mv = 1000*(v(vref) - v(vcm))
let idd_na = 1e9*i(vsupply)
echo "rest_cn_offset_mv = $&cn_mv"
echo "rest_x_offset_mv = $&x_mv"
echo "rest_out_mv = $&out_mv"
echo "rest_vref_mv = $&vref_mv"
echo "rest_idd_na = $&idd_na"
.endc
.end
