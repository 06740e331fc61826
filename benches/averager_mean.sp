* averager block: settled mean of a full-wave rectified input, step time constants, ripple and supply current

* HOST
* Power-up as in the channel: the supply ramps in 0.5 ms with pd high, pd falls at 1 ms and rst
* 20 ms later. fast stays high to 0.2 s for the zero-input level, falls for the two steps, and
* rises again at the start of each tone case.
.param wake = 1m
.param release = {wake + 20m}
vsup vdd 0 dc {vdd} pwl(0 0 0.5m {vdd})
vsupply vdd block_vdd 0
vpd pd_host 0 pwl(0 0 0.5m {vdd} {wake} {vdd} {wake + 1u} 0)
vrst rst_host 0 pwl(0 0 0.5m {vdd} {release} {vdd} {release + 1u} 0)
vfast fast_host 0 pwl(0 0 0.5m {vdd} 0.2 {vdd} 0.200001 0
+ {start1} 0 {start1 + 1u} {vdd} {rel1} {vdd} {rel1 + 1u} 0
+ {start2} 0 {start2 + 1u} {vdd} {rel2} {vdd} {rel2 + 1u} 0
+ {start3} 0 {start3 + 1u} {vdd} {rel3} {vdd} {rel3 + 1u} 0
+ {start4} 0 {start4 + 1u} {vdd} {rel4} {vdd} {rel4 + 1u} 0)
rpd pd_host pd 10k
rrst rst_host rst 10k
rfast fast_host fast 10k
xpins vdd 0 pd rst fast pd_i pdb_i rst_i rstb_i fast_i fastb_i pins
xbias vdd 0 pd_i pdb_i vcm ib_pre ib_f1 ib_f2 ib_f3 ib_f4 ib_rect ib_avg bias_ref

* RECTIFIER AT REST
* Its input sits at vcm on a 2 pF node, so vref, Rout and the pedestal on in are the real ones.
ercin rect_in 0 vcm 0 1
crin rect_in 0 2p
xrect vdd 0 rect_in in vref vcm ib_rect pd_i pdb_i rst_i rstb_i rectifier
cw_in in 0 20f

* SIGNAL CURRENT
* The rectifier's output mirrors are current sources, so the signal enters in as a current. It is
* the current of a voltage across a copy of rin (the kit's resistor with the corner's sheet and
* temperature coefficient), so the peak at in is close to the set amplitude at every corner. Each
* case starts and ends on a zero of the full-wave waveform.
.param step_up = 0.3
.param step_down = 3.3
.param start1 = 6.3
.param rel1 = {start1 + 0.245}
.param start2 = {rel1 + 1.2}
.param rel2 = {start2 + 0.245}
.param start3 = {rel2 + 1.2}
.param rel3 = {start3 + 0.23}
.param start4 = {rel3 + 1.2}
.param rel4 = {start4 + 0.23}
.param stop = {rel4 + 1.2}
.param dc_step = 57m
.csparam rel1 = {rel1}
.csparam rel2 = {rel2}
.csparam rel3 = {rel3}
.csparam rel4 = {rel4}
.csparam stop = {stop}
bsignal signal 0 v = dc_step*(u(time - step_up) - u(time - step_down))
+ + 89m*abs(sin(2*pi*10*(time - start1)))*(u(time - start1) - u(time - start2))
+ + 113m*abs(sin(2*pi*10*(time - start2)))*(u(time - start2) - u(time - start3))
+ + 89m*abs(sin(2*pi*15*(time - start3)))*(u(time - start3) - u(time - start4))
+ + 113m*abs(sin(2*pi*15*(time - start4)))*(u(time - start4) - u(time - stop))
* The troughs of in are kinks; these pulses put a time point on each of them, so the trough is read exactly.
vtrough1 trough1 0 pulse(0 1 {start1} 1u 1u 1u 50m)
vtrough2 trough2 0 pulse(0 1 {start2} 1u 1u 1u 50m)
vtrough3 trough3 0 pulse(0 1 {start3} 1u 1u 1u {1/30})
vtrough4 trough4 0 pulse(0 1 {start4} 1u 1u 1u {1/30})
rtrough1 trough1 0 1meg
rtrough2 trough2 0 1meg
rtrough3 trough3 0 1meg
rtrough4 trough4 0 1meg
.include benches/xhigh_tc.spice
xrin_copy signal sense 0 sky130_fd_pr__res_xhigh_po w=0.35 l={(678 - 0.0592)*xhigh_tcf + 0.0592}
vsense sense 0 0
fsignal 0 in vsense 1

