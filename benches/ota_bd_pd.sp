* ota_bd supply current in power-down

vsup vdd 0 {vdd}
vgnd vss 0 0
vpd pd_host 0 {vdd}
vpdb pdb_host 0 0
rpd pd_host pd 10k
rpdb pdb_host pdb 10k
vin in 0 0.6
vout out 0 0.6
x1 vdd vss in in out ibias pd pdb ota_bd

.control
set num_threads=1
save vsup#branch

* The bias sink is stopped, so ibias and the internal nodes settle only through leakage.
tran 1m 100m
let ipd_na = -1e9*vsup#branch
let ipd = 1e30
meas tran ipd avg ipd_na from=80m to=100m
if ipd > 1e29
  echo "ota_bd_ipd_na = nan"
else
  echo "ota_bd_ipd_na = $&ipd"
end
.endc
.end
