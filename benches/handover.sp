* yelenv hand-over bench: calibration under a steady carrier, then data that opens with a falling edge
.include ../spice/yelenv_top.spice

.param vdd=1.8
.param h=0.2 bitrate=2e6 amp=0.2 fcarrier=915e6 facquire={fcarrier/20}
.param tbit={1/bitrate} tswitch=44u tdata=52u tend={tdata+8*tbit+0.1u}
.csparam vdd_value = {vdd}
.csparam tbit_value = {tbit}
.csparam tdata_value = {tdata}

* IP supply, and a separate one for the bench's own reference and loads
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* IREF through a kit NMOS mirror
ibr vbench nbr 100n
XNBR nbr nbr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XNIR iref nbr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* host signals behind 1 kohm, 5 ns edges, EN at 1 us with the carrier already on
ven ens 0 pulse(0 {vdd} 1u 5n 5n 1 2)
rven ens en 1k
vcalen calens 0 {vdd}
rvcalen calens cal_en 1k
vclk clks 0 pulse(0 {vdd} 0.3u 5n 5n 495n 1u)
rvclk clks clk 1k

* envelope: the full carrier from 0.2 us, then 8 bits (0 1 0 0 1 1 0 1) from tdata, edges of a tenth of a bit
* The calibration runs on a twentieth of the carrier frequency, which sets the same rectified
* current in far fewer time points; the carrier steps to 915 MHz, phase continuous, at tswitch,
* before CAL falls.
vdata env 0 pwl(0 0 0.2u 0 0.25u {amp} {tdata} {amp} {tdata+0.1*tbit} {amp*(1-h)}
+ {tdata+tbit} {amp*(1-h)} {tdata+1.1*tbit} {amp} {tdata+2*tbit} {amp} {tdata+2.1*tbit} {amp*(1-h)}
+ {tdata+4*tbit} {amp*(1-h)} {tdata+4.1*tbit} {amp} {tdata+6*tbit} {amp} {tdata+6.1*tbit} {amp*(1-h)}
+ {tdata+7*tbit} {amp*(1-h)} {tdata+7.1*tbit} {amp})

* differential carrier, 100 ohm a side
bsp sp 0 v = 0.5*v(env)*sin(2*pi*(time < tswitch ? facquire*time : facquire*tswitch + fcarrier*(time-tswitch)))
bsn sn 0 v = -0.5*v(env)*sin(2*pi*(time < tswitch ? facquire*time : facquire*tswitch + fcarrier*(time-tswitch)))
rsp sp rfp 100
rsn sn rfn 100
vgndrf gndrf 0 0

XTOP vdd 0 rfp rfn iref en cal_en clk dout ready vo vav gndrf yelenv_top

* host loads
XLD dout 0 0 vbench vbench dout_host sky130_fd_sc_hd__buf_1
XLR ready 0 0 vbench vbench ready_host sky130_fd_sc_hd__buf_1

* Trapezoidal integration and no step cap of our own, as in the decode bench
.option method=trap
.tran 10n {tend} 30u

.control
* one thread a run, since signoff runs the benches side by side
set num_threads=1
save v(dout) v(ready) v(vo) v(vav)
run
let dout = v(dout)
let ready = v(ready)
let vdiff = v(vo)-v(vav)
set wr_singlescale
set wr_vecnames
wrdata handover.dat dout ready vdiff
echo "bit_s = $&tbit_value" > handover.params
echo "t_data_s = $&tdata_value" >> handover.params
echo "n_bits = 8" >> handover.params
echo "vdd = $&vdd_value" >> handover.params
.endc
.end
