* input-referred noise of the whole channel with its bias, 0.5 to 15 Hz at the filter output
.include benches/host.spice
.param asleep = 0

.control
set num_threads=1
noise v(xdut.bp) vpiezo dec 20 0.5 15
setplot noise2
let vn_uvrms = inoise_total*1e6
let out_uvrms = onoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"
echo "out_uvrms = $&out_uvrms"
.endc
.end
