* clkgen: phase widths and nonoverlap gaps, 8 MHz unless a run sets tclk,
* phases loaded as in the tuner
xclk clk en phi1 phi2 vdd 0 clkgen

vdd vdd 0 {vdd}
.param tclk=125n
vclk clks 0 pulse(0 {vdd} 0 1n 1n {tclk / 2 - 1n} {tclk})
rclk clks clk 50
ven ens 0 pwl(0 0 0.2u 0 0.201u {vdd})
ren ens en 50

* the C1 and balance switch gates and the wiring on each phase
cp1 phi1 0 200f
cp2 phi2 0 250f

.control
let half = @vdd[dc] / 2
set half = "$&half"
save v(phi1) v(phi2)
tran 0.05n 1.2u
meas tran phi1_width trig v(phi1) val=$half rise=3 targ v(phi1) val=$half fall=3
meas tran phi2_width trig v(phi2) val=$half rise=3 targ v(phi2) val=$half fall=3
meas tran gap12 trig v(phi1) val=$half fall=3 targ v(phi2) val=$half rise=3
meas tran gap21 trig v(phi2) val=$half fall=3 targ v(phi1) val=$half rise=4
let phase_min_ns = min(phi1_width, phi2_width) * 1e9
let gap_min_ns = min(gap12, gap21) * 1e9
print phase_min_ns gap_min_ns
.endc
.end
