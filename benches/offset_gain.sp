* offset_gain: the whole circuit settles, then 1 mV of input offset is put into
* each op amp of a copy of the filter at the settled gates, one at a time
.include "benches/chip.spice"
.include "benches/copy_filter.spice"

rsp vinp vcm 100
rsn vinn vcm 100

.control
save v(xdut.vcp) v(xdut.vcn)
tran 5n 20u
meas tran vcp_v avg v(xdut.vcp) from=15u to=20u
meas tran vcn_v avg v(xdut.vcn) from=15u to=20u
alter vgp = $&vcp_v
alter vgn = $&vcn_v
save all

* the pair's thresholds are set 1 mV apart one way, then the other, 2 mV of
* offset in all; delvto also carries the kit's process shift, which both
* states replace alike
set stages = ( xslice1 xint2 xint3 )
set index = 1
foreach stage $stages
  alter @m.xnf.{$stage}.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0.5e-3
  alter @m.xnf.{$stage}.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[delvto] = -0.5e-3
  op
  let up = v(nfop) - v(nfon)
  set up = "$&up"
  alter @m.xnf.{$stage}.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[delvto] = -0.5e-3
  alter @m.xnf.{$stage}.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0.5e-3
  op
  let gain = abs($up - (v(nfop) - v(nfon))) / 2e-3
  echo offset_gain_int$index = $&gain
  alter @m.xnf.{$stage}.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0
  alter @m.xnf.{$stage}.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0
  let index = $index + 1
  set index = "$&index"
end
.endc
.end
