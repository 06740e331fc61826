* supply current with pd held high
.include benches/host.spice
.param wake = 1

.control
set num_threads=1
save i(vsup)
tran 0.1m 50m 0 0.1m uic
meas tran ipd avg i(vsup) from=40m to=50m
if ipd = 0
  echo "powerdown: the measure failed"
  quit 1
end
let ipd_na = -ipd*1e9
echo "ipd_na = $&ipd_na"
.endc
.end
