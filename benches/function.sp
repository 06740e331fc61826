* whole channel at 0.3 mVp, 10 Hz: averaged output 25 s after release against 2/pi of the filter amplitude
.include benches/host.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.bp) v(out) v(rst) v(xdut.xrect.cn) v(vref)
tran 1m 25.03 0 10m uic
let bp = v(xdut.bp)
let out = v(out)
let cn = v(xdut.xrect.cn)
wrdata zero.dat bp out rst cn vref
alterparam amp = 0.3m
reset
save v(xdut.bp) v(out) v(rst) v(xdut.xrect.cn) v(vref)
tran 1m 25.03 0 1m uic
let bp = v(xdut.bp)
let out = v(out)
let cn = v(xdut.xrect.cn)
wrdata 0p3.dat bp out rst cn vref
.endc
.end
