* yelenv core bench: the bias loop's current on the core alone, carrier off
.param vdd=1.8

vdd vdd 0 {vdd}
ven en 0 {vdd}

* IREF through a kit NMOS mirror
ibr vdd nbr 100n
XNBR nbr nbr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XNIR iref nbr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* mid-scale trim, CAL low
vt4 t4 0 {vdd}
vt0 t0 0 0

* With the carrier off no current flows in the bias resistors, so the gates sit on VB.
vg1 g1 vb 0
vg2 g2 vb 0
vgndrf gndrf 0 0

XCORE vdd 0 gndrf g1 g2 vb vo vav iref en 0 t4 t0 t0 t0 t0 douta yelenv_core
XLD douta 0 0 vdd vdd dout sky130_fd_sc_hd__buf_2

* reference diode copy, for the loop's offset
ir2 vref2 0 100n
XMR2 vref2 vref2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1

.control
* one thread a run, since signoff runs the benches side by side
set num_threads=1
tran 10n 40u
meas tran iav avg i(vgndrf) from=30u to=40u
meas tran vav_v avg v(vav) from=30u to=40u
meas tran vref_v avg v(vref2) from=30u to=40u
meas tran vb_v avg v(vb) from=30u to=40u
let iav_ua = iav*1e6
let loop_offset_mv = (vav_v - vref_v)*1e3
print iav_ua loop_offset_mv vb_v
.endc
.end
