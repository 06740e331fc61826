.subckt averager vdd vss in out vref ibias pd pdb rst rstb fast fastb

* BIAS MIRROR
xbias ibias ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 m=5 ad=1 as=1 pd=5 ps=5 $ 10 nA diode, 2 nA a unit
xbias_off ibias pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ pd clamp
xtail_in tail_in ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ 2 nA each side
xtail_fb tail_fb ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xcasc_src ncasc ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ 2 nA cascode bias
xcasc_d ncasc ncasc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=1 as=1 pd=5 ps=5 $ 1/8 of a mirror, 0.15 V of headroom
xcasc_off ncasc pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ pd clamp
xbuf_tail btail ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 m=2 ad=1 as=1 pd=5 ps=5 $ 4 nA obuf tail

* DEGENERATED INPUT PAIR
* Each bulk goes to the partner's source, which adds to the source degeneration and brings
* the transconductance to about 15 nS from 2 nA a side.
xin_a drain_in in tail_in tail_fb sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=10 as=10 pd=41 ps=41
xin_b drain_fb cavg tail_fb tail_in sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=10 as=10 pd=41 ps=41
xdegen tail_in tail_fb vss sky130_fd_pr__res_xhigh_po w=0.35 l=6800 $ 50 MOhm
xload_in drain_in drain_in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=5 as=5 pd=21 ps=21
xload_fb drain_fb drain_fb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=5 as=5 pd=21 ps=21

* OUTPUT CURRENT
xmir_fb pfold_low drain_fb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=5 as=5 pd=21 ps=21
xmir_fb_c pfold ncasc pfold_low vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=21 ps=21 $ both mirrors cascoded, n sits at 0.5 to 0.8 V
xfold_d pmid_d pfold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=5 as=5 pd=21 ps=21
xfold_dc pfold ibias pmid_d vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=20 as=20 pd=81 ps=81 $ wide-swing cascode
xfold_o pmid_o pfold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=5 as=5 pd=21 ps=21
xfold_oc n ibias pmid_o vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=20 as=20 pd=81 ps=81
xmir_in nlow drain_in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=5 as=5 pd=21 ps=21
xmir_in_c n ncasc nlow vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=21 ps=21 $ matches xmir_fb_c
xfold_off pfold pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ pd clamp, long for leakage

* CURRENT DIVIDER
* The output current splits between ten series units into cavg and 43 parallel units into
* dump, which the dump follower holds at cavg, so the split is 1:430 at any current and level.
* The units are NMOS with their gates one replica Vgs above dump, so a unit saturates at the
* replica current K only while the OTA sources, and 43 K = 1.7 nA covers the 0.9 nA peak of a
* 113 mVp input. Their isolated p-well sits at dump, so the junctions on cavg and on the inner
* nodes see zero bias. A p-well at out put obuf's offset across them, 23 fA on cavg at 70 C.
xdg_src1 dgs1 ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ twenty in series, K = 40 pA
xdg_src2 dgs2 ibias dgs1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xdg_src3 dgs3 ibias dgs2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xdg_src4 dgs4 ibias dgs3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xdg_src5 dgs5 ibias dgs4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xdg_src6 dgs6 ibias dgs5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xdg_src7 dgs7 ibias dgs6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xdg_src8 dgs8 ibias dgs7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xdg_src9 dgs9 ibias dgs8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xdg_src10 dgs10 ibias dgs9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xdg_src11 dgs11 ibias dgs10 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xdg_src12 dgs12 ibias dgs11 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xdg_src13 dgs13 ibias dgs12 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xdg_src14 dgs14 ibias dgs13 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xdg_src15 dgs15 ibias dgs14 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xdg_src16 dgs16 ibias dgs15 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xdg_src17 dgs17 ibias dgs16 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xdg_src18 dgs18 ibias dgs17 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xdg_src19 dgs19 ibias dgs18 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xdg_src20 dg ibias dgs19 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xdg_rep dg dg dump dump sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3 $ one unit, isolated p-well
xdiv1 n dg div1 dump sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3 $ 1/430 branch, 10 in series
xdiv2 div1 dg div2 dump sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
xdiv3 div2 dg div3 dump sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
xdiv4 div3 dg div4 dump sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
xdiv5 div4 dg div5 dump sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
xdiv6 div5 dg div6 dump sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
xdiv7 div6 dg div7 dump sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
xdiv8 div7 dg div8 dump sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
xdiv9 div8 dg div9 dump sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
xdiv10 div9 dg cavg dump sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
xdump n dg dump dump sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 m=43 mult=43 ad=0.5 as=0.5 pd=3 ps=3 $ 43 in parallel, tau 3 to 7 s over the corners
xfast n fast cavg dump sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ bypass in fast mode

* DUMP FOLLOWER
* Two stages, so that dump stays within about 1 mV of cavg at the ripple's peak current.
* The second stage runs at the load's current density, which zeroes the systematic offset, and
* its 3 nA source stays under the OTA's 4 nA tail. Otherwise, with cavg above the input range,
* the follower could feed the OTA's whole sink current and hold cavg there.
xdf_tail dtail ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 m=2 ad=1 as=1 pd=5 ps=5 $ 4 nA tail
xdf_a ddiode dump dtail dtail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=10 as=10 pd=41 ps=41
xdf_b dgate cavg dtail dtail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=10 as=10 pd=41 ps=41
xdf_ld ddiode ddiode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=1 as=1 pd=5 ps=5 $ long for gain
xdf_lo dgate ddiode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=1 as=1 pd=5 ps=5
xdf_sink dump dgate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=1.5 as=1.5 pd=6 ps=6 $ load density at 3 nA
xdf_src dump ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=8 ad=1.5 as=1.5 pd=6 ps=6 $ 3 nA
xdf_comp dcomp dump sky130_fd_pr__cap_mim_m3_1 w=39 l=39 $ miller, 3 pF
xdf_null dgate dcomp vss sky130_fd_pr__res_xhigh_po w=0.35 l=4080 $ 30 MOhm, over 1/gm of the sink down to 1 nA
* The pd clamps come as a matched long pair, because a short one alone leaked 34 pA into
* dgate at fast_hot, which is a 1 mV offset on dump.
xdf_off dgate pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ pd clamp
xdf_off_d ddiode pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ matches xdf_off

* AVERAGING CAPACITOR
xcavg1 cavg vss sky130_fd_pr__cap_mim_m3_1 w=194 l=194 $ 75 pF
xcavg2 cavg vss sky130_fd_pr__cap_mim_m3_2 w=194 l=194 $ 75 pF, stacked
* rst ties cavg to in, which Rout holds at the rectifier's zero-input level. The switch is a T so
* that its junction on cavg sees dump, within 0.1 mV of cavg, in run mode.
xrst_a cavg rst rmid rmid sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ isolated p-well at rmid
xrst_b rmid rst in in sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ isolated p-well at in
xrst_hold rmid rstb dump rmid sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ holds rmid at dump in run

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
cw_nlow nlow vss 2f
cw_pmid_d pmid_d vss 2f
cw_pmid_o pmid_o vss 2f
cw_n n vss 5f
cw_ncasc ncasc vss 2f
cw_btail btail vss 2f
cw_bdiode bdiode vss 2f
cw_cavg cavg vss 10f
cw_rmid rmid vss 1f
cw_dg dg vss 5f
cw_dgs dgs10 vss 1f
cw_div div5 vss 1f
cw_dump dump vss 5f
cw_dtail dtail vss 2f
cw_ddiode ddiode vss 2f
cw_dgate dgate vss 2f
cw_dcomp dcomp vss 2f
.ends
