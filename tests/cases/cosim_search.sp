yelenv_logic offset search around an ideal comparator

.param vdd=1.8
.param threshold=10.5
.param cal_enable=1

.include "$ROOT/spice/yelenv_logic.spice"

* Supplies and stimulus
vsupply vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
ven en 0 pwl(0 0 2.2u 0 2.201u {vdd})
vcal_en cal_en 0 {cal_enable*vdd}

* Ideal comparator
* comp is high when the trim code exceeds threshold, with a soft edge of
* about a fiftieth of a code to keep the Newton steps small.
bcode code 0 v = (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4)) / {vdd}
bcomp comp 0 v = {vdd/2} * (1 + tanh(50 * (v(code) - {threshold})))

xlogic vdd 0 clk en cal_en comp trim0 trim1 trim2 trim3 trim4 cal ready yelenv_logic

.control
set num_threads=1
save en cal ready code
tran 10n 60u

meas tran t_en when v(en)=0.9 rise=1
meas tran t_cal_rise when v(cal)=0.9 rise=1
meas tran t_cal_fall when v(cal)=0.9 fall=1
meas tran t_ready when v(ready)=0.9 rise=1
meas tran code_start find v(code) at=0.2u
meas tran code_reset find v(code) at=2u
meas tran code_end find v(code) at=59.9u
meas tran code_min_done min v(code) from=50u to=60u
meas tran code_max_done max v(code) from=50u to=60u

echo "figure t_en = $&t_en"
echo "figure t_cal_rise = $&t_cal_rise"
echo "figure t_cal_fall = $&t_cal_fall"
echo "figure t_ready = $&t_ready"
echo "figure code_start = $&code_start"
echo "figure code_reset = $&code_reset"
echo "figure code_end = $&code_end"
echo "figure code_min_done = $&code_min_done"
echo "figure code_max_done = $&code_max_done"

set wr_singlescale
set wr_vecnames
wrdata waves.txt v(en) v(cal) v(ready) v(code)
.endc

.end
