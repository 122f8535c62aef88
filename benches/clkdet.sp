* clkdet: time-outs after the clock stops high and low, and the voltage across its devices when the clock returns
xdet clk en pb1 clk_ok vdd 0 clkdet
xbias iref en nb1 nb2 pb1 pb2 zb bias_ok vdd 0 bias

vdd vdd 0 {vdd}
iiref vdd iref dc 10u
riref vdd iref 10meg
ven ens 0 pwl(0 0 0.2u 0 0.201u {vdd})
ren ens en 50

* clock through the top's input gate, loaded by clkgen, tune_ctrl and wiring;
* it runs, stops high at 4 us, runs again from 7.03 us, stops low at 10.09 us
* and runs again from 12.09 us
vclkraw clkraw 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
vstop stop 0 pwl(0 0 4.03u 0 4.031u 1 7.03u 1 7.031u 0 10.09u 0 10.091u 1 12.09u 1 12.091u 0)
vhold hold 0 pwl(0 {vdd} 8u {vdd} 8.001u 0)
bclk clks 0 v = v(clkraw) * (1 - v(stop)) + v(hold) * v(stop)
rclk clks clkpin 50
xgate clkpin en 0 0 vdd vdd clk sky130_fd_sc_hd__and2_4
cwclk clk 0 100f

* tune_ctrl's clk_ok pin
cok clk_ok 0 1.5f

* gear, and steps of at most 0.2 ns: trapezoidal steps of 1 ns rang about
* the rails, which the voltage across the devices would read
.options method=gear

.control
let half = @vdd[dc] / 2
set half = "$&half"
save v(vdd) v(clk) v(en) v(pb1) v(clk_ok) v(xdet.late) v(xdet.pulse) v(xdet.tail) v(xdet.ramp)
tran 1n 12.6u 0 0.2n

meas tran stop_high when v(clk)=$half rise=last from=3.5u to=6u
meas tran out_high when v(clk_ok)=$half fall=1 from=4u to=7u
meas tran threshold_v find v(xdet.ramp) when v(clk_ok)=$half fall=1 from=4u to=7u
meas tran stop_low when v(clk)=$half fall=last from=9.5u to=12u
meas tran out_low when v(clk_ok)=$half fall=1 from=10u to=12u
meas tran restart when v(clk)=$half rise=1 from=7.1u to=8u
meas tran back when v(clk_ok)=$half rise=1 from=7.1u to=8u
meas tran restart_low when v(clk)=$half rise=1 from=12.09u to=12.6u
meas tran back_low when v(clk_ok)=$half rise=1 from=12.09u to=12.6u
meas tran peak_v max v(xdet.ramp) from=3u to=4u
meas tran off_v max v(clk_ok) from=0 to=0.2u

let timeout_high_us = (out_high - stop_high) * 1e6
let timeout_low_us = (out_low - stop_low) * 1e6
let peak_margin_v = threshold_v - peak_v
let restart_ns = (back - restart) * 1e9
let restart_low_ns = (back_low - restart_low) * 1e9
let clk_ok_off_mv = off_v * 1000
print timeout_high_us timeout_low_us peak_margin_v restart_ns restart_low_ns clk_ok_off_mv

wrdata stress.dat v(vdd) v(clk) v(en) v(pb1) v(xdet.late) v(xdet.pulse) v(xdet.tail) v(xdet.ramp)
.endc
.end
