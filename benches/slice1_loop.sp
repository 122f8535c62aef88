* slice1_loop: INT1's op amp in the drawn slice, loop broken at its outputs, loaded by INT2 and INT3
.include "spice/values.spice"
.include "spice/integ2.spice"
.include "spice/integ3.spice"
.include "build/xschem/ota.spice"
.include "build/xschem/rmos_quad.spice"
.include "build/xschem/bias.spice"

* the filter as spice/filter.spice wires it, with INT1's outputs broken
xs1 vinp vinn op1 on1 yp1 yn1 yp2 yn2 vcmr vrefp vrefn xmp xmn vcm vcm vcp vcn
+ 0 nb1 nb2 pb1 pb2 zb vdd 0 slice1
xi2 yp1 yn1 yp3 yn3 yp2 yn2 yp2 yn2 vcmr vcp vcn 0 nb1 nb2 pb1 pb2 zb vdd 0 integ2
xi3 yp2 yn2 yp3 yn3 yp3 yn3 vcmr vcp vcn 0 nb1 nb2 pb1 pb2 zb vdd 0 integ3
xb iref vdd nb1 nb2 pb1 pb2 zb bias_ok vdd 0 bias

* supplies, references and gate lines
vdd vdd 0 {vdd}
vaux aux 0 {vdd}
iiref aux iref dc 10u
riref aux iref 10meg
vcm vcm 0 {0.28 * vdd}
vcmr vcmr vcm 0
vrp vrefp vcm 0.15
vrn vcm vrefn 0.15

.include "benches/tuned_gates.spice"

* source and load as in the whole-circuit benches
rsp vinp vcm 100
rsn vinn vcm 100
clp yp3 0 2p
cln yn3 0 2p
rlp yp3 vcm 50k
rln yn3 vcm 50k

* series voltage and shunt current injection at INT1's outputs
vzp yp1 op1 dc 0 ac 0
vzn yn1 on1 dc 0 ac 0
izp 0 yp1 dc 0 ac 0
izn 0 yn1 dc 0 ac 0

.control
set pm = 360

* both ends of the tuning range of alpha
foreach target 0.3 0.75
  alter vsolve dc = 1
  alter valpha dc = $target
  op
  let gate_p = v(qcp)
  let gate_n = v(qcn)
  alter vcp dc = $&gate_p
  alter vcn dc = $&gate_n
  alter vsolve dc = 0

  alter vzp acmag = 1
  alter vzn acmag = 1
  alter vzn acphase = 180
  ac dec 40 1k 1g
  set first = $curplot
  let tv = -(v(op1) - v(on1)) / (v(yp1) - v(yn1))
  alter vzp acmag = 0
  alter vzn acmag = 0

  alter izp acmag = 1
  alter izn acmag = 1
  alter izn acphase = 180
  ac dec 40 1k 1g
  let ia = -(i(vzp) - i(vzn))
  let ib = 2 - (i(vzp) - i(vzn))
  let ti = -ia / ib
  let tv = {$first}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  alter izp acmag = 0
  alter izn acmag = 0

  let lmag = db(loop)
  let lph = ph(loop)
  meas ac crossing when lmag = 0 fall = last
  meas ac phase find lph when lmag = 0 fall = last
  let margin = phase * 180 / pi + 180
  if phase gt 0
    let margin = phase * 180 / pi - 180
  end
  echo INT1 crosses at $&crossing Hz at alpha $target, margin $&margin deg
  if margin lt $pm
    set pm = "$&margin"
  end
end
echo pm_deg = $pm
.endc
.end
