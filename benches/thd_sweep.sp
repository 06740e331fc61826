* THD at the filter output against input amplitude, 0.1 to 1.5 mVp at 10 Hz, 2 s each
.include benches/host.spice
* the tone is present through precharge and at its peak at release (21 ms), as in the thd bench
.param phase = 14.4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ONE RUN PER AMPLITUDE
* File names carry the amplitude in mVp (0p95 is 0.95 mVp), which the post script reads back.
alterparam amp = 0.1m
reset
save v(xdut.bp)
tran 0.1m 2.021 0 0.1m uic
let bp = v(xdut.bp)
wrdata thd_0p1.dat bp

alterparam amp = 0.3m
reset
save v(xdut.bp)
tran 0.1m 2.021 0 0.1m uic
let bp = v(xdut.bp)
wrdata thd_0p3.dat bp

alterparam amp = 0.6m
reset
save v(xdut.bp)
tran 0.1m 2.021 0 0.1m uic
let bp = v(xdut.bp)
wrdata thd_0p6.dat bp

alterparam amp = 0.95m
reset
save v(xdut.bp)
tran 0.1m 2.021 0 0.1m uic
let bp = v(xdut.bp)
wrdata thd_0p95.dat bp

alterparam amp = 1.5m
reset
save v(xdut.bp)
tran 0.1m 2.021 0 0.1m uic
let bp = v(xdut.bp)
wrdata thd_1p5.dat bp
.endc
.end
