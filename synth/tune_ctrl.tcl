yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
# probe cells carry metal on every layer, lpflow cells need a second supply
set avoid {-dont_use *probe* -dont_use *lpflow*}

read_slang rtl/tune_ctrl.sv
synth -top tune_ctrl -flatten
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge
stat -liberty $liberty
write_verilog -noattr -noexpr build/logic/tune_ctrl.v
