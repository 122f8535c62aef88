* start_high: op-amp outputs and summing nodes at VDD when the supply comes up
.include "benches/chip.spice"
.include "benches/tone_source.spice"

.ic v(xdut.y1p)={vdd} v(xdut.y1n)={vdd} v(xdut.y2p)={vdd} v(xdut.y2n)={vdd}
+ v(voutp)={vdd} v(voutn)={vdd} v(xdut.ctlp)={vdd} v(xdut.ctln)={vdd}
+ v(xdut.xfilter.xslice1.s1p)={vdd} v(xdut.xfilter.xslice1.s1n)={vdd}
+ v(xdut.xfilter.xint2.s2p)={vdd} v(xdut.xfilter.xint2.s2n)={vdd}
+ v(xdut.xfilter.xint3.s3p)={vdd} v(xdut.xfilter.xint3.s3n)={vdd}

.include "benches/stress_run.spice"
.end
