* trim_1111: the response bench at trim code 1111
.include "benches/chip.spice"
.include "benches/multitone_source.spice"

.control
let high = @vdd[dc]
set high = "$&high"
alter @vt0[pwl] = [ 0 $high ]
alter @vt1[pwl] = [ 0 $high ]
alter @vt2[pwl] = [ 0 $high ]
save v(sp) v(sn) v(voutp) v(voutn) v(xdut.vcp) v(xdut.vcn)
tran 5n 32u
wrdata response.dat v(sp)-v(sn) v(voutp)-v(voutn) v(xdut.vcp) v(xdut.vcn)
.endc
.end
