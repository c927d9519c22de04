* yelenv model bench: comparator window, trim step and delay inside the core, VO and VAV driven
.include sources.spice
.include operating_point.spice

.param vdd=1.8
.param sweep_on=1 step_on=0 vstep_up=50m vstep_down=-50m
.csparam vdd_value = {vdd}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vt4 t4 0 {vdd}
vt0 t0 0 pwl(0 0 66u 0 66.001u {vdd*sweep_on})
vt1 t1 0 0
vcal cal 0 pwl(0 0 43u 0 43.001u {vdd*sweep_on})

ibc vdd nbc 100n
XNBC nbc nbc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XNIC irefc nbc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
rspc rfpc 0 100
rsnc rfnc 0 100
vgc gndc 0 0
vbc vbc 0 {vb0}

* comparator input VAV - VO: triangles in reception at code 16, then CAL high at codes 16 and 17
vsweep sweep 0 pwl(0 -0.06 2u -0.06 22u 0.06 42u -0.06 44u -0.025 45u -0.025 55u 0.025 65u -0.025
+ 67u -0.025 77u 0.025 87u -0.025)
vstep step 0 pwl(0 -0.06 2u -0.06 2.01u {vstep_up} 3u {vstep_up} 3.01u {vstep_down} 4u {vstep_down})
vavc vavc 0 {vav0}
bvo voc 0 v = {vav0} - {sweep_on} * v(sweep) - {step_on} * v(step)
XBC rfpc rfnc vbc g1c g2c 0 yelenv_bias
XCC vdd 0 gndc g1c g2c ampc voc vavc irefc en cal t4 t1 t1 t1 t0 doutc yelenv_core
XLC doutc 0 0 vdd vdd outc sky130_fd_sc_hd__buf_2

.option method=gear
.tran 2n 88u

.control
set num_threads=1
let half = vdd_value / 2
run
let vin = v(vavc) - v(voc)
meas tran rx_up find vin when v(doutc)=$&half rise=1 from=2u to=22u
meas tran rx_down find vin when v(doutc)=$&half fall=1 from=22u to=42u
meas tran c16_up find vin when v(doutc)=$&half rise=1 from=45u to=55u
meas tran c16_down find vin when v(doutc)=$&half fall=1 from=55u to=65u
meas tran c17_up find vin when v(doutc)=$&half rise=1 from=67u to=77u
meas tran c17_down find vin when v(doutc)=$&half fall=1 from=77u to=87u
echo "rx_up = $&rx_up" > comparator.txt
echo "rx_down = $&rx_down" >> comparator.txt
echo "cal16_up = $&c16_up" >> comparator.txt
echo "cal16_down = $&c16_down" >> comparator.txt
echo "cal17_up = $&c17_up" >> comparator.txt
echo "cal17_down = $&c17_down" >> comparator.txt

* steps 20 mV beyond each trip point in reception
let up_level = rx_up + 0.02
let down_level = rx_down - 0.02
alterparam sweep_on = 0
alterparam step_on = 1
alterparam vstep_up = $&up_level
alterparam vstep_down = $&down_level
reset
tran 1n 4u
meas tran t_rise when v(doutc)=$&half rise=1 from=2u to=3u
meas tran t_fall when v(doutc)=$&half fall=1 from=3u to=4u
let delay_rise = t_rise - 2u
let delay_fall = t_fall - 3u
echo "delay_rise = $&delay_rise" >> comparator.txt
echo "delay_fall = $&delay_fall" >> comparator.txt
.endc
.end
