* yelenv decode bench: calibration, the loop's acquisition, then a preamble and 32 bits of PRBS7 on the carrier
.include ../spice/yelenv_top.spice

.param vdd=1.8
.param h=0.2 bitrate=2e6 amp=0.2 fcarrier=915e6 facquire={fcarrier/20}
.param rsupply=1 vstep=0 vripple=0 fripple=1.37e6
.param ibias=100n
.param tbit={1/bitrate} tcarrier=50u tacquire={amp > 0.3 ? 60u : 36u}
.param tpre={tcarrier+tacquire} tfirst={tpre+4*tbit} tend={tfirst+33*tbit+0.1u}
.csparam vdd_value = {vdd}
.csparam tbit_value = {tbit}
.csparam tfirst_value = {tfirst}
.csparam tlast_value = {tfirst+32*tbit}
.csparam tpre_value = {tpre}
.csparam tslope_value = {tpre+2*tbit}
.csparam fcarrier_value = {fcarrier}

* IP supply behind its source resistance, and a separate one for the bench's own reference and loads
* The source resistance is 1 ohm unless a case sets it: with 1 mohm no operating point was found on
* the schematic (gmin and source stepping both failed).
* The supply case steps it by vstep in 50 ns a third of the way into the data, and ripples it at
* fripple, which no bit rate divides.
bvdd vdds 0 v = {vdd} + {vstep} * min(max((time - {tfirst + 10.3*tbit}) / 50n, 0), 1)
+ + {vripple} * sin(2*pi*{fripple}*time)
rvdd vdds vdd {rsupply}
vdd vdd vddi 0
vbench vbench 0 {vdd}

* IREF through a kit NMOS mirror, ibias nominally 100 nA
ibr vbench nbr {ibias}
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

* acquisition: the alternating preamble from tcarrier to tpre on a carrier of facquire
* After a 500 mV carrier starts, VB falls by about 135 mV and comes within 1 mV of its settled
* value in about 50 us, and at 200 mV it is within 0.1 mV after 35 us. A twentieth of the carrier
* frequency takes about a seventeenth of the time points of 915 MHz, and VB runs on across the
* switch with no step (design notes, Acquisition at a lower carrier).
vacq acq 0 pulse({amp*(1-h)} {amp} {tcarrier} {0.1*tbit} {0.1*tbit} {0.9*tbit} {2*tbit} {tacquire/(2*tbit)})
von on 0 pwl(0 0 {tcarrier} 0 {tcarrier+0.1*tbit} 1)

* then 4 preamble bits and the data at 915 MHz, phase continuous at tpre
.include decode_source.inc
benv env 0 v = time < tpre ? v(on)*v(acq) : v(data)

* differential carrier, 100 ohm a side
bsp sp 0 v = 0.5*v(env)*sin(2*pi*(time < tpre ? facquire*time : facquire*tpre + fcarrier*(time-tpre)))
bsn sn 0 v = -0.5*v(env)*sin(2*pi*(time < tpre ? facquire*time : facquire*tpre + fcarrier*(time-tpre)))
rsp sp rfp 100
rsn sn rfn 100
vgndrf gndrf 0 0

XTOP vddi 0 rfp rfn iref en cal_en clk dout ready vo vav gndrf yelenv_top

* host loads
XLD dout 0 0 vbench vbench dout_host sky130_fd_sc_hd__buf_1
XLR ready 0 0 vbench vbench ready_host sky130_fd_sc_hd__buf_1

* Trapezoidal integration and no step cap of our own: ngspice caps the step at the print step, so
* 10 ns lets the carrier-off part step between the clock's edges, and at 915 MHz the truncation
* error holds the step near 150 ps (design notes, Accuracy of the carrier step).
.option method=trap
.tran 10n {tend} {tpre-1u}

.control
* one thread a run, since signoff runs the benches side by side
set num_threads=1
save v(dout) v(vo) v(vav) v(env) v(ready) i(vdd) v(xtop.vb)
run
meas tran idd_mean avg i(vdd) from=$&tfirst_value to=$&tlast_value
meas tran ready_v find v(ready) at=$&tpre_value

* VB's drift over the preamble at 915 MHz, one alternating period against the next
meas tran vb_early avg v(xtop.vb) from=$&tpre_value to=$&tslope_value
meas tran vb_late avg v(xtop.vb) from=$&tslope_value to=$&tfirst_value
let vb_slope_mv_us = (vb_late - vb_early) / ($&tfirst_value - $&tslope_value) * 1e-3
print vb_slope_mv_us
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
echo "n_preamble = 4" >> decode.params
echo "vdd = $&vdd_value" >> decode.params
echo "f_carrier_hz = $&fcarrier_value" >> decode.params
.endc
.end
