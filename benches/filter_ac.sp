* filter gain at 8 Hz, band edges and peak

vsup vdd 0 {vdd}
vgnd vss 0 0
vpd pd_host 0 0
vpdb pdb_host 0 {vdd}
vrst rst_host 0 0
vrstb rstb_host 0 {vdd}
rpd pd_host pd 10k
rpdb pdb_host pdb 10k
rrst rst_host rst 10k
rrstb rstb_host rstb 10k
.include benches/bias.spice
evref vref 0 vcm 0 1
vin source vcm_copy dc 0 ac 1
rin source in 10k
.include cells/filter.spice
xfilter vdd vss in out lp vref ib_f1 ib_f2 ib_f3 ib_f4 pd pdb rst rstb filter

* rectifier input, its coupling node held near vref
ccouple out coupling 10p
ccn coupling 0 0.2p
rcn coupling vref 1T

.control
set num_threads=1
save out

ac dec 40 0.05 500
let gain_db = vdb(out)
let peak_db = 1e30
let f_peak = 1e30
let gain_8 = 1e30
let f_low = 1e30
let f_high = 1e30
meas ac peak_db max gain_db
meas ac f_peak max_at gain_db
meas ac gain_8 find gain_db at=8
let edge_db = peak_db - 3
meas ac f_low when gain_db=edge_db rise=1
meas ac f_high when gain_db=edge_db fall=last
if peak_db > 1e29 or f_peak > 1e29 or gain_8 > 1e29 or f_low > 1e29 or f_high > 1e29
  echo "filter_gain_8hz_db = nan"
  echo "filter_f_low_hz = nan"
  echo "filter_f_high_hz = nan"
  echo "filter_f_peak_hz = nan"
else
  echo "filter_gain_8hz_db = $&gain_8"
  echo "filter_f_low_hz = $&f_low"
  echo "filter_f_high_hz = $&f_high"
  echo "filter_f_peak_hz = $&f_peak"
  echo "filter_peak_db = $&peak_db"
end
.endc
.end
