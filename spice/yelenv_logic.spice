* yelenv calibration logic (yelenv_cal through d_cosim)

.subckt yelenv_logic VDD VSS CLK EN CAL_EN COMP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CAL READY

* ngspice node names ignore case, so the digital nodes carry a d_ prefix to
* keep them apart from the analog pins of the same name.

* Input bridges
ainput [%vd(EN VSS) %vd(CAL_EN VSS) %vd(COMP VSS) %vd(CLK VSS)]
+ [d_en d_cal_en d_comp d_clk] logic_input
.model logic_input adc_bridge in_low={0.35*vdd} in_high={0.65*vdd}

* Calibration logic
* Vector nodes are listed most significant bit first: in[3:0] is
* {en, cal_en, comp, clk} and out[6:0] is {ready, cal, trim[4:0]}.
alogic [d_en d_cal_en d_comp d_clk]
+ [d_ready d_cal d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] logic_cosim
.model logic_cosim d_cosim simulation="$ROOT/build/cosim/yelenv_cal_cosim.so"

* Output bridges
aoutput [d_ready d_cal d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [READY CAL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0] logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd}

.ends yelenv_logic
