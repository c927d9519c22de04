* yelenv_trimdac: 5-bit offset-binary current DAC on the comparator's load nodes
.subckt yelenv_trimdac VDD VSS NB T0 T1 T2 T3 T4 CAL NL NR

* complements of the code and CAL
XMIT0N T0B T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  $ minimum size, one switch gate to drive
XMIT0P T0B T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMIT1N T1B T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMIT1P T1B T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMIT2N T2B T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMIT2P T2B T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMIT3N T3B T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMIT3P T3B T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMIT4N T4B T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMIT4P T4B T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMICALN CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMICALP CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* Each unit is two stacked W = 1.65 L = 4 devices (about W/L 0.21), about 9 nA from NB at tt,
* which puts the LSB near 1.1 mV against the gm of the 2.5 uA tail, a range of about eight sigma
* of the raw offset either side.
* The stack keeps the width well away from the narrow-width region, so the unit tracks the
* W = 10 NB diode over the corners. Bit i sinks 2^i units from NL when Ti is high, else from NR.
* The stack's upper device holds the unit's current against the swing of NL and NR. The units of
* a bit share their middle node Ki: equal stacks in parallel hold it at one voltage anyway.

* bit 0
XMU0_0A C0 NB K0_0 VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1  $ 5.5 nA/um, weak inversion, 6.6 um2 each
XMU0_0B K0_0 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMS0L NL T0 C0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  $ steering switch, L 0.5 for low leakage at ff 70 C
XMS0R NR T0B C0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* bit 1
XMU1_0A C1 NB K1 VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU1_0B K1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU1_1A C1 NB K1 VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU1_1B K1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMS1L NL T1 C1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMS1R NR T1B C1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* bit 2
XMU2_0A C2 NB K2 VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU2_0B K2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU2_1A C2 NB K2 VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU2_1B K2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU2_2A C2 NB K2 VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU2_2B K2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU2_3A C2 NB K2 VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU2_3B K2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMS2L NL T2 C2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMS2R NR T2B C2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* bit 3
XMU3_0A C3 NB K3 VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU3_0B K3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU3_1A C3 NB K3 VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU3_1B K3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU3_2A C3 NB K3 VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU3_2B K3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU3_3A C3 NB K3 VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU3_3B K3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU3_4A C3 NB K3 VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU3_4B K3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU3_5A C3 NB K3 VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU3_5B K3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU3_6A C3 NB K3 VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU3_6B K3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU3_7A C3 NB K3 VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU3_7B K3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMS3L NL T3 C3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMS3R NR T3B C3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* bit 4
XMU4_0A C4 NB K4 VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU4_0B K4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU4_1A C4 NB K4 VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU4_1B K4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU4_2A C4 NB K4 VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU4_2B K4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU4_3A C4 NB K4 VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU4_3B K4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU4_4A C4 NB K4 VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU4_4B K4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU4_5A C4 NB K4 VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU4_5B K4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU4_6A C4 NB K4 VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU4_6B K4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU4_7A C4 NB K4 VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU4_7B K4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU4_8A C4 NB K4 VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU4_8B K4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU4_9A C4 NB K4 VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU4_9B K4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU4_10A C4 NB K4 VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU4_10B K4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU4_11A C4 NB K4 VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU4_11B K4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU4_12A C4 NB K4 VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU4_12B K4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU4_13A C4 NB K4 VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU4_13B K4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU4_14A C4 NB K4 VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU4_14B K4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU4_15A C4 NB K4 VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMU4_15B K4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMS4L NL T4 C4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMS4R NR T4B C4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* half-LSB unit: sinks from NR while CAL is high, else from VDD
* It raises the CAL threshold by half an LSB, so the search's residual lies within +-LSB/2 in reception.
XMUCA CC NB KC VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMUCB KC NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=4 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nf=1
XMSCN NR CAL CC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMSCV VDD CALB CC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
.ends yelenv_trimdac
