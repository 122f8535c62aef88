* logic_gates: tune_ctrl's gates count the clocks from the reset release to ready
.include "build/logic/tune_ctrl.spice"

* tune_ctrl with its inputs and output buffers as in the top
xbias iref en nb1 nb2 pb1 pb2 zb bias_ok vdd 0 bias
xclkgate clk en 0 0 vdd vdd clkin sky130_fd_sc_hd__and2_4
xclkdet clkin en pb1 clk_ok vdd 0 clkdet
xctrl clkin en bias_ok clk_ok t0 t1 t2 t3 rstq rstbq codeq0 codeq1 codeq2 codeq3 readyq vdd 0 tune_ctrl

xbrst rstq 0 0 vdd vdd rst sky130_fd_sc_hd__buf_4
xbrstb rstbq 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_4
xbcode0 codeq0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xbcode1 codeq1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xbcode2 codeq2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xbcode3 codeq3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xready readyq 0 0 vdd vdd ready sky130_fd_sc_hd__buf_2

* clkgen's pins from the kit's Liberty; its phases' edges would double the
* run time and the clkgen bench covers them
cgclk clkin 0 5.6f
cgrstb rstb 0 3.6f

* gates of the reset switches in the three integrators and the tuner, one
* device for each width, with drain and source on the rail
xswrst4 0 rst 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xswrst1 0 rst 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xswrstb vdd rstb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74

* wiring
cwnb1 nb1 0 200f
cwnb2 nb2 0 200f
cwpb1 pb1 0 200f
cwpb2 pb2 0 200f
cwzb zb 0 100f
cwclk clkin 0 100f
cwcode0 code0 0 50f
cwcode1 code1 0 50f
cwcode2 code2 0 50f
cwcode3 code3 0 50f
cwrst rst 0 150f
cwrstb rstb 0 150f
cready ready 0 1p

* supply, reference current and enable
vdd vdd 0 dc {vdd} pwl(0 {vdd})
iiref vdd iref dc 10u
riref vdd iref 10meg
ven ens 0 pwl(0 0 1u 0 1.001u {vdd})
ren ens en 50

* 8 MHz clock; trim pins at the nominal code 1000
vclkraw clkraw 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
rclk clkraw clk 50
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 vdd 1k

* at the default trtol a step can span a flip-flop's internal clock edge, and
* at ff_hot count0's flop then passed D on the falling edge as well (ready
* after 48 clocks); trtol=1 counts exactly, at about twice the run time
.option trtol=1

.control
let high = @vdd[dc]
let half = high / 2
set high = "$&high"
set half = "$&half"
save v(clkin) v(rst) v(rstb) v(ready) v(vdd)

* supply at its value, en rising at 1 us
tran 5n 21.5u
meas tran release when v(rstb)=$half rise=1
meas tran rst_off when v(rst)=$half fall=1
meas tran ready_up when v(ready)=$half rise=1
set from = "$&release"
set to = "$&ready_up"
meas tran first_clock when v(clkin)=$half rise=1 from=$from
meas tran last_clock when v(clkin)=$half rise=last from=$from to=$to
meas tran period trig v(clkin) val=$half rise=20 targ v(clkin) val=$half rise=21
let ready_clocks = floor((last_clock - first_clock) / period + 0.5) + 1
let reset_skew_ns = abs(rst_off - release) * 1e9
print ready_clocks reset_skew_ns

* supply ramp of 10 us with en high from the start; the operating point
* takes the dc value, so that goes to 0 as well
alter @vdd[dc] = 0
alter @vdd[pwl] = [ 0 0 10e-6 $high ]
alter @ven[pwl] = [ 0 0 10e-6 $high ]
tran 5n 28.5u
meas tran ramp_release when v(rstb)=$half rise=1
meas tran ramp_ready_up when v(ready)=$half rise=1
set from = "$&ramp_release"
set to = "$&ramp_ready_up"
meas tran ramp_first_clock when v(clkin)=$half rise=1 from=$from
meas tran ramp_last_clock when v(clkin)=$half rise=last from=$from to=$to
meas tran ramp_period trig v(clkin) val=$half rise=100 targ v(clkin) val=$half rise=101
let ramp_ready_clocks = floor((ramp_last_clock - ramp_first_clock) / ramp_period + 0.5) + 1

* the release can come before the ramp ends, so the skew is taken at half
* the supply of that moment
meas tran ramp_supply find v(vdd) at=$from
let ramp_half = ramp_supply / 2
set ramp_half = "$&ramp_half"
meas tran ramp_rstb_on when v(rstb)=$ramp_half rise=1
meas tran ramp_rst_off when v(rst)=$ramp_half fall=1
let ramp_reset_skew_ns = abs(ramp_rst_off - ramp_rstb_on) * 1e9
print ramp_ready_clocks ramp_reset_skew_ns
.endc
.end
