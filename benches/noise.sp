* input-referred noise of the front end with its bias, 0.5 to 15 Hz at the filter output
.include benches/frontend.spice

.control
set num_threads=1
noise v(bp) vpiezo dec 20 0.5 15
setplot noise2
let vn_uvrms = inoise_total*1e6
let out_uvrms = onoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"
echo "out_uvrms = $&out_uvrms"
.endc
.end
