.subckt fangm vdd vss inp out vref pd rst fast

xpins vdd vss pd rst fast pd_i pdb_i rst_i rstb_i fast_i fastb_i pins
xbias vdd vss pd_i pdb_i vcm ib_pre ib_f1 ib_f2 ib_f3 ib_f4 ib_rect ib_avg bias_ref

* SIGNAL PATH
xpre vdd vss inp pre_out vcm ib_pre pd_i pdb_i rst_i rstb_i preamp
xfilt vdd vss pre_out bp lp vref ib_f1 ib_f2 ib_f3 ib_f4 pd_i pdb_i rst_i rstb_i filter
xrect vdd vss bp rect_out vref vcm ib_rect pd_i pdb_i rst_i rstb_i rectifier
xavg vdd vss rect_out out vref ib_avg pd_i pdb_i rst_i rstb_i fast_i fastb_i averager

* WIRE ESTIMATES
cw1 pre_out vss 30f
cw2 bp vss 30f
cw3 rect_out vss 20f
cw4 vcm vss 40f
cw5 vref vss 60f
.ends
