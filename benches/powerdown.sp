* powerdown: supply current with en held low, taken from a transient
.include "build/logic/tune_ctrl.spice"
.include "benches/board.spice"

rsp vinp vcm 100
rsn vinn vcm 100

.control
alter @ven[pwl] = [ 0 0 1u 0 ]
save i(vdd) i(vaux)
tran 10n 10u
meas tran idd avg i(vdd) from=5u to=10u
let powerdown_ua = -idd * 1e6
print powerdown_ua
.endc
.end
