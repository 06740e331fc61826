* gain from piezo voltage to filter output at 8 Hz, in run mode
.include benches/host.spice
.param asleep = 0

.control
set num_threads=1
save v(xdut.bp)
ac lin 1 8 8
let gain = abs(v(xdut.bp))
if gain <= 0
  echo "gain: no response"
  quit 1
end
let gain_8hz_db = 20*log10(gain)
echo "gain_8hz_db = $&gain_8hz_db"
.endc
.end
