* yelenv_schmitt: current-regenerative Schmitt comparator (Yuan, Current regenerative Schmitt triggers with tunable hysteresis, MWSCAS 2009)
.subckt yelenv_schmitt VDD VSS INP INN NB CAL NL NR OUT

* tail, 10 x 250 nA from NB
* The tail current pays for the gate area of the L = 3.5 load units and the four-unit output stage.
* XMT9 is switched off while CAL is high, so the pair runs at 0.9 of its current and the trim step
* with CAL high matches the step in reception, where the trip points' unbalanced currents raise it.
XMT0 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1  $ same W/L as the NB diode, gm/ID 23 at 25 nA/um
XMT1 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMT2 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMT3 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMT4 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMT5 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMT6 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMT7 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMT8 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMT9 TS NB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
XMTS TAIL CALB TS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* input pair
XM1 NL INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  $ gm/ID 21 at 1.2 uA; 4 um2 (2.4 mV sigma of dVT, trimmed) for half the gate load on VO
XM2 NR INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* load units, all W = 0.5 L = 3.5
* The kit's narrow-width bins give a W = 0.5 device about twice the current per micron of a W = 2
* one, so every load and the output stage are built from the same unit and the ratios are counts.
* L = 3.5 at about 125 nA a unit puts the units near gm/ID 10 with 4.4 mV of threshold sigma, which
* keeps their share of the shift between CAL and reception small and the gain in CAL high. With the
* same pair, L = 4 was 11 % slower on the block bench (165 against 148 ns at 20 mV of overdrive) for
* a shift sigma of 0.38 against 0.42 mV over 20 samples.

* diode loads, 4 units
XMDL0 NL NL VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=3.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1  $ 250 nA/um, near gm/ID 10 with the narrow-width bins
XMDL1 NL NL VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=3.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMDL2 NL NL VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=3.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMDL3 NL NL VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=3.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMDR0 NR NR VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=3.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMDR1 NR NR VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=3.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMDR2 NR NR VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=3.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMDR3 NR NR VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=3.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1

* cross-coupled loads, fixed part, 5 units
XMXL0 NL NR VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=3.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1  $ ratio 5 / (4 + 2) = 0.83 during CAL
XMXL1 NL NR VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=3.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMXL2 NL NR VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=3.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMXL3 NL NR VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=3.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMXL4 NL NR VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=3.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMXR0 NR NL VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=3.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMXR1 NR NL VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=3.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMXR2 NR NL VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=3.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMXR3 NR NL VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=3.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMXR4 NR NL VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=3.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1

* hysteresis units, 2 units, cross-coupled in reception and diodes while CAL is high
* Each unit carries the same current at balance in both modes, so its mismatch hardly moves the centre
* when CAL falls. Only the gates move, through the switches below. Switching the units off instead
* would leave their full mismatch in the centre shift.
XMUL0 NL GL VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=3.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1  $ ratio (5 + 2) / 4 = 1.75 in reception
XMUL1 NL GL VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=3.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMUR0 NR GR VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=3.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMUR1 NR GR VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=3.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMGLX GL CALB NR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  $ gate switches, no DC current
XMGLD GL CAL NL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMGRX GR CALB NL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMGRD GR CAL NR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* CAL complement
XMICALN CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMICALP CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* release clamps
* The released load node would otherwise rise to VDD, and slewing it back down set the delay. Each clamp
* carries the excess cross-coupled current only while the stage is latched, and that current is zero at
* a trip point, so the window stays where the loads put it.
XMCL NL NL NR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1  $ VGS 0.52 V at 100 nA/um before body effect, short L for little gate charge
XMCR NR NR NL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* output stage
XMOL0 O1 NL VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=3.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1  $ four load units, about 500 nA at balance; their mismatch enters the CAL threshold alone
XMOL1 O1 NL VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=3.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMOL2 O1 NL VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=3.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMOL3 O1 NL VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=3.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMOR0 ON NR VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=3.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMOR1 ON NR VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=3.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMOR2 ON NR VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=3.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMOR3 ON NR VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=3.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMND ON ON VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  $ 8 um2, its mismatch over the CAL gain is 0.13 mV of shift
XMNM O1 ON VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* output inverters, drive the kit buffer
XMI1N O2 O1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1  $ minimum size, O1 sees only two small gates
XMI1P O2 O1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
XMI2N OUT O2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XMI2P OUT O2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
.ends yelenv_schmitt
