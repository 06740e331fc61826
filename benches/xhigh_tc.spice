* RES_XHIGH_PO TEMPERATURE COEFFICIENT
* The kit's body resistor depends on its own voltage, so ngspice treats it as behavioural and drops
* tc1 and tc2. The factor below scales the body length of every res_xhigh_po in build/sim before the
* deck's own analyses run. tc1 and tc2 are the kit's resbody values.
.param xhigh_tcf = 1
Rxhigh_rs xhigh_rs 0 {sw_sky130_fd_pr__res_xhigh_po_rs}
.control
let xhigh_dt = $temp - 25
let xhigh_rs = @rxhigh_rs[resistance]
let xhigh_tcf = 1 + (-1.47e-3 - 5e-7*xhigh_rs)*xhigh_dt + 2.7e-6*xhigh_dt*xhigh_dt
alterparam xhigh_tcf = $&xhigh_tcf
reset
.endc
