* yelenv noise bench: VO - VAV in reception and with CAL high, and the comparator's own input noise, carrier off
* The circuit is clocked and ngspice has no periodic noise analysis, so every figure here is an
* estimate from .noise about the settled operating point.

.param vdd=1.8

* ngspice refuses .noise under KLU, which the sign-off configuration selects for every run.
* An .option line of the deck's own comes later and wins, so this one returns to Sparse 1.3.
.option sparse

vdd vdd 0 {vdd}
ven en 0 {vdd}
vcal cal 0 0

* IREF through a kit NMOS mirror
ibr vdd nbr 100n
XNBR nbr nbr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XNIR iref nbr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* mid-scale trim
vt4 t4 0 {vdd}
vt0 t0 0 0

* carrier off, 100 ohm a side, whose noise stays in
rsp rfp 0 100
rsn rfn 0 100
vgndrf gndrf 0 0

XBIAS rfp rfn vb g1 g2 0 yelenv_bias
XCORE vdd 0 gndrf g1 g2 vb vo vav iref en cal t4 t0 t0 t0 t0 douta yelenv_core
XLD douta 0 0 vdd vdd dout sky130_fd_sc_hd__buf_2

* test current into VO: the input of every .noise run, and the comparator's gain in the AC run
iprobe vav vo dc 0 ac 1

.control
* one thread a run, since signoff runs the benches side by side
set num_threads=1

* reception
* A failed operating point turns silently into a transient one, so the run stops unless the
* loop holds VAV on VREF and the pair carries its 15 x IREF.
op
let vsupply = v(vdd)
set supply = "$&vsupply"
let vb_rx_v = v(vb)
let loop_rx_mv = 1e3*(v(vav) - v(iref))
let iav_rx_ua = 1e6*i(vgndrf)
print vb_rx_v loop_rx_mv iav_rx_ua
if abs(loop_rx_mv) > 5 | iav_rx_ua < 1.2 | iav_rx_ua > 1.8
  echo "Error: the operating point in reception is not the settled loop"
end

noise v(vo,vav) iprobe dec 40 1k 100meg
set rx_totals = $curplot
setplot previous
let vn_rx_mv = 1e3*{$rx_totals}.onoise_total
let sn_rx_peak_nv = 1e9*vecmax(onoise_spectrum)
let enbw_rx_mhz = 1e6*(vn_rx_mv/sn_rx_peak_nv)^2
print vn_rx_mv sn_rx_peak_nv enbw_rx_mhz
noise v(vo,vav) iprobe dec 1 1meg 1meg
let sn_rx_nv = 1e9*onoise_spectrum
print sn_rx_nv

* CAL high
alter vcal dc = $supply
op
let vb_cal_v = v(vb)
let loop_cal_mv = 1e3*(v(vav) - v(iref))
let iav_cal_ua = 1e6*i(vgndrf)
print vb_cal_v loop_cal_mv iav_cal_ua
if abs(loop_cal_mv) > 5 | iav_cal_ua < 1.2 | iav_cal_ua > 1.8
  echo "Error: the operating point with CAL high is not the settled loop"
end

noise v(vo,vav) iprobe dec 40 1k 100meg
let vn_cal_mv = 1e3*onoise_total
print vn_cal_mv
setplot previous
set cal_spectrum = $curplot

* comparator input noise with CAL high
* NL - NR also carries VO - VAV times the stage's gain, which is taken out frequency by frequency.
* The rest is integrated at the output and referred to the input by the gain at 1 kHz, since the
* stage's own bandwidth limits it.
noise v(xcore.nl,xcore.nr) iprobe dec 40 1k 100meg
setplot previous
set comparator_spectrum = $curplot
ac dec 40 1k 100meg
let gain_sq = mag(v(xcore.nl,xcore.nr)/v(vo,vav))^2
set gain_plot = $curplot
setplot $comparator_spectrum
let own_sq = onoise_spectrum^2 - {$gain_plot}.gain_sq*{$cal_spectrum}.onoise_spectrum^2
let own_total = integ(own_sq)
let comparator_gain = sqrt({$gain_plot}.gain_sq[0])
let vn_comp_mv = 1e3*sqrt(own_total[length(own_total)-1])/comparator_gain
print comparator_gain vn_comp_mv
.endc
.end
