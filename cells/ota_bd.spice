.subckt ota_bd vdd vss inp inn out ibias pd pdb

* BIAS
* The 10 nA from ibias is split ten ways, so each tail carries 1 nA.
xmb ibias ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 m=10 ad=0.5 as=0.5 pd=3 ps=3   $ diode, 10 units
xmt1 s1 ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.5 as=0.5 pd=3 ps=3      $ 1 nA tail unit
xmt2 s2 ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.5 as=0.5 pd=3 ps=3

* INPUT PAIR
* Each n-well is tied to the partner's source, so the bulk works against the gate and the
* pair degenerates through both terminals. The two devices need separate wells.
xm1 d1 inp s1 s2 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17             $ weak inversion
xm2 d2 inn s2 s1 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17
xrs s1 s2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=23500                                  $ source degeneration, about 170 MOhm

* NMOS MIRRORS
* Five parallel diode units against six in series divide the output current by 30.
xmn1 d1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 m=5 ad=1 as=1 pd=5 ps=5
xmn3a out d1 n3a vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5            $ series stack, sinks out
xmn3b n3a d1 n3b vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xmn3c n3b d1 n3c vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xmn3d n3c d1 n3d vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xmn3e n3d d1 n3e vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xmn3f n3e d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xmn2 d2 d2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 m=5 ad=1 as=1 pd=5 ps=5
xmn4a pg d2 n4a vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5             $ series stack, feeds PMOS mirror
xmn4b n4a d2 n4b vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xmn4c n4b d2 n4c vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xmn4d n4c d2 n4d vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xmn4e n4d d2 n4e vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xmn4f n4e d2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5

* PMOS OUTPUT MIRROR
* These devices lose about 8% of current per volt of Vsd in weak inversion at any length, so both
* sides are cascoded. The cascode bias comes from a diode pair whose upper device sits in its own
* well, so the body effect of the cascodes leaves about Vsg/n across the mirror devices.
xmp3 c3 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.5 as=0.5 pd=3 ps=3          $ mirror input
xmpc3 pg vc c3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84              $ cascode
xmp4 c4 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.5 as=0.5 pd=3 ps=3          $ mirror output
xmpc4 out vc c4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84             $ cascode
xmv1 v1 v1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.5 as=0.5 pd=3 ps=3          $ copies mirror device
xmv2 vc vc v1 v1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84                $ own well, no body effect
xmnv vc d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.25 as=0.25 pd=2 ps=2     $ about 20 pA

* POWER-DOWN CLAMPS
xcb ibias pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xcp pg pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xcn1 d1 pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xcn2 d2 pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

.ends
