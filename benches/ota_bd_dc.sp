* ota_bd transconductance, linear range and supply current

vsup vdd 0 {vdd}
vgnd vss 0 0
vpd pd 0 0
vpdb pdb 0 {vdd}
ibias ibias 0 10n
vinn inn 0 0.6
vinp inp inn 0
vout out 0 0.6
x1 vdd vss inp inn out ibias pd pdb ota_bd

.control
set num_threads=1
save vsup#branch vout#branch inp inn

* SUPPLY CURRENT
tran 20u 2m
let idd = -vsup#branch
let idd_na = 1e9*idd
let idd_avg = 1e30
meas tran idd_avg avg idd_na from=1m to=2m
if idd_avg > 1e29
  echo "ota_bd_idd_na = nan"
else
  echo "ota_bd_idd_na = $&idd_avg"
end

* TRANSCONDUCTANCE
dc vinp -0.2 0.2 0.002
let vd = v(inp) - v(inn)
let iout = vout#branch
let g = deriv(iout)/deriv(vd)
let i0 = 1e30
let g0 = 1e30
meas dc i0 find iout at=0
meas dc g0 find g at=0
if g0 > 1e29
  echo "ota_bd_gm_ps = nan"
else
  let gm_ps = 1e12*g0
  echo "ota_bd_gm_ps = $&gm_ps"
end

* LINEAR RANGE
* Chord error of the offset-corrected current against the small-signal g, first 1% crossing on each side.
let error = abs((iout - i0)/(g0*vd + 1e-30) - 1)
let range_low = 1e30
let range_high = 1e30
meas dc range_low when error=0.01 fall=last from=-0.2 to=-0.004
meas dc range_high when error=0.01 rise=1 from=0.004 to=0.2
if range_low > 1e29 or range_high > 1e29
  echo "ota_bd_range_mv = nan"
else
  let range_mv = 1e3*min(abs(range_low), abs(range_high))
  echo "ota_bd_range_mv = $&range_mv"
end
.endc
.end
