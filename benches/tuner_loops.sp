* tuner_loops: loop gain of every tuner amplifier in its own loop, and of the
* two tuning loops, with the clock stopped and the switched capacitors'
* average charge supplied by the fixture so that the master has a DC state
.include "spice/filter.spice"
.include "spice/tuner.spice"

xt clk 0 0 0 vdd 0 vdd bs1 vcmr bs2 bs3 xmp xmn smp smn
+ ad2p ad2n as1 as2 as3 ad1p ad1n bd1p bd1n as6 bs6 as4 bs4 as5 bs5 vocm ctlref nb1 pb1 vdd 0 tuner
xs vci vci o1p o1n o1p o1n vci vci vci bs2 bs3 xmp xmn smp smn bd2p bd2n
+ 0 nb1 nb2 pb1 pb2 zb vdd 0 slice1
xb iref vdd nb1 nb2 pb1 pb2 zb bias_ok vdd 0 bias

* supplies; clk held low leaves phi2 high, so the DC state is held on phi2,
* with each C1 array between its summing node and its reference
vdd vdd 0 {vdd}
vaux aux 0 {vdd}
iiref aux iref dc 10u
riref aux iref 10meg
vclk clk 0 0

* INT1, which shares slice1 with the replica, rests on its own ideal common
* mode, so that it can't pull the ladder
vci vci 0 {0.28 * vdd}

* start the operating point near the working state, away from the solutions
* with an op amp's output at a rail
.nodeset v(smp)={0.28 * vdd} v(smn)={0.28 * vdd} v(bd1p)={0.74 * vdd} v(bd1n)={0.74 * vdd}
+ v(bs6)={0.78 * vdd} v(bd2p)={0.78 * vdd} v(bd2n)={0.78 * vdd} v(vcmr)={0.28 * vdd}
+ v(bs1)={0.28 * vdd} v(bs2)={0.28 * vdd + 0.15} v(bs3)={0.28 * vdd - 0.15}

* average charge of the C1 arrays at 8 MHz: C1 (bs1 - bs3) out of smp, and back into smn
bsmp smp 0 i = 8e6 * 4.69e-12 * (v(bs1) - v(bs3))
bsmn 0 smn i = 8e6 * 4.69e-12 * (v(bs2) - v(bs1))

* gate loads of the two slave integrators not in the fixture
cgl7 bd2p 0 100f
cgl8 bd2n 0 100f

* loop breaks; s1 to s6 single ended (bs1, bs2, bs3 buffers, the two gate
* drivers, the F loop), d1 the master op amp, d2 the gate lines (the Req loop).
* The master op amp's common-mode loop closes inside it, so it is taken from
* its reference's transfer H to the output common mode, T = H / (1 - H).
vref ctlref vocm dc 0 ac 0 pwl(0 0 1u 0 1.001u 10m)
vzs1 bs1 as1 dc 0 ac 0
izs1 0 bs1 dc 0 ac 0
vzs2 bs2 as2 dc 0 ac 0
izs2 0 bs2 dc 0 ac 0
vzs3 bs3 as3 dc 0 ac 0
izs3 0 bs3 dc 0 ac 0
vzs4 bs4 as4 dc 0 ac 0
izs4 0 bs4 dc 0 ac 0
vzs5 bs5 as5 dc 0 ac 0
izs5 0 bs5 dc 0 ac 0
vzs6 bs6 as6 dc 0 ac 0
izs6 0 bs6 dc 0 ac 0
vzd1p bd1p ad1p dc 0 ac 0
vzd1n bd1n ad1n dc 0 ac 0
izd1p 0 bd1p dc 0 ac 0
izd1n 0 bd1n dc 0 ac 0
vzd2p bd2p ad2p dc 0 ac 0
vzd2n bd2n ad2n dc 0 ac 0
izd2p 0 bd2p dc 0 ac 0
izd2n 0 bd2n dc 0 ac 0

.control
set least = 360

* single-ended loops
foreach point 1 2 3 4 5 6
  alter vzs$point acmag = 1
  ac dec 40 100 1g
  set first = $curplot
  let tv = -v(as$point) / v(bs$point)
  alter vzs$point acmag = 0
  alter izs$point acmag = 1
  ac dec 40 100 1g
  let ti = i(vzs$point) / (1 - i(vzs$point))
  alter izs$point acmag = 0
  let tv = {$first}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let lmag = db(loop)
  let lph = ph(loop)
  meas ac crossing when lmag = 0 fall = last
  meas ac phase find lph when lmag = 0 fall = last
  let margin = phase * 180 / pi + 180
  if phase gt 0
    let margin = phase * 180 / pi - 180
  end
  echo loop s$point crosses at $&crossing Hz, margin $&margin deg
  if margin lt $least
    set least = "$&margin"
  end
end

* differential loops
foreach point 1 2
  alter vzd{$point}p acmag = 1
  alter vzd{$point}n acmag = 1
  alter vzd{$point}n acphase = 180
  ac dec 40 100 1g
  set first = $curplot
  let tv = -(v(ad{$point}p) - v(ad{$point}n)) / (v(bd{$point}p) - v(bd{$point}n))
  alter vzd{$point}p acmag = 0
  alter vzd{$point}n acmag = 0
  alter izd{$point}p acmag = 1
  alter izd{$point}n acmag = 1
  alter izd{$point}n acphase = 180
  ac dec 40 100 1g
  let ia = -(i(vzd{$point}p) - i(vzd{$point}n))
  let ib = 2 - (i(vzd{$point}p) - i(vzd{$point}n))
  let ti = -ia / ib
  alter izd{$point}p acmag = 0
  alter izd{$point}n acmag = 0
  let tv = {$first}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let lmag = db(loop)
  let lph = ph(loop)
  meas ac crossing when lmag = 0 fall = last
  meas ac phase find lph when lmag = 0 fall = last
  let margin = phase * 180 / pi + 180
  if phase gt 0
    let margin = phase * 180 / pi - 180
  end
  echo loop d$point crosses at $&crossing Hz, margin $&margin deg
  if margin lt $least
    set least = "$&margin"
  end
end

* master op amp, common mode
alter vref acmag = 1
ac dec 40 100 1g
let h = (v(ad1p) + v(ad1n)) / 2
let loop = h / (1 - h)
let lmag = db(loop)
let lph = ph(loop)
meas ac crossing when lmag = 0 fall = last
meas ac phase find lph when lmag = 0 fall = last
let margin = phase * 180 / pi + 180
if phase gt 0
  let margin = phase * 180 / pi - 180
end
echo loop d1 common mode crosses at $&crossing Hz, margin $&margin deg
if margin lt $least
  set least = "$&margin"
end

* master op amp, common-mode step read as the margin of a two-pole loop
tran 1n 3u
let cm = (v(ad1p) + v(ad1n)) / 2
meas tran cm_start find cm at=0.99u
meas tran cm_end avg cm from=2.5u to=3u
meas tran cm_peak max cm from=1u to=2.5u
let over = (cm_peak - cm_end) / (cm_end - cm_start)
let damping = 1
if over gt 1e-4
  let damping = -ln(over) / sqrt(pi^2 + ln(over)^2)
end
let cm_pm_estimate_deg = atan(2 * damping / sqrt(sqrt(1 + 4 * damping^4) - 2 * damping^2)) * 180 / pi
print cm_pm_estimate_deg

echo pm_min_deg = $least
.endc
.end
