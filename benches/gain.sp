* gain at 8 Hz from piezo voltage to the preamp and filter outputs, from a transient of the whole channel
.include benches/host.spice
.param amp = 0.1m
.param tone = 8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(piezo) v(xdut.pre_out) v(xdut.bp)
tran 0.5m 2.021 0 0.5m uic
let piezo = v(piezo)
let pre_out = v(xdut.pre_out)
let bp = v(xdut.bp)
wrdata gain.dat piezo pre_out bp
.endc
.end
