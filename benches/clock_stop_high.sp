* clock_stop_high: the clock stops high for 5 us, then restarts
.include "benches/chip.spice"
.include "benches/tone_source.spice"

.control
let high = @vdd[dc]
set high = "$&high"
alter @vhold[pwl] = [ 0 $high ]
alter @vstop[pwl] = [ 0 0 25.03e-6 0 25.031e-6 1 30.03e-6 1 30.031e-6 0 ]
.endc

.include "benches/stress_run.spice"
.end
