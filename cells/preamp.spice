.subckt preamp vdd vss inp out vcm ibias pd pdb rst rstb
* The amplifier output and its load meet here, so the stability bench can open the loop of preamp_core.
xcore vdd vss inp out out vcm ibias pd pdb rst rstb preamp_core
.ends preamp

.subckt preamp_core vdd vss inp out drive vcm ibias pd pdb rst rstb

* BIAS
xbias_diode ibias ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 mult=4 m=4 ad=2 as=2 pd=9 ps=9 ; 2.5 nA a unit
xbias_clamp ibias pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xload_clamp mirror pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* TAIL
xtail tail ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 mult=20 m=20 ad=2 as=2 pd=9 ps=9 ; 50 nA

* INPUT PAIR
xinput_minus mirror sum tail tail sky130_fd_pr__pfet_g5v0d10v5 w=250 l=10 ad=125 as=125 pd=501 ps=501 ; white noise sets gm, flicker sets area
xinput_plus stage1 plus tail tail sky130_fd_pr__pfet_g5v0d10v5 w=250 l=10 ad=125 as=125 pd=501 ps=501

* LOAD MIRROR
* Source resistors cut the load's share of the input noise by about five.
xload_diode mirror mirror load_minus vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
xload_out stage1 mirror load_plus vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 ad=20 as=20 pd=81 ps=81
xload_rminus load_minus vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=440 ; 2.5 MOhm, low enough to keep the pair saturated with plus at 0.35 V
xload_rplus load_plus vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=440

* SECOND STAGE
xstage2 drive stage1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5 ; gate near the mirror level
xstage2_load drive ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 mult=16 m=16 ad=2 as=2 pd=9 ps=9 ; 40 nA
xmiller drive miller sky130_fd_pr__cap_mim_m3_1 w=61 l=61 ; 7.5 pF
xzero miller stage1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=265 ; 2 MOhm, zero near the rst crossover

* PRECHARGE BOOST
* During rst the output carries the 61 pF summing node, so the second stage runs at 400 nA to keep its
* pole above the crossover. The tail is never switched: a step in tail voltage moves the input gate charge
* and would be stored on Cf and on the lowpass capacitor at release.
xboost drive stage1 boost_sink vss sky130_fd_pr__nfet_g5v0d10v5 w=18 l=4 ad=9 as=9 pd=37 ps=37 ; nine times stage2
xboost_sink boost_sink rst vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xboost_load drive ibias boost_source vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 mult=144 m=144 ad=2 as=2 pd=9 ps=9 ; 360 nA in rst
xboost_source boost_source rstb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41

* FEEDBACK CAPACITORS
xcin inp sum sky130_fd_pr__cap_mim_m3_1 w=173 l=173 ; 60 pF
xcf out sum sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7 ; 0.44 pF with the string and the wiring

* RESET SWITCH
* The p-well sits at vcm, so the diffusions on sum stay at zero bias and carry no signal. A well on
* out puts the whole output swing across the junction on sum, which rectifies into it at 70 C.
xreset out rst sum vcm sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.68 ps=2.68
* The dummy takes back the half channel that the switch leaves on sum at release.
xreset_dummy sum rstb sum vcm sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* FEEDBACK PSEUDO-RESISTOR
* Four short PMOS units with their n-wells at vcm. No diffusion on sum swings against its well, and the
* inner nodes carry at most three quarters of the output. The gate follows out by n/2 (about 0.88, from
* the capacitive divider below), which makes the conduction an odd function of the voltage across
* the string, so a full output swing leaves the DC where it was.
xfeedback1 out gate_pr f1 vcm sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; 1 TOhm a unit
xfeedback2 f1 gate_pr f2 vcm sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84
xfeedback3 f2 gate_pr f3 vcm sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84
xfeedback4 f3 gate_pr sum vcm sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84

