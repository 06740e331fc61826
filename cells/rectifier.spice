.subckt rectifier vdd vss in out vref vcm ibias pd pdb rst rstb

* BIAS MIRROR
xbias ibias ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 m=5 ad=1 as=1 pd=5 ps=5 $ 10 nA diode, 2 nA a unit
xbias_off ibias pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ pd clamp
xtail tail ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 m=4 ad=1 as=1 pd=5 ps=5 $ 8 nA amplifier tail
xsteer_src steer ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 m=3 ad=1 as=1 pd=5 ps=5 $ 6 nA steering
xpedestal out ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ 2 nA pedestal, 10 mV
xrep_nsrc1 prs1 ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ four in series, 0.5 nA
xrep_nsrc2 prs2 ibias prs1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xrep_nsrc3 prs3 ibias prs2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xrep_nsrc4 prn ibias prs3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xbuf_tail btail ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 m=3 ad=1 as=1 pd=5 ps=5 $ 6 nA buffer tail

* COUPLING NODE
xcc in cn sky130_fd_pr__cap_mim_m3_1 w=99 l=99 $ 20 pF, 28 times the coupling node
xrst cn rst vref vref sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ isolated p-well at vref

* The pseudo-resistor is NMOS in an isolated p-well at vref, so no junction on cn is biased. Alone
* it conducts 1 - exp(-v/UT) and a large signal would pump cn off vref. Its gate is coupled to cn
* by about n/2, which makes the conduction 2 sinh(v/2UT), odd in v. The gate is held by a
* replica through a weak device and bypassed during rst, because it would take seconds to charge.
xrep_n prn prn vref vref sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 ad=6 as=6 pd=25 ps=25 $ replica, isolated p-well
xpr_n1 cn prg prn1 vref sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ isolated p-well at vref
xpr_n2 prn1 prg prn2 vref sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpr_n3 prn2 prg vref vref sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xprg_bias prg prn prn vref sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ gate hold, 0.3 s
xprg_rst prg rst prn vref sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ gate precharge
xprg_up cn prg sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, gate follows cn by 0.65
xprg_down prg vref sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF

* INPUT STAGE
xin_p gate cn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=150 l=20 ad=75 as=75 pd=301 ps=301 $ 3000 um2 for offset
xin_n diode x tail tail sky130_fd_pr__pfet_g5v0d10v5 w=150 l=20 ad=75 as=75 pd=301 ps=301 $ 3000 um2 for offset
xload_d diode diode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=20 ad=40 as=40 pd=161 ps=161 $ large load for offset
xload_o gate diode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=20 ad=40 as=40 pd=161 ps=161 $ large load for offset
xcomp gate vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ dominant pole, 20 pF
xgate_off gate pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ pd clamp

* SINKING HALF
xsink x gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=1 as=1 pd=5 ps=5 $ 1/100 of steering device
xsink_copy ncasc gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=1 as=1 pd=5 ps=5 $ matched to sink
xsink_casc ncopy prn ncasc vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=21 ps=21 $ holds drain near x
xncopy_d nmid_d ncopy vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
xncopy_dc ncopy ibias nmid_d vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=20 as=20 pd=81 ps=81 $ wide-swing cascode
xncopy_o nmid_o ncopy vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81 $ matched to its diode
xncopy_oc out ibias nmid_o vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=20 as=20 pd=81 ps=81 $ equal drain voltages
xncopy_off ncopy pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ pd clamp

* SOURCING HALF
* The steering pair passes its 6 nA to the diode only when gate falls below its own threshold, so
* the PMOS output turns on where the NMOS output is still 100 times weaker than the steering device.
xsteer steer gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41
xsteer_d steer steer vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xsteer_o pcopy steer vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xpcopy_d pcopy pcopy vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9 $ 1:4 keeps its pole up
xsource x pcopy vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=8 as=8 pd=33 ps=33 $ 4x, 24 nA at most
xsource_copy out pcopy vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=8 as=8 pd=33 ps=33 $ matched to source
xpcopy_off pcopy pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ pd clamp

* RESISTORS
xrin x vref vss sky130_fd_pr__res_xhigh_po w=0.35 l=678 $ 5 MOhm
xrout out vref vss sky130_fd_pr__res_xhigh_po w=0.35 l=678 $ 5 MOhm, matched to rin

* VREF BUFFER
* Class A: a fixed pull-up and an NMOS sink under Miller feedback. The load is the rectified
* current through rin and rout, so the sink carries 20 nA to 65 nA and never turns off.
xbpull vref ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 m=10 ad=1 as=1 pd=5 ps=5 $ 20 nA pull-up
xbin_p bgate vcm btail btail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=10 as=10 pd=41 ps=41
xbin_n bdiode vref btail btail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=10 as=10 pd=41 ps=41
xbload_d bdiode bdiode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=5 as=5 pd=21 ps=21
xbload_o bgate bdiode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=5 as=5 pd=21 ps=21
xbsink vref bgate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41 $ density of its load
xbgate_off bgate pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ pd clamp
xbcomp bgate vref sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ miller, 1 pF

* C2 and Cavg hang on vref during rst and bring the output pole down to about 500 Hz. rst
* therefore adds 30 pF of Miller capacitance, which drops the crossover below that pole.
xbcomp_sw bcomp_rst rst bgate vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xbcomp_rst bcomp_rst vref sky130_fd_pr__cap_mim_m3_1 w=122 l=122 $ 30 pF

* WIRE ESTIMATES
cw_cn cn vss 5f
cw_prn1 prn1 vss 1f
cw_prn2 prn2 vss 1f
cw_tail tail vss 5f
cw_gate gate vss 5f
cw_diode diode vss 3f
cw_x x vss 5f
cw_steer steer vss 3f
cw_pcopy pcopy vss 3f
cw_ncopy ncopy vss 3f
cw_ncasc ncasc vss 2f
cw_nmid_d nmid_d vss 2f
cw_nmid_o nmid_o vss 2f
cw_prn prn vss 2f
cw_prg prg vss 2f
cw_prs prs3 vss 1f
cw_btail btail vss 3f
cw_bgate bgate vss 3f
cw_bdiode bdiode vss 2f
cw_bcomp_rst bcomp_rst vss 2f
cw_out out vss 5f
.ends
