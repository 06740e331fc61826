* RES_XHIGH_PO TEMPERATURE COEFFICIENT FOR A BENCH'S OWN RESISTOR
* The kit's body resistor depends on its own voltage, so ngspice treats it as behavioural and drops
* tc1 and tc2. A bench that places a res_xhigh_po of its own scales its body length by xhigh_tcf,
* which this sets from the run's temperature before the deck's analyses; tc1 and tc2 are the kit's
* resbody values. The cells' own resistors are drawn linear in build/sim (scripts/sim_netlist.py).
.param xhigh_tcf = 1
Rxhigh_rs xhigh_rs 0 {sw_sky130_fd_pr__res_xhigh_po_rs}
.control
let xhigh_dt = $temp - 25
let xhigh_rs = @rxhigh_rs[resistance]
let xhigh_tcf = 1 + (-1.47e-3 - 5e-7*xhigh_rs)*xhigh_dt + 2.7e-6*xhigh_dt*xhigh_dt
alterparam xhigh_tcf = $&xhigh_tcf
reset
.endc
