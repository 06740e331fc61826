.subckt bias_ref vdd vss pd pdb vcm ib_pre ib_f1 ib_f2 ib_f3 ib_f4 ib_rect ib_avg

* BETA MULTIPLIER
* I = n UT ln(8) / Rb, about 10 nA at 27 C; the tail devices run in weak inversion
xmp1 nbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9      $ mirror top, long for ro
xmp2 pbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9      $ mirror diode
xmn1 nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17    $ weak inversion diode
xmn2a pbias nbias nr vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17    $ K = 8, split for matching
xmn2b pbias nbias nr vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
xmn2c pbias nbias nr vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
xmn2d pbias nbias nr vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
xmn2e pbias nbias nr vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
xmn2f pbias nbias nr vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
xmn2g pbias nbias nr vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
xmn2h pbias nbias nr vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
xrb nr vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=1314                                  $ sets Iref

* VCM
* vcm = Iref Rvcm, PTAT, about 0.6 V; drives gates only
xmp3 vcm pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9
xrv1 vcm rv1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1390
xrv2 rv1 rv2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1390
xrv3 rv2 rv3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1390
xrv4 rv3 rv4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1390
xrv5 rv4 rv5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1390
xrv6 rv5 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=1390

* SINK OUTPUTS
xmo6 ib_rect nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
xmo7 ib_avg nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17

* VGS OVER R BIAS
* The filter transconductors and the preamp take Vgs/R rather than the PTAT current. At a fixed
* bias the filter's g drifts under 5 % over 0 to 70 C, but the PTAT current over res_xhigh_po adds
* about 20 %, and the preamp's feedback pseudo-resistor would follow the same factor. The follower
* loop is started by the PTAT copy into vgs_drain and needs no start-up of its own.
xmf_src vgs_drain pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.5 as=0.5 pd=3 ps=3    $ 2.5 nA into the threshold device
xmf_vgs vgs_drain vgs vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=8 as=8 pd=33 ps=33        $ weak inversion, sets vgs
xmf_follow fdiode vgs_drain vgs vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17 $ forces vgs across rf
xrf vgs vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=7880                                    $ 10 nA at 27 C
xmf_comp vgs_drain vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                 $ 1 pF, loop crossover under the vgs pole
xmf_pdiode fdiode fdiode vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9
xmf_pcopy fsink fdiode vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9
xmf_ndiode fsink fsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
xmo1 ib_pre fsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
xmo2 ib_f1 fsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
xmo3 ib_f2 fsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
xmo4 ib_f3 fsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
xmo5 ib_f4 fsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17

* START-UP
* sense is held low by an off NMOS and by pd; once the loop conducts, xms pulls it to vdd and the
* injector stops. pd opens both the injector and the sense branch.
xms sense_top pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.5 as=0.5 pd=3 ps=3   $ loop copy
xmss sense pd sense_top vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3  $ pd opens sense
xmsl sense vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.8 ps=1.8  $ leakage pull-down
xmsr sense pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8  $ reset in pd
xcs vss sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9            $ holds sense low on ramp
xmi inj sense vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.8 ps=1.8  $ injector
xmis nbias pd inj vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8  $ pd opens injector

* POWER-DOWN CLAMPS
xcp pbias pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8
xcn nbias pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8
xcf_drain vgs_drain pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8
xcf_diode fdiode pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8
xcf_sink fsink pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8

* WIRE ESTIMATES
cw1 pbias vss 20f
cw2 nbias vss 30f
cw3 nr vss 5f
cw4 vcm vss 10f
cw5 sense vss 3f
cw6 inj vss 2f
cw7 vgs_drain vss 3f
cw8 vgs vss 5f
cw9 fdiode vss 10f
cw10 fsink vss 20f
.ends
