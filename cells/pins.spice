.subckt pins vdd vss pd_in rst_in fast_in pd pdb rst rstb fast fastb

* PD
xpd1p pdb pd_in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.7 ps=2.7
xpd1n pdb pd_in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8
xpd2p pd pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.7 ps=2.7
xpd2n pd pdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8

* RST
xrs1p rstb rst_in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.7 ps=2.7
xrs1n rstb rst_in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8
xrs2p rst rstb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.7 ps=2.7
xrs2n rst rstb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8

* FAST
xfs1p fastb fast_in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.7 ps=2.7
xfs1n fastb fast_in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8
xfs2p fast fastb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.7 ps=2.7
xfs2n fast fastb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.8 ps=1.8

* WIRE ESTIMATES
cw1 pdb vss 5f
cw2 pd vss 20f
cw3 rstb vss 5f
cw4 rst vss 20f
cw5 fastb vss 5f
cw6 fast vss 10f
.ends
