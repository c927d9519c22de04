* yelenv offset bench: comparator window at mid-scale, then after calibration, carrier off
.include ../spice/yelenv_top.spice

.param vdd=1.8
.param ipeak=175n
.param ical=6u
.param cal_start=12u raw_start=30u trim_start=152u
.csparam vdd_value = {vdd}
.csparam cal_from = {cal_start+2.5u}
.csparam cal_to = {cal_start+14.5u}
.csparam raw_from = {raw_start+4u}
.csparam raw_to = {raw_start+68u}
.csparam trim_from = {trim_start+4u}
.csparam trim_to = {trim_start+68u}

* IP supply, and a separate one for the bench's own reference and loads
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* IREF through a kit NMOS mirror
ibr vbench nbr 100n
XNBR nbr nbr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XNIR iref nbr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* host signals behind 1 kohm, 5 ns edges
* EN rises at 1 us with CAL_EN low (mid-scale code, CAL high while the logic waits for the loop),
* falls at 102 us, and rises again at 104 us with CAL_EN high
ven ens 0 pwl(0 0 1u 0 1.005u {vdd} 102u {vdd} 102.005u 0 104u 0 104.005u {vdd})
rven ens en 1k
vcalen calens 0 pwl(0 0 102u 0 102.005u {vdd})
rvcalen calens cal_en 1k
vclk clks 0 pulse(0 {vdd} 0.3u 5n 5n 495n 1u)
rvclk clks clk 1k

* carrier off, 100 ohm a side
rsp rfp 0 100
rsn rfn 0 100
vgndrf gndrf 0 0

* CAL-mode threshold at mid-scale: while CAL is high (3.3 to 28.3 us), a current from VAV to VO
* across the calibration short sweeps VO - VAV by its on-resistance (about 2.5 kohm at tt) and
* the comparator's own output is read, since DOUT is held low until READY
* The sweep holds its low end for 1.5 us first: at ss_cold the comparator, still waking with the
* loop, took until 13 us to settle at its low end, and one tt sample until 13.8 us.
ishort vav vo pwl(0 0 {cal_start} 0 {cal_start+1u} {-ical} {cal_start+2.5u} {-ical}
+ {cal_start+8.5u} {ical} {cal_start+14.5u} {-ical} {cal_start+15u} 0)

* test current out of VAV, so VO - VAV = ipeak x RM (70 mV with RM 400 kohm) at the top of the triangle
* each sweep holds the top for 1 us, so DOUT starts every window low, and takes 32 us a side, so a
* difference between the rising and falling delays moves the centre by under 0.1 mV
itest vav 0 pwl(0 0 {raw_start} 0 {raw_start+3u} {ipeak} {raw_start+4u} {ipeak} {raw_start+36u} {-ipeak}
+ {raw_start+68u} {ipeak} {raw_start+71u} 0
+ {trim_start} 0 {trim_start+3u} {ipeak} {trim_start+4u} {ipeak} {trim_start+36u} {-ipeak}
+ {trim_start+68u} {ipeak} {trim_start+71u} 0)

XTOP vdd 0 rfp rfn iref en cal_en clk dout ready vo vav gndrf yelenv_top

* host loads
XLD dout 0 0 vbench vbench dout_host sky130_fd_sc_hd__buf_1
XLR ready 0 0 vbench vbench ready_host sky130_fd_sc_hd__buf_1

.tran 10n {trim_start+72u} 0 20n

.control
* one thread a run, since signoff runs the benches side by side
set num_threads=1
save v(dout) v(vo) v(vav) v(ready) v(en) v(xtop.douta) v(xtop.trima0) v(xtop.trima1) v(xtop.trima2)
+ v(xtop.trima3) v(xtop.trima4)
run
let dout = v(dout)
let vdiff = v(vo)-v(vav)
let ready = v(ready)
let en = v(en)
let comp = v(xtop.douta)
let trim0 = v(xtop.trima0)
let trim1 = v(xtop.trima1)
let trim2 = v(xtop.trima2)
let trim3 = v(xtop.trima3)
let trim4 = v(xtop.trima4)
set wr_singlescale
set wr_vecnames
wrdata offset.dat vdiff dout ready en comp trim0 trim1 trim2 trim3 trim4
echo "cal_from_s = $&cal_from" > offset.params
echo "cal_to_s = $&cal_to" >> offset.params
echo "raw_from_s = $&raw_from" >> offset.params
echo "raw_to_s = $&raw_to" >> offset.params
echo "trim_from_s = $&trim_from" >> offset.params
echo "trim_to_s = $&trim_to" >> offset.params
echo "vdd = $&vdd_value" >> offset.params
.endc
.end
