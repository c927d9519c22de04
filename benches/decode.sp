* yelenv decode bench: calibration, then a preamble and 32 bits of PRBS7 on the carrier
.include ../spice/yelenv_top.spice

.param vdd=1.8
.param h=0.2 bitrate=2e6 amp=0.2 fcarrier=915e6
.param rsupply=1m vstep=0 vripple=0 fripple=1.37e6
.param tbit={1/bitrate} tcarrier=50u
.param tfirst={tcarrier+32*tbit} tend={tcarrier+66*tbit+0.2u}
.csparam vdd_value = {vdd}
.csparam tbit_value = {tbit}
.csparam tfirst_value = {tfirst}
.csparam tlast_value = {tfirst+32*tbit}
.csparam tcarrier_value = {tcarrier}
.csparam fcarrier_value = {fcarrier}

* IP supply behind its source resistance, and a separate one for the bench's own reference and loads
* The supply case steps it by vstep in 50 ns a third of the way into the data, and ripples it at
* fripple, which no bit rate divides.
bvdd vdds 0 v = {vdd} + {vstep} * min(max((time - {tfirst + 10.3*tbit}) / 50n, 0), 1)
+ + {vripple} * sin(2*pi*{fripple}*time)
rvdd vdds vdd {rsupply}
vdd vdd vddi 0
vbench vbench 0 {vdd}

* IREF through a kit NMOS mirror
ibr vbench nbr 100n
XNBR nbr nbr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XNIR iref nbr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* host signals behind 1 kohm, 5 ns edges
* The clock's edges sit 0.3 us off the bit boundaries: a clock edge on the same instant as an
* envelope breakpoint stopped the run with "timestep too small".
ven ens 0 pulse(0 {vdd} 1u 5n 5n 1 2)
rven ens en 1k
vcalen calens 0 {vdd}
rvcalen calens cal_en 1k
vclk clks 0 pulse(0 {vdd} 0.3u 5n 5n 495n 1u)
rvclk clks clk 1k

* envelope: off until the loop has settled after calibration, then the preamble and the data
.include decode_source.inc

* differential carrier, 100 ohm a side
bsp sp 0 v = 0.5*v(env)*sin(2*pi*fcarrier*time)
bsn sn 0 v = -0.5*v(env)*sin(2*pi*fcarrier*time)
rsp sp rfp 100
rsn sn rfn 100
vgndrf gndrf 0 0

XTOP vddi 0 rfp rfn iref en cal_en clk dout ready vo vav gndrf yelenv_top

* host loads
XLD dout 0 0 vbench vbench dout_host sky130_fd_sc_hd__buf_1
XLR ready 0 0 vbench vbench ready_host sky130_fd_sc_hd__buf_1

* No step cap of our own: ngspice caps the step at the print step, so 10 ns lets the carrier-off
* part step between the clock's edges, and with the carrier on the truncation error holds the step
* near 100 ps (design notes, Carrier time step).
.tran 10n {tend} {tcarrier-1u}

.control
* one thread a run, since signoff runs the benches side by side
set num_threads=1
save v(dout) v(vo) v(vav) v(env) v(ready) i(vdd)
run
meas tran idd_mean avg i(vdd) from=$&tfirst_value to=$&tlast_value
meas tran ready_v find v(ready) at=$&tcarrier_value
let dout = v(dout)
let vdiff = v(vo)-v(vav)
let env = v(env)
let idd_ua = idd_mean*1e6
print idd_ua
set wr_singlescale
set wr_vecnames
wrdata decode.dat dout vdiff env
echo "bit_s = $&tbit_value" > decode.params
echo "t_first_s = $&tfirst_value" >> decode.params
echo "n_bits = 32" >> decode.params
echo "n_preamble = 32" >> decode.params
echo "vdd = $&vdd_value" >> decode.params
echo "f_carrier_hz = $&fcarrier_value" >> decode.params
.endc
.end
