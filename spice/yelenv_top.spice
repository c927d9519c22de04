* yelenv_top: bias, core, kit buffers at the logic interface, and the calibration logic
.include yelenv_logic.spice

.subckt yelenv_top VDD VSS RFP RFN IREF EN CAL_EN CLK DOUT READY VO VAV GNDRF
XBIAS RFP RFN VB G1 G2 VSS yelenv_bias
XCORE VDD VSS GNDRF G1 G2 VB VO VAV IREF EN CALA TRIMA4 TRIMA3 TRIMA2 TRIMA1 TRIMA0 DOUTA yelenv_core

* input buffers
XBCLK CLK VSS VSS VDD VDD CLKB sky130_fd_sc_hd__buf_1
XBEN EN VSS VSS VDD VDD ENB sky130_fd_sc_hd__buf_1
XBCEN CAL_EN VSS VSS VDD VDD CALENB sky130_fd_sc_hd__buf_1

* comparator decision to the logic and to DOUT
* DOUT stays low until the code is final, so the host never sees the search's decisions.
* READY is low while EN is low, which holds DOUT low then too.
XBCMP DOUTA VSS VSS VDD VDD COMP sky130_fd_sc_hd__buf_2
XDOUT COMP READYD VSS VSS VDD VDD DOUT sky130_fd_sc_hd__and2_1

XLOGIC VDD VSS CLKB ENB CALENB COMP TRIMD0 TRIMD1 TRIMD2 TRIMD3 TRIMD4 CALD READYD yelenv_logic

* logic outputs to the DAC, the bypass and the pin
XBT0 TRIMD0 VSS VSS VDD VDD TRIMA0 sky130_fd_sc_hd__buf_1
XBT1 TRIMD1 VSS VSS VDD VDD TRIMA1 sky130_fd_sc_hd__buf_1
XBT2 TRIMD2 VSS VSS VDD VDD TRIMA2 sky130_fd_sc_hd__buf_1
XBT3 TRIMD3 VSS VSS VDD VDD TRIMA3 sky130_fd_sc_hd__buf_1
XBT4 TRIMD4 VSS VSS VDD VDD TRIMA4 sky130_fd_sc_hd__buf_1
XBCAL CALD VSS VSS VDD VDD CALA sky130_fd_sc_hd__buf_1
XBRDY READYD VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_1
.ends yelenv_top
