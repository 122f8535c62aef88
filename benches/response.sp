* response: whole circuit, 20 small tones at multiples of 50 kHz
.include "benches/chip.spice"

.include "benches/multitone_source.spice"

.control
save v(sp) v(sn) v(voutp) v(voutn) v(xdut.vcp) v(xdut.vcn)
tran 5n 32u
wrdata response.dat v(sp)-v(sn) v(voutp)-v(voutn) v(xdut.vcp) v(xdut.vcn)
.endc
.end
