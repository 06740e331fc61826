.subckt averager vdd vss in out vref ibias pd pdb rst rstb fast fastb

* BIAS MIRROR
xbias ibias ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 m=5 ad=1 as=1 pd=5 ps=5 $ 10 nA diode, 2 nA a unit
xbias_off ibias pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ pd clamp
xtail_in tail_in ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ 2 nA each side
xtail_fb tail_fb ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xcasc_src ncasc ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ 2 nA cascode bias
xcasc_d1 ncasc ncasc ncasc_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ two diodes, about 1 V
xcasc_d2 ncasc_mid ncasc_mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xcasc_off ncasc pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ pd clamp
xbuf_tail btail ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 m=2 ad=1 as=1 pd=5 ps=5 $ 4 nA obuf tail
xdg_src dgsink ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ 2 nA for the replica sink
xdg_d dgsink dgsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=5 ad=10 as=10 pd=41 ps=41 $ W/L 1000 times the sink
xdg_off dgsink pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ pd clamp

* DEGENERATED INPUT PAIR
* Each bulk goes to the partner's source, which adds to the source degeneration and brings
* the transconductance to about 21 nS from 2 nA a side.
xin_a drain_in in tail_in tail_fb sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=10 as=10 pd=41 ps=41
xin_b drain_fb cavg tail_fb tail_in sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=10 as=10 pd=41 ps=41
xdegen tail_in tail_fb vss sky130_fd_pr__res_xhigh_po w=0.35 l=6800 $ 50 MOhm, tau 5 s
xload_in drain_in drain_in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=5 as=5 pd=21 ps=21
xload_fb drain_fb drain_fb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=5 as=5 pd=21 ps=21

* OUTPUT CURRENT
xmir_fb pfold_low drain_fb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=5 as=5 pd=21 ps=21
xmir_fb_c pfold ncasc pfold_low vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=21 ps=21 $ drain near node n
xfold_d pmid_d pfold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=5 as=5 pd=21 ps=21
xfold_dc pfold ibias pmid_d vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=20 as=20 pd=81 ps=81 $ wide-swing cascode
xfold_o pmid_o pfold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=5 as=5 pd=21 ps=21
xfold_oc n ibias pmid_o vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=20 as=20 pd=81 ps=81
xmir_in n drain_in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=5 as=5 pd=21 ps=21
xfold_off pfold pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ pd clamp

* CURRENT DIVIDER
* The output current splits between one branch of ten series units into cavg and 54
* parallel units into out. out follows cavg, so both branches end at the same voltage and
* the split is 1:540 whatever the operating point. Junctions on cavg sit in the n-well at out.
* The unit gates sit one replica Vsg below out, so a saturated unit passes about 2 pA at
* every corner and output level. Gates at vss make the units ten times stronger at
* fast_hot, where obuf's 1/gm against the dump branch then cuts the ratio to about 130.
xdg_rep dg dg out out sky130_fd_pr__pfet_g5v0d10v5 w=5 l=10 ad=2.5 as=2.5 pd=11 ps=11 $ one unit at 2 pA
xdg_sink1 dg dgsink dgs1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ six in series, 1/1000 of 2 nA
xdg_sink2 dgs1 dgsink dgs2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xdg_sink3 dgs2 dgsink dgs3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xdg_sink4 dgs3 dgsink dgs4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xdg_sink5 dgs4 dgsink dgs5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xdg_sink6 dgs5 dgsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=17.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xdg_rst dg rst vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ long, off leakage under the sink
xdiv1 div1 dg n out sky130_fd_pr__pfet_g5v0d10v5 w=5 l=10 ad=2.5 as=2.5 pd=11 ps=11 $ 1/540 branch, 10 in series
xdiv2 div2 dg div1 out sky130_fd_pr__pfet_g5v0d10v5 w=5 l=10 ad=2.5 as=2.5 pd=11 ps=11
xdiv3 div3 dg div2 out sky130_fd_pr__pfet_g5v0d10v5 w=5 l=10 ad=2.5 as=2.5 pd=11 ps=11
xdiv4 div4 dg div3 out sky130_fd_pr__pfet_g5v0d10v5 w=5 l=10 ad=2.5 as=2.5 pd=11 ps=11
xdiv5 div5 dg div4 out sky130_fd_pr__pfet_g5v0d10v5 w=5 l=10 ad=2.5 as=2.5 pd=11 ps=11
xdiv6 div6 dg div5 out sky130_fd_pr__pfet_g5v0d10v5 w=5 l=10 ad=2.5 as=2.5 pd=11 ps=11
xdiv7 div7 dg div6 out sky130_fd_pr__pfet_g5v0d10v5 w=5 l=10 ad=2.5 as=2.5 pd=11 ps=11
xdiv8 div8 dg div7 out sky130_fd_pr__pfet_g5v0d10v5 w=5 l=10 ad=2.5 as=2.5 pd=11 ps=11
xdiv9 div9 dg div8 out sky130_fd_pr__pfet_g5v0d10v5 w=5 l=10 ad=2.5 as=2.5 pd=11 ps=11
xdiv10 cavg dg div9 out sky130_fd_pr__pfet_g5v0d10v5 w=5 l=10 ad=2.5 as=2.5 pd=11 ps=11
xdump out dg n out sky130_fd_pr__pfet_g5v0d10v5 w=5 l=10 m=54 ad=2.5 as=2.5 pd=11 ps=11 $ 54 in parallel
xfast cavg fastb n out sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21 $ bypass in fast mode

* AVERAGING CAPACITOR
xcavg1 cavg vss sky130_fd_pr__cap_mim_m3_1 w=194 l=194 $ 75 pF
xcavg2 cavg vss sky130_fd_pr__cap_mim_m3_2 w=194 l=194 $ 75 pF, stacked
* The precharge switch is a T so that its junction on cavg sees out, which sits within a
* millivolt of cavg, rather than vref. A single switch leaked 23 fA at fast_hot.
xrst_a cavg rst rmid rmid sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ isolated p-well at rmid
xrst_b rmid rst vref vref sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ isolated p-well at vref
xrst_hold rmid rstb out rmid sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ holds rmid at out in run

* OBUF
xob_a bdiode cavg btail btail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=10 as=10 pd=41 ps=41
xob_b out out btail btail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=10 as=10 pd=41 ps=41
xob_ld bdiode bdiode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=5 as=5 pd=21 ps=21
xob_lo out bdiode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=5 as=5 pd=21 ps=21

* WIRE ESTIMATES
cw_tail_in tail_in vss 2f
cw_tail_fb tail_fb vss 2f
cw_drain_in drain_in vss 2f
cw_drain_fb drain_fb vss 2f
cw_pfold pfold vss 2f
cw_pfold_low pfold_low vss 2f
cw_pmid_d pmid_d vss 2f
cw_pmid_o pmid_o vss 2f
cw_n n vss 2f
cw_ncasc ncasc vss 2f
cw_ncasc_mid ncasc_mid vss 2f
cw_btail btail vss 2f
cw_bdiode bdiode vss 2f
cw_cavg cavg vss 10f
cw_rmid rmid vss 1f
cw_dg dg vss 3f
cw_dgsink dgsink vss 2f
cw_dgs dgs3 vss 1f
.ends
