* FRONT END FOR SMALL-SIGNAL DECKS
* bias_ref, preamp and filter in run mode, with the rectifier replaced by its input load. With the
* rectifier in, the channel has no DC operating point that ngspice finds at gmin 1e-17: every
* stepping method fails and the transient fallback settles on a false state. The rectifier makes no
* noise at the filter output and loads it only through Cc in series with the coupling node (0.2 pF,
* at most a fiftieth of Cc, held at vref by a TOhm pseudo-resistor). vref is an ideal copy of vcm,
* so the noise of the vref buffer is left out.
.include cells/filter.spice

vsup vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
vrst rst 0 0
vrstb rstb 0 {vdd}
xbias vdd 0 pd pdb vcm ib_pre ib_f1 ib_f2 ib_f3 ib_f4 ib_rect ib_avg bias_ref
evref vref 0 vcm 0 1

vpiezo piezo 0 dc 0 ac 1
cpiezo piezo inp 550p
xpre vdd 0 inp pre_out vcm ib_pre pd pdb rst rstb preamp
xfilt vdd 0 pre_out bp lp vref ib_f1 ib_f2 ib_f3 ib_f4 pd pdb rst rstb filter

* rectifier input load
ccoupling bp coupling 10p
ccoupling_node coupling vref 0.2p
rcoupling coupling vref 1e12