* STRING GATE REPLICA
* The replica runs at the current density of the feedback units with its source on out, so the gate
* tracks out at DC. 120 units at 3.1 pA give each feedback unit about 26 fA of saturation current,
* 1 TOhm at zero bias. Short units keep the replica's own gate settling within a few ms.
xdivide_p1 d1 ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xdivide_p2 d2 ibias d1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xdivide_p3 d3 ibias d2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xdivide_p4 d4 ibias d3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xdivide_p5 d5 ibias d4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xdivide_p6 d6 ibias d5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xdivide_p7 d7 ibias d6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xdivide_p8 d8 ibias d7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xdivide_p9 d9 ibias d8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xdivide_p10 divide ibias d9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9 ; ten in series, 0.25 nA
xdivide_diode divide divide vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3 mult=8 m=8 ; eight units, 31 pA each
xdivide_n1 gate_r divide n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
xdivide_n2 n1 divide n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
xdivide_n3 n2 divide n3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
xdivide_n4 n3 divide n4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
xdivide_n5 n4 divide n5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
xdivide_n6 n5 divide n6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
xdivide_n7 n6 divide n7 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
xdivide_n8 n7 divide n8 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
xdivide_n9 n8 divide n9 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
xdivide_n10 n9 divide vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3 ; ten in series, 3.1 pA
xreplica gate_r gate_r out out sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84 mult=120 m=120
xdivide_clamp divide pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* STRING GATE FILTER
xgate_filter gate_pr gate_r gate_r gate_r sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; off, n-well at gate_r
xgate_set gate_r rst gate_pr gate_r sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; isolated p-well at gate_r
xgate_follow gate_pr out sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2.0 pF
xgate_hold gate_pr vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; 0.25 pF, with the wiring a gate share of 0.88

* VCM LOWPASS
* A string like the feedback one, about 4 TOhm with 20 pF. Its diffusions and n-wells all sit at vcm,
* so the gate swing moves no charge into plus.
xlowpass1 vcm gate_pr l1 vcm sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlowpass2 l1 gate_pr l2 vcm sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlowpass3 l2 gate_pr l3 vcm sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlowpass4 l3 gate_pr plus vcm sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlowpass_cap plus vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 ; 20 pF
xbypass vcm rst plus vcm sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.68 ps=2.68 ; isolated p-well at vcm
* The dummy takes back the half channel that the bypass leaves on plus at release.
xbypass_dummy plus rstb plus vcm sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* INPUT PSEUDO-RESISTOR
xinput_leak inp vss vss vss sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; off, n-well at vss

* INPUT RESET
* Power-up drags inp up through Cin while sum rises to vcm, and the off device alone takes seconds to
* bring it back, which the preamp would carry to its output with a gain of 126 after release. rst holds
* inp at vss instead. inp sits at zero bias against the substrate, so the junction adds no offset.
xinput_reset inp rst vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* WIRE ESTIMATES
cw_sum sum vss 10f
cw_inp inp vss 5f
cw_plus plus vss 5f
cw_tail tail vss 10f
cw_boost_sink boost_sink vss 2f
cw_boost_source boost_source vss 5f
cw_mirror mirror vss 5f
cw_stage1 stage1 vss 5f
cw_miller miller vss 2f
cw_load_minus load_minus vss 3f
cw_load_plus load_plus vss 3f
cw_drive drive vss 5f
cw_out out vss 5f
cw_gate_r gate_r vss 2f
cw_gate_pr gate_pr vss 2f
cw_ibias ibias vss 5f
* series stacks
cw_f1 f1 vss 1f
cw_f2 f2 vss 1f
cw_f3 f3 vss 1f
cw_l1 l1 vss 1f
cw_l2 l2 vss 1f
cw_l3 l3 vss 1f
cw_d1 d1 vss 1f
cw_d2 d2 vss 1f
cw_d3 d3 vss 1f
cw_d4 d4 vss 1f
cw_d5 d5 vss 1f
cw_d6 d6 vss 1f
cw_d7 d7 vss 1f
cw_d8 d8 vss 1f
cw_d9 d9 vss 1f
cw_n1 n1 vss 1f
cw_n2 n2 vss 1f
cw_n3 n3 vss 1f
cw_n4 n4 vss 1f
cw_n5 n5 vss 1f
cw_n6 n6 vss 1f
cw_n7 n7 vss 1f
cw_n8 n8 vss 1f
cw_n9 n9 vss 1f
cw_divide divide vss 2f
.ends preamp_core
