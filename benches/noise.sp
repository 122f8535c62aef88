* noise: the whole circuit settles, then a copy of the filter held at the
* settled gate voltages gives its output noise from .noise with the clock stopped
* tune_ctrl as its gates: d_cosim can't start a second time in one run, and
* the op and noise analyses below set the circuit up again
.include "build/logic/tune_ctrl.spice"
.include "benches/board.spice"

.include "benches/copy_filter.spice"

* the chip's own input at rest
rsp vinp vcm 100
rsn vinn vcm 100

* the master's replica and a slave quad at the settled gates: Rm and a quad,
* summing nodes held at vcm, driven at the master's dV and at 1 mV
vlcm lcm 0 {0.28 * vdd}
vlp lrp lcm 0.15
vln lcm lrn 0.15
xrlp lxp lrp 0 sky130_fd_pr__res_high_po_1p41 l={rm_l}
xrln lxn lrn 0 sky130_fd_pr__res_high_po_1p41 l={rm_l}
xql lxp lxn lsp lsn ldump ngp ngn 0 rmos_quad
vlsp lsp lcm 0
vlsn lsn lcm 0
vsp srp ncm 0.5m
vsn ncm srn 0.5m
xrsp sxp srp 0 sky130_fd_pr__res_high_po_1p41 l={rm_l}
xrsn sxn srn 0 sky130_fd_pr__res_high_po_1p41 l={rm_l}
xqs sxp sxn ssp ssn sdump ngp ngn 0 rmos_quad
vssp ssp ncm 0
vssn ssn ncm 0

* C1 at the run's code, from its admittance at 1 MHz
xc1 c1t c1b tc0 tc1 tc2 tc3 0 c1_array
vc1t c1t 0 0
vc1b c1b 0 dc 0 ac 1

.control
save v(xdut.vcp) v(xdut.vcn) v(xdut.vrefp) v(xdut.vrefn) v(xdut.smp) v(xdut.smn) v(lcm)
tran 5n 16u
meas tran vcp_v avg v(xdut.vcp) from=12u to=16u
meas tran vcn_v avg v(xdut.vcn) from=12u to=16u
let refd = v(xdut.vrefp) - v(xdut.vrefn)
meas tran dv_v avg refd from=12u to=16u
let master_level = (v(xdut.smp) + v(xdut.smn)) / 2
meas tran master_level_v avg master_level from=12u to=16u
meas tran lcm_v avg v(lcm) from=12u to=16u
alter vgp = $&vcp_v
alter vgn = $&vcn_v
let half = dv_v / 2
alter vlp = $&half
alter vln = $&half
save all

* master and replica against slave, at the settled gates
set settled = $curplot
op
set dc = $curplot
let req_replica = {$settled}.dv_v / (i(vlsp) - i(vlsn))
let req_slave = 1e-3 / (i(vssp) - i(vssn))

* the replica again with its summing nodes where the master holds them
setplot $settled
alter vlcm = $&master_level_v
op
set own = $curplot
let req_own = {$settled}.dv_v / (i(vlsp) - i(vlsn))
setplot $settled
alter vlcm = $&lcm_v
ac lin 1 1e6 1e6
let c1_pf = abs(imag(i(vc1t))) / (2 * pi * 1e6) * 1e12
let req_master_error_pct = ({$dc}.req_replica * {$dc}.fclk * c1_pf * 1e-12 - 1) * 100
let slave_over_replica_pct = ({$dc}.req_slave / {$dc}.req_replica - 1) * 100
let master_level_mv = ({$settled}.master_level_v - {$settled}.lcm_v) * 1e3
let master_own_error_pct = ({$own}.req_own * {$dc}.fclk * c1_pf * 1e-12 - 1) * 100
print c1_pf req_master_error_pct slave_over_replica_pct master_level_mv master_own_error_pct
noise v(nfop, nfon) vns dec 20 100 100meg
set integrated = $curplot
setplot previous
wrdata noise_spectrum.dat onoise_spectrum
setplot $integrated
let noise_uv = onoise_total * 1e6
let dr_db = 20 * log10(0.8 / (2 * sqrt(2)) / onoise_total)
print noise_uv dr_db
.endc
.end
