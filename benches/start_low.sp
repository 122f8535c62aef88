* start_low: op-amp outputs and summing nodes at 0 V when the supply comes up
.include "benches/chip.spice"
.include "benches/tone_source.spice"

.ic v(xdut.y1p)=0 v(xdut.y1n)=0 v(xdut.y2p)=0 v(xdut.y2n)=0
+ v(voutp)=0 v(voutn)=0 v(xdut.ctlp)=0 v(xdut.ctln)=0
+ v(xdut.xfilter.xslice1.s1p)=0 v(xdut.xfilter.xslice1.s1n)=0
+ v(xdut.xfilter.xint2.s2p)=0 v(xdut.xfilter.xint2.s2n)=0
+ v(xdut.xfilter.xint3.s3p)=0 v(xdut.xfilter.xint3.s3n)=0

.include "benches/stress_run.spice"
.end
