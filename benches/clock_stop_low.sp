* clock_stop_low: the clock stops low for 5 us, then restarts
.include "benches/chip.spice"
.include "benches/tone_source.spice"

.control
alter @vstop[pwl] = [ 0 0 25.09e-6 0 25.091e-6 1 30.09e-6 1 30.091e-6 0 ]
.endc

.include "benches/stress_run.spice"
.end
