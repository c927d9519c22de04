* yelenv_envdet: common-source envelope detector with its RM-CM average
.subckt yelenv_envdet VDD VSS GNDRF G1 G2 VO VAV CAL

* input pair, drains tied so the fundamental cancels
* 75 nA/um with the carrier off (gm/ID 23) and under 20 nA/um at 200 mV (gm/ID 25), in weak
* inversion where the even-order term is strongest
XM1 VO G1 GNDRF VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1  $ gate 50 fF against CB
XM2 VO G2 GNDRF VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1

* load M3, ten fingers of 15 um
* 15 times the reference diode, so IAV = 15 IREF = 1.5 uA at 10 nA/um (gm/ID 18.5, gm3 near 28 uS)
XM3A VO VAV VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
XM3B VO VAV VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
XM3C VO VAV VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
XM3D VO VAV VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
XM3E VO VAV VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
XM3F VO VAV VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
XM3G VO VAV VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
XM3H VO VAV VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
XM3I VO VAV VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1
XM3J VO VAV VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 nf=1

* RM, 250 kohm (770 squares)
* sets the edge pulse to about 0.56 uA x 250 kohm = 140 mV at h = 20 % and 200 mV
XRM VO VAV VSS sky130_fd_pr__res_high_po w=0.35 l=270

* CM, 4 x 1.46 pF to VDD
* returned to VDD so that M3's gate follows its source on a supply step
* with the gates on VAV it puts f_hp = gm3/(2 pi CM) near 0.7 MHz
XCM1 VAV VDD sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCM2 VAV VDD sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCM3 VAV VDD sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCM4 VAV VDD sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* calibration short, VO to VAV
* Both halves conduct at VAV near 1 V, and minimum size keeps the charge kicked into VO small.
XTN VO CAL VAV VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XTP VO CALB VAV VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XIN CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XIP CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
.ends yelenv_envdet
