* REFERENCE FOR BLOCK BENCHES
* The block under test takes its ibias and vcm from bias_ref, so its currents and levels follow the
* corner and temperature as they do in the channel. vcm_copy is an ideal copy for bench sources.
vbias_pd bias_pd 0 0
vbias_pdb bias_pdb 0 {vdd}
xbias vdd 0 bias_pd bias_pdb vcm ib_pre ib_f1 ib_f2 ib_f3 ib_f4 ib_rect ib_avg bias_ref
evcm_copy vcm_copy 0 vcm 0 1
