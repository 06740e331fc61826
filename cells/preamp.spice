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
* The kit's res_xhigh_po passes less current at kilovolts than near zero, so a DC solver can park a
* source node there with its load off. That was found at 19 kV with out at vss, which forward-biases
* the reset switch's junction and pulls vcm to 0.46 V. A long diode on each source node passes only
* femtoamperes at the 70 to 85 mV it runs at and removes that solution.
xload_catch_minus load_minus load_minus vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
xload_catch_plus load_plus load_plus vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84

* SECOND STAGE
xstage2 drive stage1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5 ; gate near the mirror level
xstage2_load drive ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 mult=16 m=16 ad=2 as=2 pd=9 ps=9 ; 40 nA
xmiller drive miller sky130_fd_pr__cap_mim_m3_1 w=61 l=61 ; 7.5 pF
xzero miller stage1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=265 ; 2 MOhm, zero near the rst crossover

* PRECHARGE BOOST
* During rst the output carries the 61 pF summing node, so the second stage runs at 400 nA to keep its
* pole above the crossover. The tail is never switched: a step in tail voltage moves the input gate charge
* and would be stored on Cf and on the lowpass capacitor at release. The boost is nine units of stage2
* rather than one wide device, so stage1 sits at the same level in both modes. A W = 18 device put it
* 5.4 mV lower in rst, and with a first-stage gain of about 180 that moved sum by 30 uV at release.
xboost drive stage1 boost_sink vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5 mult=9 m=9 ; nine units of stage2
xboost_sink boost_sink rst vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xboost_load drive ibias boost_source vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 mult=144 m=144 ad=2 as=2 pd=9 ps=9 ; 360 nA in rst
xboost_source boost_source rstb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41

* FEEDBACK CAPACITORS
xcin inp sum sky130_fd_pr__cap_mim_m3_1 w=173 l=173 ; 60 pF
xcf out sum sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2 ; 0.47 pF with the string and the wiring, 41.2 dB with bias_ref

* RELEASE ORDER
* Every step that rst makes on plus, inp and the second stage lands on Cf as output offset times 137
* unless sum is still tied to out. The reset switch therefore opens 8 to 20 ms after rst falls, when
* the divide current has pulled hold through the first inverter's threshold. The long first inverter
* limits the crossover current while hold passes slowly.
xhold_set hold rstb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhold_sink hold divide vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3 ; 31 pA
xhold_cap hold vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF
xlate_p1 late_n hold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlate_n1 late_n hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlate_p2 rst_late late_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.68 ps=2.68
xlate_n2 rst_late late_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
* A low threshold holds rstb_late until rst_late is well under the reset switch's threshold.
xlate_p3 rstb_late rst_late vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlate_n3 rstb_late rst_late vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
* rst_turned rises only after rst has fallen, so each dummy draws its channel after its switch is off.
* rstb from the pins rises before rst falls.
xturn_p rst_turned rst vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.68 ps=2.68
xturn_n rst_turned rst vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* RESET SWITCH
* The p-well sits at vcm, so the diffusions on sum stay at zero bias and carry no signal. A well on
* out puts the whole output swing across the junction on sum, which rectifies into it at 70 C.
xreset out rst_late sum vcm sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.68 ps=2.68
* rst_late falls over tens of us, slower than the switch equalizes sum and out, so nearly the whole
* channel ends on sum (60 pF) rather than out. The dummy is therefore the switch's full size. A half
* dummy left 1.6 fC on sum (3.7 mV at out) at typical and 2.4 fC at fast_hot.
xreset_dummy sum rstb_late sum vcm sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.68 ps=2.68

* FEEDBACK PSEUDO-RESISTOR
* Four short PMOS units with their n-wells at vcm. No diffusion on sum swings against its well, and the
* inner nodes carry at most three quarters of the output. The gate follows out by n/2 (0.54, from the
* capacitive divider below), so the unit next to out conducts more on the rising half exactly as much
* as the unit next to sum does on the falling half, and a full output swing leaves the DC where it
* was. With a gate share of 0.89 the units next to sum were driven far too hard and 105 mVp at out
* moved the output DC up by 27 to 32 mV at 70 C.
xfeedback1 out gate_pr f1 vcm sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.42 as=0.42 pd=2.68 ps=2.68 ; 1.4 TOhm a unit
xfeedback2 f1 gate_pr f2 vcm sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xfeedback3 f2 gate_pr f3 vcm sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xfeedback4 f3 gate_pr sum vcm sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.42 as=0.42 pd=2.68 ps=2.68

