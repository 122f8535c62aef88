* supply_ramp: VDD ramps from 0 in 10 us with en already high; the resets must
* hold until the bias lines are near their final values
.include "benches/chip.spice"
.include "benches/tone_source.spice"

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
.endc

.include "benches/stress_run.spice"

.control
wrdata ramp.dat v(xdut.rst) v(xdut.nb1) v(xdut.pb1) v(vdd)
.endc
.end
