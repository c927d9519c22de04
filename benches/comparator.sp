yelenv comparator block bench: yelenv_schmitt with yelenv_trimdac
* The sign-off header supplies the models, vdd and the temperature.
.include ../spice/yelenv_schmitt.spice
.include ../spice/yelenv_trimdac.spice

.param rsource = 250k

* run selection and levels, altered between the two runs below
.param sweep_on = 1
.param step_on = 0
.param tcal = 43u
.param trx = 110u
.param vstep_up = 50m
.param vstep_down = -50m
.param vsmall_up = 40m
.param vsmall_down = -40m
.param vres_low = -0.25m
.param vres_high = 0.25m

* supplies
vsupply vdd 0 {vdd}
vlogic vddl 0 {vdd}

* bias: the reference block's NB diode on 250 nA
ibias vddl nb 250n
xmnb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1

* common mode: the reference diode on 100 nA, as VAV sits in the core
iref vref 0 100n
xmref vref vref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1

* input: INP behind the detector's load resistance, INN on VAV behind the same
vsweep sweep 0 pwl(0 -0.06 2u -0.06 22u 0.06 42u -0.06 44u -0.025 45u -0.025 55u 0.025 65u -0.025
+ 66u -0.025 67u 0 77u 0.045 87u 0 88u 0 89u 0 99u -0.045 109u 0 110u -0.065 130u 0.065 150u -0.065
+ 170u 0.065 190u -0.065)
vstep step 0 pwl(0 -0.06 2u -0.06 2.01u {vstep_up} 3u {vstep_up} 3.01u {vstep_down} 4u {vstep_down}
+ 4.01u {vsmall_up} 5u {vsmall_up} 5.01u {vsmall_down} 6u {vsmall_down}
+ 7u {vres_low} 8.5u {vres_low} 8.51u {vres_high} 10u {vres_high} 10.01u {vres_low} 11.5u {vres_low})
bsource source 0 v = v(vref) + {sweep_on} * v(sweep) + {step_on} * v(step)
rinp source inp {rsource}
rinn vref inn {rsource}
cinn inn 0 1p

* logic: code 16, then 0, then 31, then 0 again in reception, each bit through a kit buffer
vt4 t4in 0 pwl(0 {vdd} 66u {vdd} {66u + 1n} 0 88u 0 {88u + 1n} {vdd} 150u {vdd} {150u + 1n} 0)
vt3 t3in 0 pwl(0 0 88u 0 {88u + 1n} {vdd} 150u {vdd} {150u + 1n} 0)
vt2 t2in 0 pwl(0 0 88u 0 {88u + 1n} {vdd} 150u {vdd} {150u + 1n} 0)
vt1 t1in 0 pwl(0 0 88u 0 {88u + 1n} {vdd} 150u {vdd} {150u + 1n} 0)
vt0 t0in 0 pwl(0 0 88u 0 {88u + 1n} {vdd} 150u {vdd} {150u + 1n} 0)
vcal calin 0 pwl(0 0 {tcal} 0 {tcal + 1n} {vdd} {trx} {vdd} {trx + 1n} 0)
xbt4 t4in 0 0 vddl vddl t4 sky130_fd_sc_hd__buf_2
xbt3 t3in 0 0 vddl vddl t3 sky130_fd_sc_hd__buf_2
xbt2 t2in 0 0 vddl vddl t2 sky130_fd_sc_hd__buf_2
xbt1 t1in 0 0 vddl vddl t1 sky130_fd_sc_hd__buf_2
xbt0 t0in 0 0 vddl vddl t0 sky130_fd_sc_hd__buf_2
xbcal calin 0 0 vddl vddl cal sky130_fd_sc_hd__buf_2

* device under test
xcomp vdd 0 inp inn nb cal nl nr out yelenv_schmitt
xdac vdd 0 nb t0 t1 t2 t3 t4 cal nl nr yelenv_trimdac
xload out 0 0 vddl vddl outbuf sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(inp) v(inn) v(out) v(vdd) i(vsupply)
option reltol=1e-4

