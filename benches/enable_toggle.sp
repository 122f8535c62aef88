* enable_toggle: en falls for 2 us in the middle of the run
.include "benches/chip.spice"
.include "benches/tone_source.spice"

.control
let high = @vdd[dc]
set high = "$&high"
alter @ven[pwl] = [ 0 0 1e-6 0 1.001e-6 $high 25e-6 $high 25.001e-6 0 27e-6 0 27.001e-6 $high ]
.endc

.include "benches/stress_run.spice"
.end
