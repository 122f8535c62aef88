* gate_lines: settled gate lines at trim codes 0000, 1000 and 1111 in one run
.include "benches/chip.spice"

rsp vinp vcm 100
rsn vinn vcm 100

.options klu

.control
let high = @vdd[dc]
set high = "$&high"

* start at 1111, whose lines settle first, then 1000 at 13 us and 0000 at
* 20 us; each pin moves in the clock's low phase, so that tune_ctrl's trim
* register loads it on the next rising edge
alter @vt0[pwl] = [ 0 $high 12.94e-6 $high 12.941e-6 0 ]
alter @vt1[pwl] = [ 0 $high 12.94e-6 $high 12.941e-6 0 ]
alter @vt2[pwl] = [ 0 $high 12.94e-6 $high 12.941e-6 0 ]
alter @vt3[pwl] = [ 0 $high 19.94e-6 $high 19.941e-6 0 ]
save v(xdut.vcp) v(xdut.vcn) v(vdd)
tran 5n 27u

meas tran vsup avg v(vdd) from=12u to=27u

* each code's lines over the last microsecond before the next code, and the
* move between the two halves of that window
foreach code 1111 1000 0000
  if $code eq 1111
    let stop = 13u
  end
  if $code eq 1000
    let stop = 20u
  end
  if $code eq 0000
    let stop = 27u
  end
  let start = stop - 1u
  let middle = stop - 0.5u
  meas tran vcp_$code avg v(xdut.vcp) from=$&start to=$&stop
  meas tran vcn_$code avg v(xdut.vcn) from=$&start to=$&stop
  meas tran vcp_early_$code avg v(xdut.vcp) from=$&start to=$&middle
  meas tran vcn_early_$code avg v(xdut.vcn) from=$&start to=$&middle
  meas tran vcp_late_$code avg v(xdut.vcp) from=$&middle to=$&stop
  meas tran vcn_late_$code avg v(xdut.vcn) from=$&middle to=$&stop
  let moves = vector(2)
  let moves[0] = abs(vcp_late_$code - vcp_early_$code)
  let moves[1] = abs(vcn_late_$code - vcn_early_$code)
  let lines = vector(2)
  let lines[0] = vcp_$code
  let lines[1] = vcn_$code
  let drift_$code = 1000 * vecmax(moves)
  let high_$code = vecmax(lines)
  let low_$code = vecmin(lines)
end

let highs = vector(3)
let highs[0] = high_0000
let highs[1] = high_1000
let highs[2] = high_1111
let lows = vector(3)
let lows[0] = low_0000
let lows[1] = low_1000
let lows[2] = low_1111
let drifts = vector(3)
let drifts[0] = drift_0000
let drifts[1] = drift_1000
let drifts[2] = drift_1111
let gate_headroom_mv = 1000 * (vsup - vecmax(highs))
let gate_floor_v = vecmin(lows)
let gate_drift_mv = vecmax(drifts)
print gate_headroom_mv gate_floor_v gate_drift_mv
.endc
.end
