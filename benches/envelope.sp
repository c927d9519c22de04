* yelenv envelope bench: conversion gain and IAV hold at 50, 200 and 500 mV, h = 10 %, 1 MHz square modulation

.param vdd=1.8
.param h=0.1 fmod=1e6 fcarrier=915e6 tmax=200p
.param amp1=0.05 amp2=0.2 amp3=0.5
.param t2=20u t3=40u tend=60.5u
.param from1=16u to1=20u from2=36u to2=40u from3=56u to3=60u
.csparam vdd_value = {vdd}
.csparam h_value = {h}
.csparam fmod_value = {fmod}
.csparam fcarrier_value = {fcarrier}
.csparam amp1_value = {amp1}
.csparam amp2_value = {amp2}
.csparam amp3_value = {amp3}
.csparam from1_value = {from1}
.csparam to1_value = {to1}
.csparam from2_value = {from2}
.csparam to2_value = {to2}
.csparam from3_value = {from3}
.csparam to3_value = {to3}

vdd vdd 0 {vdd}
ven en 0 {vdd}

* IREF through a kit NMOS mirror
ibr vdd nbr 100n
XNBR nbr nbr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XNIR iref nbr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* mid-scale trim
vt4 t4 0 {vdd}
vt0 t0 0 0

* CAL high for the first 6 us of each level, then low
* The error amplifier's start-up boost brings VB to each level's settled state in a few us. In
* reception the loop alone slews VB by 10 mV/us and settles on a 6 us time constant, which would
* leave VB still moving in the windows.
* The CAL edges sit 0.25 us after the level and modulation edges: breakpoints on one instant
* stop a run with "timestep too small".
vcal cals 0 pwl(0 {vdd} 6.25u {vdd} 6.255u 0 {t2+0.25u} 0 {t2+0.255u} {vdd} {t2+6.25u} {vdd} {t2+6.255u} 0
+ {t3+0.25u} 0 {t3+0.255u} {vdd} {t3+6.25u} {vdd} {t3+6.255u} 0)
XBCAL cals 0 0 vdd vdd cal sky130_fd_sc_hd__buf_1

* carrier level, rising in steps of 1 us at the start of each level
vlev lev 0 pwl(0 0 0.2u {amp1} {t2} {amp1} {t2+1u} {amp2} {t3} {amp2} {t3+1u} {amp3})
* square modulation with 50 ns edges
vmod mod 0 pulse(1 {1-h} {0.5/fmod} 50n 50n {0.5/fmod-50n} {1/fmod})

* differential carrier, 100 ohm a side
bsp sp 0 v = 0.5*v(lev)*v(mod)*sin(2*pi*fcarrier*time)
bsn sn 0 v = -0.5*v(lev)*v(mod)*sin(2*pi*fcarrier*time)
rsp sp rfp 100
rsn sn rfn 100
vgndrf gndrf 0 0

XBIAS rfp rfn vb g1 g2 0 yelenv_bias
XCORE vdd 0 gndrf g1 g2 vb vo vav iref en cal t4 t0 t0 t0 t0 douta yelenv_core
XLD douta 0 0 vdd vdd dout sky130_fd_sc_hd__buf_2

* Trapezoidal integration at a 200 ps cap reads the pulses of VO - VAV within 0.4 mV of a
* 50 ps reference, with half the time points of Gear at 97 ps (design notes, Accuracy of the
* carrier step).
.option method=trap
.tran 1n {tend} {from1-1u} {tmax}

.control
* one thread a run, since signoff runs the benches side by side
set num_threads=1
save v(vo) v(vb) i(vgndrf)
run
let vo = v(vo)
let vb = v(vb)
let iav = i(vgndrf)
set wr_singlescale
set wr_vecnames
wrdata envelope.dat vo iav vb
echo "f_carrier_hz = $&fcarrier_value" > envelope.params
echo "f_mod_hz = $&fmod_value" >> envelope.params
echo "h = $&h_value" >> envelope.params
echo "amp_1_v = $&amp1_value" >> envelope.params
echo "from_1_s = $&from1_value" >> envelope.params
echo "to_1_s = $&to1_value" >> envelope.params
echo "amp_2_v = $&amp2_value" >> envelope.params
echo "from_2_s = $&from2_value" >> envelope.params
echo "to_2_s = $&to2_value" >> envelope.params
echo "amp_3_v = $&amp3_value" >> envelope.params
echo "from_3_s = $&from3_value" >> envelope.params
echo "to_3_s = $&to3_value" >> envelope.params
.endc
.end
