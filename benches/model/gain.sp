* yelenv model bench: conversion gain on transistors, h = 10 %, 200 mV, 1 MHz square modulation
.include sources.spice

.param vdd=1.8
.param h=0.1 fmod=1e6 amp=0.2 fcarrier=915e6 facquire={fcarrier/20}
.param tswitch=14.3u window_from=16u window_to=20u tend=20.05u
.csparam h_value = {h}
.csparam fmod_value = {fmod}
.csparam amp_value = {amp}
.csparam fcarrier_value = {fcarrier}
.csparam from_value = {window_from}
.csparam to_value = {window_to}

vdd vdd 0 {vdd}
ven en 0 {vdd}

ibr vdd nbr 100n
XNBR nbr nbr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XNIR iref nbr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

vt4 t4 0 {vdd}
vt0 t0 0 0

* CAL high for the first 6 us: the error amplifier's start-up boost takes VB to the carrier's
* settled state, and the loop then settles in reception.
vcal cals 0 pwl(0 {vdd} 6.25u {vdd} 6.255u 0)
XBCAL cals 0 0 vdd vdd cal sky130_fd_sc_hd__buf_1

* carrier on at 0.2 us, square modulation with 50 ns edges
vlev lev 0 pwl(0 0 0.2u 0 1.2u {amp})
vmod mod 0 pulse(1 {1-h} {0.5/fmod} 50n 50n {0.5/fmod-50n} {1/fmod})

* The loop settles on a carrier of a twentieth of 915 MHz, which takes a seventeenth of the time
* points, and the carrier switches to 915 MHz, phase continuous, 1.7 us before the window.
bsp sp 0 v = 0.5*v(lev)*v(mod)*sin(2*pi*(time < tswitch ? facquire*time : facquire*tswitch + fcarrier*(time-tswitch)))
bsn sn 0 v = -0.5*v(lev)*v(mod)*sin(2*pi*(time < tswitch ? facquire*time : facquire*tswitch + fcarrier*(time-tswitch)))
rsp sp rfp 100
rsn sn rfn 100
vgndrf gndrf 0 0

XBIAS rfp rfn vb g1 g2 0 yelenv_bias
XCORE vdd 0 gndrf g1 g2 vb vo vav iref en cal t4 t0 t0 t0 t0 douta yelenv_core
XLD douta 0 0 vdd vdd dout sky130_fd_sc_hd__buf_2

* Trapezoidal integration at a 200 ps cap, as in the envelope bench. Without a cap the swing
* read 0.55 dB low at tt (design notes, The model bench's transistor run).
.option method=trap
.tran 1n {tend} {window_from-1u} 200p

.control
set num_threads=1
save v(vo) v(vb) i(vgndrf)
run
let vo = v(vo)
let vb = v(vb)
let iav = i(vgndrf)
set wr_singlescale
set wr_vecnames
wrdata gain.dat vo iav vb
echo "f_carrier_hz = $&fcarrier_value" > gain.params
echo "f_mod_hz = $&fmod_value" >> gain.params
echo "h = $&h_value" >> gain.params
echo "amp_v = $&amp_value" >> gain.params
echo "from_s = $&from_value" >> gain.params
echo "to_s = $&to_value" >> gain.params
.endc
.end
