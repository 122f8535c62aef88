* tone: whole circuit, 100 kHz at 0.8 Vpp differential output
.include "benches/chip.spice"

.include "benches/tone_source.spice"

* same THD and Fm as the default solver in three quarters of the time
.options klu

.control
save v(voutp) v(voutn) v(xdut.vcp) v(xdut.vcn) v(iref) v(vdd) i(vdd)
+ v(xdut.xmp) v(xdut.xmn) v(xdut.vrefp) v(xdut.vrefn)
+ v(xdut.xfilter.xslice1.x1p) v(xdut.xfilter.xslice1.x1n)
+ v(xdut.xfilter.xint2.x2p) v(xdut.xfilter.xint2.x2n)
+ v(xdut.xfilter.xint3.x3p) v(xdut.xfilter.xint3.x3n) v(xdut.rstb) v(ready)
tran 5n 41u
wrdata tone.dat v(voutp)-v(voutn) v(xdut.vcp) v(xdut.vcn)

meas tran idd avg i(vdd) from=31u to=41u
meas tran vsup avg v(vdd) from=31u to=41u
let power_mw = -idd * vsup * 1000
let x1d = v(xdut.xfilter.xslice1.x1p) - v(xdut.xfilter.xslice1.x1n)
let x2d = v(xdut.xfilter.xint2.x2p) - v(xdut.xfilter.xint2.x2n)
let x3d = v(xdut.xfilter.xint3.x3p) - v(xdut.xfilter.xint3.x3n)
meas tran x1_pp pp x1d from=21u to=41u
meas tran x2_pp pp x2d from=21u to=41u
meas tran x3_pp pp x3d from=21u to=41u
meas tran iref_off_v find v(iref) at=0.9u
meas tran iref_on_v find v(iref) at=31u
meas tran vcp_v avg v(xdut.vcp) from=31u to=41u
meas tran vcn_v avg v(xdut.vcn) from=31u to=41u
let x1_swing_mv = x1_pp * 500
let x2_swing_mv = x2_pp * 500
let x3_swing_mv = x3_pp * 500

* the F loop's settled scale factor, dV over the replica's differential X
let xmd = v(xdut.xmp) - v(xdut.xmn)
let refd = v(xdut.vrefp) - v(xdut.vrefn)
meas tran xm_v avg xmd from=31u to=41u
meas tran ref_v avg refd from=31u to=41u
let fm = ref_v / xm_v

* reset release after en, and ready after the release, in clocks of 125 ns
let half = vsup / 2
set half = "$&half"
meas tran release_s when v(xdut.rstb)=$half rise=1
meas tran ready_s when v(ready)=$half rise=1
let release_clocks = nint((release_s - 1u) / 125n)
let ready_clocks = nint((ready_s - release_s) / 125n)
print power_mw x1_swing_mv x2_swing_mv x3_swing_mv fm release_clocks ready_clocks
.endc
.end
