* ota_loop: loop gain of each filter op amp in its own integrator, loaded by the filter
.include "spice/filter.spice"

xf vinp vinn yp3 yn3 op1 on1 yp1 yn1 op2 on2 yp2 yn2 op3 on3
+ vcmr vrefp vrefn xmp xmn vcm vcm vcp vcn 0 nb1 nb2 pb1 pb2 zb vdd 0 filter
xb iref vdd nb1 nb2 pb1 pb2 zb bias_ok vdd 0 bias

* supplies, references and gate lines
vdd vdd 0 {vdd}
vaux aux 0 {vdd}
iiref aux iref dc 10u
riref aux iref 10meg
vcm vcm 0 {0.28 * vdd}
* the op amps' common-mode reference, which carries the common-mode probe and,
* in the transient, a 10 mV step
vcmr vcmr vcm dc 0 ac 0 pwl(0 0 1u 0 1.001u 10m)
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

* differential loop breaks: series voltage and shunt current injection at each
* op amp output; the common-mode loop closes inside the op amp, so it is taken
* from the reference's transfer H to the output common mode, T = H / (1 - H)
vzp1 yp1 op1 dc 0 ac 0
vzn1 yn1 on1 dc 0 ac 0
izp1 0 yp1 dc 0 ac 0
izn1 0 yn1 dc 0 ac 0
vzp2 yp2 op2 dc 0 ac 0
vzn2 yn2 on2 dc 0 ac 0
izp2 0 yp2 dc 0 ac 0
izn2 0 yn2 dc 0 ac 0
vzp3 yp3 op3 dc 0 ac 0
vzn3 yn3 on3 dc 0 ac 0
izp3 0 yp3 dc 0 ac 0
izn3 0 yn3 dc 0 ac 0

.control
set pm = 360
set cmpm = 360
set cmest = 360

* both ends of the tuning range of alpha
foreach target 0.3 0.75
  alter vsolve dc = 1
  alter valpha dc = $target
  op
  let gate_p = v(qcp)
  let gate_n = v(qcn)
  echo alpha $target: vcp $&gate_p V, vcn $&gate_n V
  alter vcp dc = $&gate_p
  alter vcn dc = $&gate_n
  alter vsolve dc = 0

  * differential loops
  foreach stage 1 2 3
    alter vzp$stage acmag = 1
    alter vzn$stage acmag = 1
    alter vzn$stage acphase = 180
    ac dec 40 1k 1g
    set first = $curplot
    let tv = -(v(op$stage) - v(on$stage)) / (v(yp$stage) - v(yn$stage))
    alter vzp$stage acmag = 0
    alter vzn$stage acmag = 0

    alter izp$stage acmag = 1
    alter izn$stage acmag = 1
    alter izn$stage acphase = 180
    ac dec 40 1k 1g
    let ia = -(i(vzp$stage) - i(vzn$stage))
    let ib = 2 - (i(vzp$stage) - i(vzn$stage))
    let ti = -ia / ib
    let tv = {$first}.tv
    let loop = (tv * ti - 1) / (tv + ti + 2)
    alter izp$stage acmag = 0
    alter izn$stage acmag = 0

    let lmag = db(loop)
    let lph = ph(loop)
    meas ac phase find lph when lmag = 0 fall = last
    let margin = phase * 180 / pi + 180
    if phase gt 0
      let margin = phase * 180 / pi - 180
    end
    echo differential margin of stage $stage, alpha $target: $&margin
    if margin lt $pm
      set pm = "$&margin"
    end
  end

  * common-mode loops
  alter vcmr acmag = 1
  ac dec 40 1k 1g
  alter vcmr acmag = 0
  foreach stage 1 2 3
    let h = (v(op$stage) + v(on$stage)) / 2
    let loop = h / (1 - h)
    let lmag = db(loop)
    let lph = ph(loop)
    meas ac phase find lph when lmag = 0 fall = last
    let margin = phase * 180 / pi + 180
    if phase gt 0
      let margin = phase * 180 / pi - 180
    end
    echo common-mode margin of stage $stage, alpha $target: $&margin
    if margin lt $cmpm
      set cmpm = "$&margin"
    end
  end

  * common-mode step: overshoot of each output common mode, read as the
  * margin of a two-pole loop (an estimate)
  tran 1n 3u
  foreach stage 1 2 3
    let cm = (v(op$stage) + v(on$stage)) / 2
    meas tran cm_start find cm at=0.99u
    meas tran cm_end avg cm from=2.5u to=3u
    meas tran cm_peak max cm from=1u to=2.5u
    let over = (cm_peak - cm_end) / (cm_end - cm_start)
    let damping = 1
    if over gt 1e-4
      let damping = -ln(over) / sqrt(pi^2 + ln(over)^2)
    end
    let estimate = atan(2 * damping / sqrt(sqrt(1 + 4 * damping^4) - 2 * damping^2)) * 180 / pi
    echo common-mode step of stage $stage, alpha $target: overshoot $&over, margin about $&estimate deg
    if estimate lt $cmest
      set cmest = "$&estimate"
    end
  end
end
echo pm_deg = $pm
echo cm_pm_deg = $cmpm
echo cm_pm_estimate_deg = $cmest
.endc
.end
