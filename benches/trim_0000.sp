* trim_0000: the response bench at trim code 0000
.include "benches/chip.spice"
.include "benches/multitone_source.spice"

.control
alter @vt3[pwl] = [ 0 0 ]
save v(sp) v(sn) v(voutp) v(voutn) v(xdut.vcp) v(xdut.vcn)
tran 5n 32u
wrdata response.dat v(sp)-v(sn) v(voutp)-v(voutn) v(xdut.vcp) v(xdut.vcn)
.endc
.end
