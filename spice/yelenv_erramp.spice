* yelenv_erramp: subthreshold 5T error amplifier, VB = A (VAV - VREF)
.subckt yelenv_erramp VDD VSS VAV VREF VB EN CAL

* tail, 0.4 IREF
XMT TAIL VREF TS VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMTS TS ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* start-up boost during CAL, 7 x the tail
* 320 nA into CC slews VB by 80 mV/us, and the loop crosses near 125 kHz, well under f_hp
XMB TAIL VREF BS VDD sky130_fd_pr__pfet_01v8 w=28 l=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1
XMBS BS CALB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* input pair, + on the diode side
* 0.1 nA/um (gm/ID 22) against the reference diode's 10, so the tail keeps 150 mV at ss, 1.62 V, -20 C
XP1 DA VAV TAIL VDD sky130_fd_pr__pfet_01v8 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58 nf=1
XP2 VB VREF TAIL VDD sky130_fd_pr__pfet_01v8 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58 nf=1

* mirror load, L = 4 for gm/gds near 290, which with the pair gives 42 dB
XN1 DA DA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XN2 VB DA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* compensation, 4 pF to VSS
* unity gain near 25 kHz in reception (f_hp/35), so the lobe in a run stays under half the half window
XCC VB VSS sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

* power-down clamp and control inverters
XNC VB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XIEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XIEP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
XICN CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XICP CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
.ends yelenv_erramp
