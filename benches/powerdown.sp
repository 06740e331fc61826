* supply current with pd held high
.include benches/host.spice
.param wake = 2
* Powered down, every node floats near a rail, and at the channel decks' reltol of 1e-4 ngspice
* crawls at microsecond steps; nothing switches here, so the default reltol serves.
.option reltol=1e-3

.control
set num_threads=1
save i(vsup)
tran 1m 1 0 1m uic
meas tran ipd avg i(vsup) from=0.9 to=1
if ipd = 0
  echo "powerdown: the measure failed"
  quit 1
end
let ipd_na = -ipd*1e9
echo "ipd_na = $&ipd_na"
.endc
.end
