* supply current with no input, 0.3 to 0.5 s after release
.include benches/host.spice

.control
set num_threads=1
save i(vsup)
tran 1m 0.521 0 1m uic
meas tran idd avg i(vsup) from=0.321 to=0.521
if idd = 0
  echo "supply: the measure failed"
  quit 1
end
let idd_na = -idd*1e9
echo "idd_na = $&idd_na"
.endc
.end
