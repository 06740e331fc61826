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
xload_rminus load_minus vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=1750 ; 10 MOhm
xload_rplus load_plus vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=1750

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
xcf out sum sky130_fd_pr__cap_mim_m3_1 w=15.25 l=15.25 ; 0.47 pF, the string adds about 14 fF

* RESET SWITCH
xreset out rst sum out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; isolated p-well at out

* FEEDBACK PSEUDO-RESISTOR
* Forty devices in series, with their gates on a filtered replica level and their isolated p-wells on out.
* A well on any other level leaks more than the fA channel current at 70 C and takes the DC feedback away.
* The string still rectifies a full 105 mVp output: the DC moves by -8 mV at typical and by -41 mV at
* fast_hot (2.0 V), which the filter's THD budget does not cover.
xreplica_source r1 ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xreplica_s1 r2 ibias r1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xreplica_s2 r3 ibias r2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xreplica_s3 r4 ibias r3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xreplica_s4 r5 ibias r4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xreplica_s5 r6 ibias r5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xreplica_s6 r7 ibias r6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xreplica_s7 r8 ibias r7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xreplica_s8 r9 ibias r8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
xreplica_s9 gate_r ibias r9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9 ; ten in series, 0.25 nA
xreplica gate_r gate_r out out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 mult=992 m=992 ; 19840 times a half
xhalf_a1 out gate_pr a1 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_a2 a1 gate_pr a2 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_a3 a2 gate_pr a3 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_a4 a3 gate_pr a4 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_a5 a4 gate_pr a5 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_a6 a5 gate_pr a6 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_a7 a6 gate_pr a7 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_a8 a7 gate_pr a8 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_a9 a8 gate_pr a9 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_a10 a9 gate_pr a10 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_a11 a10 gate_pr a11 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_a12 a11 gate_pr a12 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_a13 a12 gate_pr a13 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_a14 a13 gate_pr a14 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_a15 a14 gate_pr a15 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_a16 a15 gate_pr a16 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_a17 a16 gate_pr a17 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_a18 a17 gate_pr a18 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_a19 a18 gate_pr a19 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_a20 a19 gate_pr middle out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_b1 middle gate_pr b1 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_b2 b1 gate_pr b2 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_b3 b2 gate_pr b3 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_b4 b3 gate_pr b4 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_b5 b4 gate_pr b5 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_b6 b5 gate_pr b6 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_b7 b6 gate_pr b7 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_b8 b7 gate_pr b8 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_b9 b8 gate_pr b9 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_b10 b9 gate_pr b10 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_b11 b10 gate_pr b11 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_b12 b11 gate_pr b12 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_b13 b12 gate_pr b13 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_b14 b13 gate_pr b14 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_b15 b14 gate_pr b15 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_b16 b15 gate_pr b16 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_b17 b16 gate_pr b17 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_b18 b17 gate_pr b18 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_b19 b18 gate_pr b19 out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xhalf_b20 b19 gate_pr sum out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84

* STRING GATE FILTER
xgate_filter gate_pr gate_r gate_r gate_r sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; off, n-well at gate_r
xgate_set gate_r rst gate_pr gate_r sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; isolated p-well at gate_r
xgate_cap gate_pr vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 ; 4 pF

* VCM LOWPASS
* A string like one half of the feedback pair (about 2 TOhm at every corner), on the same gate. An off
* device would spread over four decades between corners and leaves plus without a DC path that the
* operating-point solver can find at slow_cold.
xlowpass1 vcm gate_pr l1 vcm sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; isolated p-wells at vcm
xlowpass2 l1 gate_pr l2 vcm sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlowpass3 l2 gate_pr l3 vcm sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlowpass4 l3 gate_pr l4 vcm sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlowpass5 l4 gate_pr l5 vcm sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlowpass6 l5 gate_pr l6 vcm sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlowpass7 l6 gate_pr l7 vcm sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlowpass8 l7 gate_pr l8 vcm sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlowpass9 l8 gate_pr l9 vcm sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlowpass10 l9 gate_pr l10 vcm sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlowpass11 l10 gate_pr l11 vcm sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlowpass12 l11 gate_pr l12 vcm sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlowpass13 l12 gate_pr l13 vcm sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlowpass14 l13 gate_pr l14 vcm sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlowpass15 l14 gate_pr l15 vcm sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlowpass16 l15 gate_pr l16 vcm sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlowpass17 l16 gate_pr l17 vcm sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlowpass18 l17 gate_pr l18 vcm sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlowpass19 l18 gate_pr l19 vcm sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlowpass20 l19 gate_pr plus vcm sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xlowpass_cap plus vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 ; 20 pF
xbypass vcm rst plus vcm sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.68 ps=2.68 ; isolated p-well at vcm
* The dummy takes back the half channel that the bypass leaves on plus at release.
xbypass_dummy plus rstb plus vcm sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* INPUT PSEUDO-RESISTOR
xinput_leak inp vss vss vss sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; off, n-well at vss

* WIRE ESTIMATES
cw_sum sum vss 10f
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
cw_middle middle vss 2f
cw_ibias ibias vss 5f
* series stacks
cw_r1 r1 vss 1f
cw_r2 r2 vss 1f
cw_r3 r3 vss 1f
cw_r4 r4 vss 1f
cw_r5 r5 vss 1f
cw_r6 r6 vss 1f
cw_r7 r7 vss 1f
cw_r8 r8 vss 1f
cw_r9 r9 vss 1f
cw_a1 a1 vss 1f
cw_a2 a2 vss 1f
cw_a3 a3 vss 1f
cw_a4 a4 vss 1f
cw_a5 a5 vss 1f
cw_a6 a6 vss 1f
cw_a7 a7 vss 1f
cw_a8 a8 vss 1f
cw_a9 a9 vss 1f
cw_a10 a10 vss 1f
cw_a11 a11 vss 1f
cw_a12 a12 vss 1f
cw_a13 a13 vss 1f
cw_a14 a14 vss 1f
cw_a15 a15 vss 1f
cw_a16 a16 vss 1f
cw_a17 a17 vss 1f
cw_a18 a18 vss 1f
cw_a19 a19 vss 1f
cw_b1 b1 vss 1f
cw_b2 b2 vss 1f
cw_b3 b3 vss 1f
cw_b4 b4 vss 1f
cw_b5 b5 vss 1f
cw_b6 b6 vss 1f
cw_b7 b7 vss 1f
cw_b8 b8 vss 1f
cw_b9 b9 vss 1f
cw_b10 b10 vss 1f
cw_b11 b11 vss 1f
cw_b12 b12 vss 1f
cw_b13 b13 vss 1f
cw_b14 b14 vss 1f
cw_b15 b15 vss 1f
cw_b16 b16 vss 1f
cw_b17 b17 vss 1f
cw_b18 b18 vss 1f
cw_b19 b19 vss 1f
cw_l1 l1 vss 1f
cw_l2 l2 vss 1f
cw_l3 l3 vss 1f
cw_l4 l4 vss 1f
cw_l5 l5 vss 1f
cw_l6 l6 vss 1f
cw_l7 l7 vss 1f
cw_l8 l8 vss 1f
cw_l9 l9 vss 1f
cw_l10 l10 vss 1f
cw_l11 l11 vss 1f
cw_l12 l12 vss 1f
cw_l13 l13 vss 1f
cw_l14 l14 vss 1f
cw_l15 l15 vss 1f
cw_l16 l16 vss 1f
cw_l17 l17 vss 1f
cw_l18 l18 vss 1f
cw_l19 l19 vss 1f
.ends preamp_core
