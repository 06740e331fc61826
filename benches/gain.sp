* gain from piezo voltage to filter output at 8 Hz, from a transient of the whole channel
.include benches/host.spice
.param amp = 0.1m
.param tone = 8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.bp)
tran 0.5m 2.021 0 0.5m uic
let bp = v(xdut.bp)
wrdata gain.dat bp
.endc
.end
