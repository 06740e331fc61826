* THD at the filter output, 0.95 mVp at 10 Hz, over the last 10 cycles of 2 s
.include benches/host.spice
.param amp = 0.95m
* the tone is present through precharge and at its peak at release (21 ms)
.param phase = 14.4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.bp)
tran 0.1m 2.021 0 0.1m uic
let bp = v(xdut.bp)
wrdata thd.dat bp
.endc
.end
