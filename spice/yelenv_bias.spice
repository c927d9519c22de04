* yelenv_bias: input coupling and gate bias
.subckt yelenv_bias RFP RFN VB G1 G2 VSS

* coupling, 0.5 pF
* 348 ohm at 915 MHz against a gate of about 50 fF, so 90 % of the carrier reaches the gate
XCB1 G1 RFP sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCB2 G2 RFN sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* gate bias, 100 kohm (308 squares)
* RB with CB and the gate is a pole near 2.9 MHz, above ten times the loop's unity gain even with the start-up boost
XRB1 G1 VB VSS sky130_fd_pr__res_high_po w=0.35 l=108
XRB2 G2 VB VSS sky130_fd_pr__res_high_po w=0.35 l=108
.ends yelenv_bias
