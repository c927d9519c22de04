* yelenv_vref: PMOS reference diode and the NMOS bias line
.subckt yelenv_vref VDD VSS IREF EN NB

* reference diode, IREF = 100 nA gives VREF at its gate
* 10 nA/um (gm/ID 18.5) keeps VSG near 0.8 V, so VREF stays near 0.7 V at ss, 1.62 V, -20 C
XMR IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1

* NB line, 2.5 IREF into an NMOS diode
* W/L 5 at 250 nA, the unit that the comparator tail and the DAC copy
XMP NBS IREF VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 nf=1
XMPS NB ENB NBS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMN NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1

* power-down clamp
XMNC NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
.ends yelenv_vref