* Run 1: triangle sweeps in reception (code 16), with CAL high at codes 16, 0 and 31, then in
* reception again at codes 31 and 0.
tran 2n 190u
let vdiff = v(inp) - v(inn)
meas tran vdd_v avg v(vdd) from=1u to=2u
let half = vdd_v / 2
meas tran v_up find vdiff when v(out)=$&half rise=1 from=2u to=22u
meas tran v_down find vdiff when v(out)=$&half fall=1 from=22u to=42u
meas tran c16_up find vdiff when v(out)=$&half rise=1 from=45u to=55u
meas tran c16_down find vdiff when v(out)=$&half fall=1 from=55u to=65u
meas tran c0_up find vdiff when v(out)=$&half rise=1 from=67u to=77u
meas tran c0_down find vdiff when v(out)=$&half fall=1 from=77u to=87u
meas tran c31_down find vdiff when v(out)=$&half fall=1 from=89u to=99u
meas tran c31_up find vdiff when v(out)=$&half rise=1 from=99u to=109u
meas tran r31_up find vdiff when v(out)=$&half rise=1 from=110u to=130u
meas tran r31_down find vdiff when v(out)=$&half fall=1 from=130u to=150u
meas tran r0_up find vdiff when v(out)=$&half rise=1 from=150u to=170u
meas tran r0_down find vdiff when v(out)=$&half fall=1 from=170u to=190u
meas tran i_low avg i(vsupply) from=1u to=2u
meas tran i_high avg i(vsupply) from=21u to=22u

let centre_rx = 500 * (v_up + v_down)
let hyst = 1000 * (v_up - v_down)
let centre_cal = 500 * (c16_up + c16_down)
let gap_cal = 1000 * (c16_up - c16_down)
let th0 = 500 * (c0_up + c0_down)
let th31 = 500 * (c31_up + c31_down)
let lsb = (th0 - th31) / 31
let lsb_rx = 500 * (r0_up + r0_down - r31_up - r31_down) / 31
let shift = centre_rx - centre_cal + lsb / 2
let range_up = th0 - centre_cal
let range_down = centre_cal - th31
let icomp = -1e6 * ((i_low + i_high) / 2 - abs(i_low - i_high) / 2)

* Run 2: steps 20 mV and then 10 mV beyond each trip point in reception, then +-LSB/4 about
* the CAL threshold.
let up_level = v_up + 0.02
let down_level = v_down - 0.02
let small_up_level = v_up + 0.01
let small_down_level = v_down - 0.01
let low_level = (centre_cal - lsb / 4) / 1000
let high_level = (centre_cal + lsb / 4) / 1000
set half_v = $&half
set centre_rx_mv = $&centre_rx
set centre_cal_mv = $&centre_cal
set centre_shift_mv = $&shift
set hyst_mv = $&hyst
set cal_gap_mv = $&gap_cal
set lsb_mv = $&lsb
set lsb_rx_mv = $&lsb_rx
set range_up_mv = $&range_up
set range_down_mv = $&range_down
set icomp_ua = $&icomp
alterparam sweep_on = 0
alterparam step_on = 1
alterparam tcal = 6.5u
alterparam vstep_up = $&up_level
alterparam vstep_down = $&down_level
alterparam vsmall_up = $&small_up_level
alterparam vsmall_down = $&small_down_level
alterparam vres_low = $&low_level
alterparam vres_high = $&high_level
reset
tran 1n 11.5u
meas tran t_rise when v(out)=$half_v rise=1 from=2u to=3u
meas tran t_fall when v(out)=$half_v fall=1 from=3u to=4u
meas tran t_small_rise when v(out)=$half_v rise=1 from=4u to=5u
meas tran t_small_fall when v(out)=$half_v fall=1 from=5u to=6u
meas tran t_res_rise when v(out)=$half_v rise=1 from=8.5u to=10u
meas tran t_res_fall when v(out)=$half_v fall=1 from=10u to=11.5u
let delay_rise = 1e9 * (t_rise - 2u) - 5
let delay_fall = 1e9 * (t_fall - 3u) - 5
let delay = (delay_rise + delay_fall) / 2 + abs(delay_rise - delay_fall) / 2
let small_rise = 1e9 * (t_small_rise - 4u) - 5
let small_fall = 1e9 * (t_small_fall - 5u) - 5
let delay_small = (small_rise + small_fall) / 2 + abs(small_rise - small_fall) / 2
let resolve_rise = 1e9 * (t_res_rise - 8.5u)
let resolve_fall = 1e9 * (t_res_fall - 10u)
let resolve = (resolve_rise + resolve_fall) / 2 + abs(resolve_rise - resolve_fall) / 2

echo "centre_rx_mv = $centre_rx_mv"
echo "centre_cal_mv = $centre_cal_mv"
echo "centre_shift_mv = $centre_shift_mv"
echo "hyst_mv = $hyst_mv"
echo "cal_gap_mv = $cal_gap_mv"
echo "lsb_mv = $lsb_mv"
echo "lsb_rx_mv = $lsb_rx_mv"
echo "range_up_mv = $range_up_mv"
echo "range_down_mv = $range_down_mv"
echo "delay_rise_ns = $&delay_rise"
echo "delay_fall_ns = $&delay_fall"
echo "delay_ns = $&delay"
echo "delay_10mv_ns = $&delay_small"
echo "resolve_ns = $&resolve"
echo "icomp_ua = $icomp_ua"
.endc
