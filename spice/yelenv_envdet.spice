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

* RM, 400 kohm (1234 squares)
* pulse at h = 20 %, 200 mV: 80 mV at ff, 1.98 V, 70 C, over twice the 35 mV half window
XRM VO VAV VSS sky130_fd_pr__res_high_po w=0.35 l=432

* CM, 3 x 1.46 pF to VDD
* returned to VDD so that M3's gate follows its source on a supply step
* f_hp = gm3/(2 pi CM) near 0.9 MHz, and the loop's lobe scales with RM x CM
XCM1 VAV VDD sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCM2 VAV VDD sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCM3 VAV VDD sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* calibration short, VO to VAV
* At VDD 1.62 V with VAV near mid-rail both halves are barely on (fs, -20 C), so they are wide:
* 7.5 kohm at worst over the five process corners, -20 to 70 C and both supplies, under RM/50.
XTN VO CAL VAV VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
XTP VO CALB VAV VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
XIN CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XIP CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
.ends yelenv_envdet
