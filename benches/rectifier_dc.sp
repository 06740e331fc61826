* rectifier static transfer, offset, dead zone and supply current
vsup vdd 0 {vdd}
vsupply vdd block_vdd 0
.include benches/bias.spice

* INPUT STEPS
* Steps of 0, +1, +3, +10, 0, -1, -3, -10 and +350 mV, 10 ms each after a 40 ms precharge, then a
* ramp to -700 mV over 10 ms. The coupling node is read directly, so the slow droop through the
* pseudo-resistor does not enter the figures.
vin in_src vcm_copy pwl(0 0 40m 0 40.01m 1m 50m 1m 50.01m 3m 60m 3m 60.01m 10m 70m 10m
+ 70.01m 0 80m 0 80.01m -1m 90m -1m 90.01m -3m 100m -3m 100.01m -10m 110m -10m
+ 110.01m 350m 120m 350m 130m -700m)
rin_src in_src in 10k
cin in 0 2p

vpd pd_src 0 0
rpd pd_src pd 10k
vpdb pdb_src 0 {vdd}
rpdb pdb_src pdb 10k
vrst rst_src 0 pwl(0 {vdd} 20m {vdd} 20.001m 0)
rrst rst_src rst 10k
vrstb rstb_src 0 pwl(0 0 20m 0 20.001m {vdd})
rrstb rstb_src rstb 10k

xdut block_vdd 0 in out vref vcm ib_rect pd pdb rst rstb rectifier
cload out 0 10p

* The res_xhigh_po bodies can run away to a false state of hundreds of volts while the operating
* point steps gmin, so the nodes they hang on start near vcm.
.nodeset v(vref)=0.6 v(xdut.x)=0.6 v(xdut.cn)=0.6 v(xdut.mid)=0.6 v(out)=0.61 v(xdut.omid)=0.605
+ v(xdut.amp)=0.675 v(xdut.dio)=0.67 v(xdut.tail)=1.39 v(xdut.bgate)=0.57 v(xdut.bdiode)=0.57
+ v(xdut.btail)=1.44 v(xdut.bcomp_rst)=0.57 v(xdut.prg)=0.885 v(xdut.nref)=1.26 v(xdut.ncasc)=0.6
+ v(xdut.skg)=0.63 v(xdut.dio_s)=0.083 v(xdut.amp_s)=0.083 v(xdut.steer_s)=0.086
+ v(xdut.steer_c)=0.475 v(xdut.ncg)=1.29 v(xdut.ncg_low)=0.55 v(xdut.ncopy)={vdd - 0.83}

.control
set num_threads=1
save v(out) v(vref) v(vcm) v(xdut.cn) v(xdut.x) i(vsupply) v(in)
tran 20u 130m 0 100u

let o = v(out) - v(vref)
let d = v(xdut.cn) - v(vref)
let r = v(xdut.x) - v(vref)
meas tran idd avg i(vsupply) from=30m to=40m
meas tran vref_err avg v(vref) from=35m to=40m
meas tran vcm_val avg v(vcm) from=35m to=40m
meas tran o0 avg o from=38m to=40m
meas tran d0 avg d from=38m to=40m
meas tran op1 avg o from=48m to=50m
meas tran dp1 avg d from=48m to=50m
meas tran rp1 avg r from=48m to=50m
meas tran op3 avg o from=58m to=60m
meas tran dp3 avg d from=58m to=60m
meas tran rp3 avg r from=58m to=60m
meas tran op10 avg o from=68m to=70m
meas tran dp10 avg d from=68m to=70m
meas tran rp10 avg r from=68m to=70m
meas tran on1 avg o from=88m to=90m
meas tran dn1 avg d from=88m to=90m
meas tran rn1 avg r from=88m to=90m
meas tran on3 avg o from=98m to=100m
meas tran dn3 avg d from=98m to=100m
meas tran rn3 avg r from=98m to=100m
meas tran on10 avg o from=108m to=110m
meas tran dmax avg d from=118m to=120m
meas tran rmax avg r from=118m to=120m
meas tran dmin avg d from=129.5m to=130m
meas tran rmin avg r from=129.5m to=130m
meas tran dn10 avg d from=108m to=110m
meas tran rn10 avg r from=108m to=110m

let gain_pos = (op10 - op3)/(dp10 - dp3)
let gain_neg = (on10 - on3)/(dn3 - dn10)

* ZERO-CURRENT INTERCEPTS
* The loop's output current is (x - vref)/rin, so each half's line of x against cn meets vref
* where that half stops conducting. out is not used for this, because after release the coupling
* node can sit a fraction of a millivolt off vref and then one half already conducts at rest.
let slope_pos = (rp10 - rp3)/(dp10 - dp3)
let slope_neg = (rn10 - rn3)/(dn10 - dn3)
let xpos = dp3 - rp3/slope_pos
let xneg = dn3 - rn3/slope_neg

* out at either intercept is the level with no output current, so the two must agree
let ped_pos = op3 - gain_pos*(dp3 - xpos)
let ped_neg = on3 - gain_neg*(xneg - dn3)
let ped = (ped_pos + ped_neg)/2

* out at rest less the level its own input explains, which a current through both halves would raise
let conduct = 0
if d0 > xpos
  let conduct = gain_pos*(d0 - xpos)
end
if d0 < xneg
  let conduct = gain_neg*(xneg - d0)
end
let standing_mv = 1000*(o0 - ped - conduct)
let pedestal_mv = 1000*ped
let offset_mv = 500*(xpos + xneg)
let deadzone_mv = 1000*(xpos - xneg)
let vref_mv = 1000*(vref_err - vcm_val)
let idd_na = 1e9*idd

* FULL SCALE
* Each half must carry 50 nA. The sourcing half is read after a step, the sinking half at the end
* of a ramp that takes the coupling node past the sink's limit, where x stops following. A step
* would open a gap of half a volt between the coupling node and x, whose p-well junctions then clamp
* the coupling node. rin is read from the heads and bodies of its two halves in the simulation copy.
let rin = @r.xdut.rxrin_a_head0[resistance] + @r.xdut.rxrin_a_body[resistance] + @r.xdut.rxrin_a_head1[resistance]
let rin = rin + @r.xdut.rxrin_b_head0[resistance] + @r.xdut.rxrin_b_body[resistance] + @r.xdut.rxrin_b_head1[resistance]
let source_na = 1e9*rmax/rin
let sink_na = -1e9*rmin/rin
let track_pos_mv = 1000*(rmax - dmax)
let track_neg_mv = 1000*(rmin - dmin)
print rin track_pos_mv track_neg_mv
print dp1 op1 dp3 op3 dp10 op10 dn1 on1 dn3 on3 dn10 on10
let ped_split_mv = 1000*(ped_pos - ped_neg)
print pedestal_mv d0 ped_split_mv standing_mv
echo "rectifier_gain_pos = $&gain_pos"
echo "rectifier_gain_neg = $&gain_neg"
echo "rectifier_offset_mv = $&offset_mv"
echo "rectifier_deadzone_mv = $&deadzone_mv"
echo "rectifier_vref_mv = $&vref_mv"
echo "rectifier_idd_na = $&idd_na"
echo "rectifier_source_na = $&source_na"
echo "rectifier_sink_na = $&sink_na"
echo "rectifier_rin_ohm = $&rin"
.endc
.end
