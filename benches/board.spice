* the chip as every whole-circuit bench drives and loads it; the bench picks
* the view of tune_ctrl (its RTL in d_cosim, or its gates)
.include "spice/blatune.spice"

xdut vinp vinn voutp voutn vcm clk iref en t0 t1 t2 t3 ready vdd 0 blatune

* supplies and references; a bench may alter the pwl of vdd, vaux and ven
vdd vdd 0 dc {vdd} pwl(0 {vdd})
vaux aux 0 dc {vdd} pwl(0 {vdd})
iiref aux iref dc 10u
riref aux iref 10meg
ven ens 0 pwl(0 0 1u 0 1.001u {vdd})
ren ens en 50

* clock, 8 MHz unless a run sets tclk; a bench stops it by setting vstop to 1
* while clkraw sits at vhold
.param tclk=125n
vclkraw clkraw 0 pulse(0 {vdd} 0 1n 1n {tclk / 2 - 1n} {tclk})
vfclk fclk 0 {1 / tclk}
vstop stop 0 pwl(0 0)
vhold hold 0 pwl(0 0)
bclk clks 0 v = v(clkraw) * (1 - v(stop)) + v(hold) * v(stop)
rclk clks clk 50

* trim pins at the nominal code 1000 unless a run sets trim0 to trim3; a
* bench may alter their pwl
.param trim0=0 trim1=0 trim2=0 trim3=1
vt0 tc0 0 pwl(0 {trim0 * vdd})
vt1 tc1 0 pwl(0 {trim1 * vdd})
vt2 tc2 0 pwl(0 {trim2 * vdd})
vt3 tc3 0 pwl(0 {trim3 * vdd})
rt0 tc0 t0 1k
rt1 tc1 t1 1k
rt2 tc2 t2 1k
rt3 tc3 t3 1k

* load: 2 pF and 50 kohm to vcm on each output, 1 pF on ready
cready ready 0 1p
clp voutp 0 2p
cln voutn 0 2p
rlp voutp cml 50k
rln voutn cml 50k
ecml cml 0 vcm 0 1
