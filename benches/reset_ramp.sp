* reset_ramp: VDD ramps from 0 in 10 us with en already high; the resets must
* hold until nb1 and pb1 have settled
.include "benches/chip.spice"

rsp vinp vcm 100
rsn vinn vcm 100

.control
let high = @vdd[dc]
set high = "$&high"
* the operating point takes the dc values, so they start at 0 as well
alter @vdd[dc] = 0
alter @vaux[dc] = 0
alter @vdd[pwl] = [ 0 0 10e-6 $high ]
alter @vaux[pwl] = [ 0 0 10e-6 $high ]
alter @ven[pwl] = [ 0 0 10e-6 $high ]
save v(xdut.rst) v(xdut.nb1) v(xdut.pb1) v(vdd)
tran 5n 24u
wrdata ramp.dat v(xdut.rst) v(xdut.nb1) v(xdut.pb1) v(vdd)
.endc
.end
