* yelenv loop bench: bias loop gain by Tian's probe at VB, carrier off, in reception and during CAL

.param vdd=1.8

vdd vdd 0 {vdd}
ven en 0 {vdd}
vcal cal 0 {vdd}

* IREF through a kit NMOS mirror, so it has a real compliance
ibrx vdd nbrx 100n
XNBRX nbrx nbrx 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XNIRX irefx nbrx 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
ibrc vdd nbrc 100n
XNBRC nbrc nbrc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XNIRC irefc nbrc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* mid-scale trim, code 16
vt4 t4 0 {vdd}
vt0 t0 0 0

* reception copy: CAL low, carrier off behind 100 ohm a side
rspx rfpx 0 100
rsnx rfnx 0 100
vgx gndrfx 0 0
XBX rfpx rfnx vbx g1x g2x 0 yelenv_bias
XCX vdd 0 gndrfx g1x g2x vbox vox vavx irefx en 0 t4 t0 t0 t0 t0 doutx yelenv_core
XLX doutx 0 0 vdd vdd outx sky130_fd_sc_hd__buf_2
Vix vbx vbox dc 0 ac 0
Iix 0 vbox dc 0 ac 0

* calibration copy: CAL high
rspc rfpc 0 100
rsnc rfnc 0 100
vgc gndrfc 0 0
XBC rfpc rfnc vbc g1c g2c 0 yelenv_bias
XCC vdd 0 gndrfc g1c g2c vboc voc vavc irefc en cal t4 t0 t0 t0 t0 doutc yelenv_core
XLC doutc 0 0 vdd vdd outc sky130_fd_sc_hd__buf_2
Vic vbc vboc dc 0 ac 0
Iic 0 vboc dc 0 ac 0

.control
* one thread a run, since signoff runs the benches side by side
set num_threads=1
* The probe breaks VB between the amplifier's output in the core (vbo) and the bias network,
* which is the only other load on VB.
op
let iav_rx_ua = i(vgx)*1e6
let iav_cal_ua = i(vgc)*1e6
print iav_rx_ua iav_cal_ua

alter vix ac = 1
alter vic ac = 1
ac dec 40 10 100e6
alter vix ac = 0
alter vic ac = 0
alter iix ac = 1
alter iic ac = 1
ac dec 40 10 100e6

let tvx = -ac1.v(vbox)/ac1.v(vbx)
let tix = -(1-i(vix))/i(vix)
let tx = (tvx*tix-1)/(tvx+tix+2)
let tvc = -ac1.v(vboc)/ac1.v(vbc)
let tic = -(1-i(vic))/i(vic)
let tc = (tvc*tic-1)/(tvc+tic+2)
let tx_db = db(tx)
let tc_db = db(tc)
let tx_deg = 180/pi*cph(tx)
let tc_deg = 180/pi*cph(tc)

meas ac dc_gain_rx_db find tx_db at=10
meas ac dc_gain_cal_db find tc_db at=10
meas ac ugf_rx when tx_db=0
meas ac ugf_cal when tc_db=0
meas ac phase_rx find tx_deg when tx_db=0
meas ac phase_cal find tc_deg when tc_db=0
set wr_singlescale
set wr_vecnames
wrdata loop.dat tx_db tx_deg tc_db tc_deg

let pm_rx_deg = 180+phase_rx
let pm_cal_deg = 180+phase_cal
let pm_deg = min(pm_rx_deg, pm_cal_deg)
let dc_gain_db = min(dc_gain_rx_db, dc_gain_cal_db)
let ugf_khz = ugf_rx/1e3
let ugf_cal_khz = ugf_cal/1e3
print dc_gain_db pm_deg ugf_khz pm_rx_deg pm_cal_deg ugf_cal_khz
.endc
.end
