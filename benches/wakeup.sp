* wake-up with no input: filter output 50 ms after release and the averaged output's drift over 25 s
.include benches/host.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.bp) v(out) v(rst) v(xdut.xrect.cn) v(vref)
tran 1m 25.08 0 10m uic
let bp = v(xdut.bp)
let out = v(out)
let cn = v(xdut.xrect.cn)
wrdata zero.dat bp out rst cn vref
.endc
.end
