* band corners at the filter output, in run mode
.include benches/frontend.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bp)
ac dec 40 0.02 500
let magnitude = abs(v(bp))
wrdata band.dat magnitude
.endc
.end