* STRING GATE REPLICA
* The replica runs at the current density of the feedback units with its source on out, so the gate
* tracks out at DC. 3840 units at 72 pA give each feedback unit about 19 fA of saturation current,
* 1.4 TOhm at zero bias. During rst the replica also carries the gate divider, which power-up leaves
* 0.1 to 0.4 V above its level. At 3.1 pA it left the string gate 75 mV high at release (typical).
* Units of 0.42/2 put the replica's gate 34 mV above vss at slow_cold, where the sink fell into
* triode and the time constant rose to 2.6 s. Units four times as wide for their length sit 45 mV
* lower in Vsg at the same current, so the sink keeps about 110 mV there.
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
xdivide_n1 gate_r divide n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3 mult=23 m=23
xdivide_n2 n1 divide n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3 mult=23 m=23
xdivide_n3 n2 divide n3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3 mult=23 m=23
xdivide_n4 n3 divide n4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3 mult=23 m=23
xdivide_n5 n4 divide n5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3 mult=23 m=23
xdivide_n6 n5 divide n6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3 mult=23 m=23
xdivide_n7 n6 divide n7 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3 mult=23 m=23
xdivide_n8 n7 divide n8 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3 mult=23 m=23
xdivide_n9 n8 divide n9 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3 mult=23 m=23
xdivide_n10 n9 divide vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3 mult=23 m=23 ; ten in series of 23, 72 pA
xreplica gate_r gate_r out out sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.42 as=0.42 pd=2.68 ps=2.68 mult=3840 m=3840
xdivide_clamp divide pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* STRING GATE FILTER
xgate_filter gate_pr gate_r gate_r gate_r sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; off, n-well at gate_r

* STRING GATE PRECHARGE
* The replica's gate follows out through its own gate capacitance, but it can pull the divider down
* only with its sink, about 20 V/s however many units it has. Power-up leaves the divider 0.1 to
* 0.4 V high, so rst clears gate_pr to vss instead, and between the fall of rst and the late release
* the replica pulls it up from below, where its current grows exponentially. Both strings conduct
* hard meanwhile, which sum and plus do not see: sum is still tied to out, and vcm absorbs what the
* lowpass string returns to plus. In run mode the middle of the clear switch is held at gate_r, so
* no junction on gate_pr is biased.
xgate_clear gate_pr rst clear_mid gate_r sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; isolated p-well at gate_r
xgate_clear_sink clear_mid rst vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xgate_clear_hold clear_mid rstb gate_r gate_r sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; isolated p-well at gate_r
xgate_set gate_r rst_late set_mid gate_r sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; isolated p-well at gate_r
xgate_set_open set_mid rst_turned gate_pr gate_r sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; on from the fall of rst
xgate_follow gate_pr out sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 ; 1.0 pF
xgate_hold gate_pr vss sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5 ; 0.84 pF, with the wiring a gate share of 0.54

* VCM LOWPASS
* A string like the feedback one, about 5.5 TOhm with 20 pF. Its diffusions and n-wells all sit at vcm,
* so the gate swing moves no charge into plus.
xlowpass1 vcm gate_pr l1 vcm sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xlowpass2 l1 gate_pr l2 vcm sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xlowpass3 l2 gate_pr l3 vcm sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xlowpass4 l3 gate_pr plus vcm sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
xlowpass_cap plus vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 ; 20 pF
xbypass vcm rst plus vcm sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.68 ps=2.68 ; isolated p-well at vcm
* The dummy takes back the half channel that the bypass leaves on plus at release.
xbypass_dummy plus rst_turned plus vcm sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* INPUT PSEUDO-RESISTOR
xinput_leak inp vss vss vss sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; off, n-well at vss

* INPUT RESET
* Power-up drags inp up through Cin while sum rises to vcm, and the off device alone takes seconds to
* bring it back, which the preamp would carry to its output with a gain of 126 after release. rst holds
* inp at vss instead. inp sits at zero bias against the substrate, so the junction adds no offset.
* The switch is long because its off channel is the input's only real leak. At L = 0.5 it held inp
* with about 2.3 GOhm at fast_hot, a 1.4 s high-pass against the piezo and Cin that pulled the low
* corner of the whole preamp to 0.79 s.
xinput_reset inp rst vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84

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
cw_clear_mid clear_mid vss 1f
cw_set_mid set_mid vss 1f
cw_hold hold vss 2f
cw_late_n late_n vss 1f
cw_rst_late rst_late vss 3f
cw_rstb_late rstb_late vss 2f
cw_rst_turned rst_turned vss 2f
.ends preamp_core
