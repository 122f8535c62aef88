* the chip with tune_ctrl's RTL in d_cosim, driven and loaded as every
* whole-circuit bench needs
.include "spice/tune_ctrl_cosim.spice"
.include "benches/board.spice"
