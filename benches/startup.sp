* yelenv startup bench: carrier off, EN rises at 2 us, calibration and bias loop settle
.include ../spice/yelenv_top.spice

.param vdd=1.8
.csparam vdd_value = {vdd}

vdd vdd 0 {vdd}

* IREF through a kit NMOS mirror
ibr vdd nbr 100n
XNBR nbr nbr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XNIR iref nbr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* host signals behind 1 kohm, 5 ns edges
ven ens 0 pulse(0 {vdd} 2u 5n 5n 1 2)
rven ens en 1k
vcalen calens 0 {vdd}
rvcalen calens cal_en 1k
vclk clks 0 pulse(0 {vdd} 0.3u 5n 5n 495n 1u)
rvclk clks clk 1k

* carrier off, 100 ohm a side
rsp rfp 0 100
rsn rfn 0 100
vgndrf gndrf 0 0

XTOP vdd 0 rfp rfn iref en cal_en clk dout ready vo vav gndrf yelenv_top

* host loads
XLD dout 0 0 vdd vdd dout_host sky130_fd_sc_hd__buf_1
XLR ready 0 0 vdd vdd ready_host sky130_fd_sc_hd__buf_1

.control
* one thread a run, since signoff runs the benches side by side
set num_threads=1
save v(en) v(ready) v(xtop.vb)
tran 10n 200u
let en = v(en)
let ready = v(ready)
let vb = v(xtop.vb)
set wr_singlescale
set wr_vecnames
wrdata startup.dat en ready vb
echo "t_ref_s = 200e-6" > startup.params
echo "vdd = $&vdd_value" >> startup.params
meas tran vb_final_v find vb at=199u
.endc
.end
