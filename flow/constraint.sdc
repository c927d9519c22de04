# yelenv_cal timing constraints

set period 1000.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set inputs [get_ports {en cal_en comp}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_load 0.02 $outputs

# Asynchronous inputs
# en clears the reset synchroniser and comp enters its own synchroniser.
# cal_en has none: it is sampled once, as the sequencer leaves IDLE, and must
# be steady by then. Each input gets a bound on its path to the first flop
# and no hold check.
set_input_delay 0.0 -clock clk $inputs
set_max_delay 20.0 -ignore_clock_latency -from $inputs
set_false_path -hold -from $inputs

# Outputs to the analog core
set_output_delay -max [expr {0.2 * $period}] -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs
