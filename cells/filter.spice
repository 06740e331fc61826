.subckt filter vdd vss in out lp vref ib1 ib2 ib3 ib4 pd pdb rst rstb

* TRANSCONDUCTORS
xgin vdd vss in vref out ib1 pd pdb ota_bd               $ input
xgfb vdd vss vref lp out ib2 pd pdb ota_bd               $ lowpass feedback
xgdamp vdd vss vref out out ib3 pd pdb ota_bd            $ damping
xgint vdd vss out vref lp ib4 pd pdb ota_bd              $ lowpass integrator

* INTEGRATING CAPACITORS
* C2 is stacked as one capacitor on each MIM layer pair, 28 times the total on out.
xc1 out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30                       $ 1.81 pF, plus about 0.35 pF of extracted loads
xc2a lp vss sky130_fd_pr__cap_mim_m3_1 w=124 l=124                     $ 30.8 pF
xc2b lp vss sky130_fd_pr__cap_mim_m3_2 w=124 l=124                     $ 30.8 pF

* PRECHARGE SWITCHES
* Each NMOS sits in an isolated p-well tied to vref, so neither junction on out or lp is biased.
xsw1 out rst vref vref sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xsw2 lp rst vref vref sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* WIRE ESTIMATES
cw1 out vss 20f
cw2 lp vss 20f
cw3 vref vss 10f
cw4 in vss 5f
.ends
