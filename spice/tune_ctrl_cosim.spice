* tune_ctrl's RTL in Icarus through d_cosim, with the ports of its gate
* netlist; every input carries the gates' pin load and every output drives a
* kit buffer one level up
.include "build/logic/tune_ctrl_pins.spice"

.subckt tune_ctrl clk en bias_ok clk_ok trim_in0 trim_in1 trim_in2 trim_in3
+ rst rstb trim0 trim1 trim2 trim3 ready vdd vss

xpins clk en bias_ok clk_ok trim_in0 trim_in1 trim_in2 trim_in3 vss tune_ctrl_pins

* d_cosim takes each vector's bits from the most significant down
ain [clk en bias_ok clk_ok trim_in3 trim_in2 trim_in1 trim_in0]
+ [dclk den dbias_ok dclk_ok dtrim_in3 dtrim_in2 dtrim_in1 dtrim_in0] half_vdd
artl [dclk den dbias_ok dclk_ok dtrim_in3 dtrim_in2 dtrim_in1 dtrim_in0]
+ [drst drstb dtrim3 dtrim2 dtrim1 dtrim0 dready] rtl
aout [drst drstb dtrim3 dtrim2 dtrim1 dtrim0 dready] [rst rstb trim3 trim2 trim1 trim0 ready] full_vdd

.model half_vdd adc_bridge in_low={vdd/2} in_high={vdd/2}
.model rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/tune_ctrl.vvp"]
.model full_vdd dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n
.ends tune_ctrl
