* trim_step: whole circuit settled, then trim steps from 1000 to 1001 on a rising clock edge
.include "benches/chip.spice"

rsp vinp vcm 100
rsn vinn vcm 100

.control
let high = @vdd[dc]
set high = "$&high"
* the pin moves in the clock's low phase, so that tune_ctrl's trim register
* loads it cleanly on the rising edge at 12 us
alter @vt0[pwl] = [ 0 0 11.94e-6 0 11.941e-6 $high ]
save v(xdut.vcp) v(xdut.vcn)
tran 5n 24u
wrdata trim_step.dat v(xdut.vcp) v(xdut.vcn)
.endc
.end
