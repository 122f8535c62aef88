v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iref device, nb1 size: pin at 0.68 to 0.77 v} -20 45 0 0 0.15 0.15 {}
T {cascode: m1 and its copies at the same low vds} -20 -175 0 0 0.15 0.15 {}
T {four copies of m1 as fingers, 40 ua into the pb1 diodes} 180 45 0 0 0.15 0.15 {}
T {cascodes of those copies} 180 -175 0 0 0.15 0.15 {}
T {enable switch, drops a few mv} 980 45 0 0 0.15 0.15 {}
T {pb1 diode, four units at 40 ua: a stiff line} -20 265 0 0 0.15 0.15 {}
T {off: pb1 to vdd} 780 265 0 0 0.15 0.15 {}
T {four pb1 units feeding the nb1 diodes} -20 485 0 0 0.15 0.15 {}
T {nb1 diode, four units} -20 705 0 0 0.15 0.15 {}
T {off: nb1 to vss} 780 705 0 0 0.15 0.15 {}
T {two pb1 units, nb2 runs at 20 ua} -20 925 0 0 0.15 0.15 {}
T {weak diode: lower nfet 0.1 v above vdsat} 380 925 0 0 0.15 0.15 {}
T {off: nb2 to vss} 780 925 0 0 0.15 0.15 {}
T {weak diode: lower pfet 0.1 v above vdsat} -20 1145 0 0 0.15 0.15 {}
T {two nb1 units, pb2 runs at 20 ua} 380 1145 0 0 0.15 0.15 {}
T {off: pb2 to vdd} 780 1145 0 0 0.15 0.15 {}
T {pb1 unit, 10 ua} -20 1365 0 0 0.15 0.15 {}
T {nulling-device replica, same l and body} 180 1365 0 0 0.15 0.15 {}
T {second-stage unit replica, 10 ua} 380 1365 0 0 0.15 0.15 {}
T {off: zb to vss} 580 1365 0 0 0.15 0.15 {}
T {pull-up, 0.6 of a pb1 unit} -20 1585 0 0 0.15 0.15 {}
T {off: okb to vdd at once} 180 1585 0 0 0.15 0.15 {}
T {cascode on nb2} 380 1585 0 0 0.15 0.15 {}
T {nb1 unit, 10 ua} 580 1585 0 0 0.15 0.15 {}
T {delay to vdd: okb starts at the supply on a ramp with en high,
and falls at 4 ua, about 2 us, once the bias current flows, so that
the resets hold until nb1 and pb1 have settled on a 10 us ramp} 780 1585 0 0 0.15 0.15 {}
T {enb for the nfet switches} -40 1845 0 0 0.15 0.15 {}
T {bias_ok falls with en at once} 260 1845 0 0 0.15 0.15 {}
T {pb1 decoupling to vdd} -20 2065 0 0 0.15 0.15 {}
T {nb1 decoupling} 180 2065 0 0 0.15 0.15 {}
T {nb2 decoupling} 380 2065 0 0 0.15 0.15 {}
T {pb2 decoupling to vdd} 580 2065 0 0 0.15 0.15 {}
T {zb decoupling} 780 2065 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 -170 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} -400 -140 0 0 {name=p2 lab=en}
C {devices/iopin.sym} -400 -110 0 0 {name=p3 lab=nb1}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=nb2}
C {devices/iopin.sym} -400 -50 0 0 {name=p5 lab=pb1}
C {devices/iopin.sym} -400 -20 0 0 {name=p6 lab=pb2}
C {devices/iopin.sym} -400 10 0 0 {name=p7 lab=zb}
C {devices/iopin.sym} -400 40 0 0 {name=p8 lab=bias_ok}
C {devices/iopin.sym} -400 70 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 100 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=irefm}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=iref}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -220 0 0 {name=M39
L=0.5
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l5 lab=iref}
C {devices/lab_pin.sym} 20 -190 0 0 {name=l6 lab=irefm}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l7 lab=iref}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2
L=1
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l9 lab=pbm}
C {devices/lab_pin.sym} 220 30 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 180 0 0 0 {name=l11 lab=iref}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -220 0 0 {name=M40
L=0.5
W=80
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l13 lab=pbsink}
C {devices/lab_pin.sym} 220 -190 0 0 {name=l14 lab=pbm}
C {devices/lab_pin.sym} 180 -220 0 0 {name=l15 lab=iref}
C {devices/lab_pin.sym} 220 -220 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M6
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l41 lab=pb1}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l42 lab=pbsink}
C {devices/lab_pin.sym} 980 0 0 0 {name=l43 lab=en}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=M7
L=1
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 190 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 20 250 0 0 {name=l46 lab=pb1}
C {devices/lab_pin.sym} -20 220 0 0 {name=l47 lab=pb1}
C {devices/lab_pin.sym} 20 220 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 220 0 0 {name=M11
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 190 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 820 250 0 0 {name=l62 lab=pb1}
C {devices/lab_pin.sym} 780 220 0 0 {name=l63 lab=en}
C {devices/lab_pin.sym} 820 220 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M12
L=1
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 410 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 20 470 0 0 {name=l66 lab=nb1}
C {devices/lab_pin.sym} -20 440 0 0 {name=l67 lab=pb1}
C {devices/lab_pin.sym} 20 440 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M16
L=1
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 630 0 0 {name=l81 lab=nb1}
C {devices/lab_pin.sym} 20 690 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} -20 660 0 0 {name=l83 lab=nb1}
C {devices/lab_pin.sym} 20 660 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 660 0 0 {name=M20
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 630 0 0 {name=l97 lab=nb1}
C {devices/lab_pin.sym} 820 690 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 780 660 0 0 {name=l99 lab=enb}
C {devices/lab_pin.sym} 820 660 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=M21
L=1
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 850 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 20 910 0 0 {name=l102 lab=nb2}
C {devices/lab_pin.sym} -20 880 0 0 {name=l103 lab=pb1}
C {devices/lab_pin.sym} 20 880 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 880 0 0 {name=M23
L=2
W=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 850 0 0 {name=l109 lab=nb2}
C {devices/lab_pin.sym} 420 910 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 380 880 0 0 {name=l111 lab=nb2}
C {devices/lab_pin.sym} 420 880 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 880 0 0 {name=M25
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 850 0 0 {name=l117 lab=nb2}
C {devices/lab_pin.sym} 820 910 0 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 780 880 0 0 {name=l119 lab=enb}
C {devices/lab_pin.sym} 820 880 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=M26
L=1
W=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l122 lab=pb2}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l123 lab=pb2}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=M28
L=1
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l129 lab=pb2}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l131 lab=nb1}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1100 0 0 {name=M30
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l138 lab=pb2}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l139 lab=en}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=M31
L=1
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l142 lab=zb}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l143 lab=pb1}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1320 0 0 {name=M32
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1290 0 0 {name=l145 lab=zb}
C {devices/lab_pin.sym} 220 1350 0 0 {name=l146 lab=zbm}
C {devices/lab_pin.sym} 180 1320 0 0 {name=l147 lab=zb}
C {devices/lab_pin.sym} 220 1320 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1320 0 0 {name=M33
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1290 0 0 {name=l149 lab=zbm}
C {devices/lab_pin.sym} 420 1350 0 0 {name=l150 lab=vss}
C {devices/lab_pin.sym} 380 1320 0 0 {name=l151 lab=zbm}
C {devices/lab_pin.sym} 420 1320 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1320 0 0 {name=M34
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1290 0 0 {name=l153 lab=zb}
C {devices/lab_pin.sym} 620 1350 0 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} 580 1320 0 0 {name=l155 lab=enb}
C {devices/lab_pin.sym} 620 1320 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=M35
L=1
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1510 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l158 lab=okb}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l159 lab=pb1}
C {devices/lab_pin.sym} 20 1540 0 0 {name=l160 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1540 0 0 {name=M36
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1510 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 220 1570 0 0 {name=l162 lab=okb}
C {devices/lab_pin.sym} 180 1540 0 0 {name=l163 lab=en}
C {devices/lab_pin.sym} 220 1540 0 0 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1540 0 0 {name=M37
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1510 0 0 {name=l165 lab=okb}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l166 lab=okm}
C {devices/lab_pin.sym} 380 1540 0 0 {name=l167 lab=nb2}
C {devices/lab_pin.sym} 420 1540 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1540 0 0 {name=M38
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1510 0 0 {name=l169 lab=okm}
C {devices/lab_pin.sym} 620 1570 0 0 {name=l170 lab=vss}
C {devices/lab_pin.sym} 580 1540 0 0 {name=l171 lab=nb1}
C {devices/lab_pin.sym} 620 1540 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1540 0 0 {name=C1 model=cap_mim_m3_1 W=64 L=64 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1510 0 0 {name=l173 lab=okb}
C {devices/lab_pin.sym} 800 1570 0 0 {name=l174 lab=vdd}
C {sky130_stdcells/inv_1.sym} 0 1800 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 1800 0 0 {name=l175 lab=en}
C {devices/lab_pin.sym} 40 1800 0 0 {name=l176 lab=enb}
C {sky130_stdcells/nor2_1.sym} 300 1800 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 1780 0 0 {name=l177 lab=okb}
C {devices/lab_pin.sym} 240 1820 0 0 {name=l178 lab=enb}
C {devices/lab_pin.sym} 360 1800 0 0 {name=l179 lab=bias_ok}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2020 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1990 0 0 {name=l180 lab=vdd}
C {devices/lab_pin.sym} 0 2050 0 0 {name=l181 lab=pb1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2020 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1990 0 0 {name=l182 lab=nb1}
C {devices/lab_pin.sym} 200 2050 0 0 {name=l183 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2020 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1990 0 0 {name=l184 lab=nb2}
C {devices/lab_pin.sym} 400 2050 0 0 {name=l185 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2020 0 0 {name=C5 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1990 0 0 {name=l186 lab=vdd}
C {devices/lab_pin.sym} 600 2050 0 0 {name=l187 lab=pb2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2020 0 0 {name=C6 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1990 0 0 {name=l188 lab=zb}
C {devices/lab_pin.sym} 800 2050 0 0 {name=l189 lab=vss}