* Gear and a tenfold reltol, as in the channel decks: at the default reltol Newton accepted a state with
* dump at 3.2 V on a 2.0 V supply at slow_cold.
.option method=gear reltol=1e-4

xdut block_vdd 0 in out vref ib_avg pd_i pdb_i rst_i rstb_i fast_i fastb_i averager
cadc out 0 10p

.control
set num_threads=1
save v(in) v(out) v(xdut.cavg) i(vsupply)
tran 0.5m $&stop 0 1m uic
let gap = v(in) - v(xdut.cavg)
let cavg = v(xdut.cavg)

* ZERO INPUT AND SUPPLY
meas tran in_zero avg v(in) from=0.15 to=0.2
meas tran cavg_zero avg cavg from=0.15 to=0.2
meas tran idd avg i(vsupply) from=0.15 to=0.2
let offset_zero = cavg_zero - in_zero
let idd_na = 1e9*idd
let offset_zero_mv = 1000*offset_zero
echo "averager_offset_zero_mv = $&offset_zero_mv"
echo "averager_idd_na = $&idd_na"

* STEP TIME CONSTANTS
* Three equally spaced samples of each exponential give its time constant.
meas tran u1 find cavg at=0.8
meas tran u2 find cavg at=1.8
meas tran u3 find cavg at=2.8
meas tran d1 find cavg at=3.8
meas tran d2 find cavg at=4.8
meas tran d3 find cavg at=5.8
let tau_up = 1/ln((u2 - u1)/(u3 - u2))
let tau_down = 1/ln((d2 - d1)/(d3 - d2))
let tau = (tau_up + tau_down)/2
echo "averager_tau_up_s = $&tau_up"
echo "averager_tau_down_s = $&tau_down"

* TONE CASES
* After fast mode, cavg relaxes on its time constant toward its settled level. Over an interval
* of whole ripple periods, tau times the rise of cavg equals the integral of (in - cavg) plus
* the settled offset times the interval, which gives that offset without waiting for it.
let worst = 0
set names = ( a89_f10 a113_f10 a89_f15 a113_f15 )
let release_times = vector(4)
let release_times[0] = rel1
let release_times[1] = rel2
let release_times[2] = rel3
let release_times[3] = rel4
let index = 0
foreach name $names
  let r = release_times[index]
  let a1 = r + 0.2
  let a2 = r + 0.4
  let b1 = r + 1.0
  let b2 = r + 1.2
  let i1 = r + 0.3
  let i2 = r + 1.1
  meas tran early avg cavg from=$&a1 to=$&a2
  meas tran late avg cavg from=$&b1 to=$&b2
  meas tran gap_integral integ gap from=$&i1 to=$&i2
  meas tran in_mean avg v(in) from=$&b1 to=$&b2
  meas tran in_low min v(in) from=$&b1 to=$&b2
  meas tran in_high max v(in) from=$&b1 to=$&b2
  meas tran out_low min v(out) from=$&b1 to=$&b2
  meas tran out_high max v(out) from=$&b1 to=$&b2
  let offset = (tau*(late - early) - gap_integral)/(i2 - i1)
  let amplitude = in_high - in_low
  let error_pct = 100*((in_mean - in_low + offset - offset_zero)/(2/pi*amplitude) - 1)
  let amplitude_mv = 1000*amplitude
  let ripple_mv = 1000*(out_high - out_low)
  let shape_pct = 100*((in_mean - in_low)/(2/pi*amplitude) - 1)
  let settle_mv = 1000*(in_mean + offset - late)
  echo "averager_amplitude_mv_$name = $&amplitude_mv"
  echo "averager_error_pct_$name = $&error_pct"
  echo "averager_left_to_settle_mv_$name = $&settle_mv"
  echo "averager_input_shape_pct_$name = $&shape_pct"
  if index = 0
    echo "averager_ripple_mv = $&ripple_mv"
  end
  if abs(error_pct) > abs(worst)
    let worst = error_pct
  end
  let index = index + 1
end
echo "averager_error_pct = $&worst"
.endc
.end
