* 60 us of the whole circuit, written for 'measure tone'; the tone's last two
* periods and the gates' last 10 us show whether it ended in the working state
.control
save v(voutp) v(voutn) v(xdut.vcp) v(xdut.vcn) v(xdut.xmp) v(xdut.xmn) v(xdut.vrefp) v(xdut.vrefn)
tran 5n 60u
wrdata tone.dat v(voutp)-v(voutn) v(xdut.vcp) v(xdut.vcn)
let xmd = v(xdut.xmp) - v(xdut.xmn)
let refd = v(xdut.vrefp) - v(xdut.vrefn)
meas tran xm_v avg xmd from=50u to=60u
meas tran ref_v avg refd from=50u to=60u
let fm = ref_v / xm_v
print fm
.endc
