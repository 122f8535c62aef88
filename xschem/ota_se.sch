v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nb1 is left open because every current here is copied from pb1} -420 -220 0 0 0.2 0.2 {}
T {tail 1, one pb1 unit (10 ua)} -20 -355 0 0 0.15 0.15 {}
T {tail 2, one pb1 unit (10 ua)} 230 -355 0 0 0.15 0.15 {}
T {pair 1, w/l 20 for low vsg} -20 -155 0 0 0.15 0.15 {}
T {pair 1, l 2 for gain} 230 -155 0 0 0.15 0.15 {}
T {pair 2, as m3} 480 -155 0 0 0.15 0.15 {}
T {pair 2, as m4} 730 -155 0 0 0.15 0.15 {}
T {mirror diode, lvt keeps x low} -20 95 0 0 0.15 0.15 {}
T {mirror output, as m7} 230 95 0 0 0.15 0.15 {}
T {output device, wo sized per instance so that it runs at the density of m7
with its load's dc current, which would otherwise show as input offset
through the low first-stage gain} 480 95 0 0 0.15 0.15 {}
T {output source, three pb1 units} 480 -355 0 0 0.15 0.15 {}
T {nulling resistor, about 5 k} 1280 95 0 0 0.15 0.15 {}
T {miller cap, ccw um square} 1530 95 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 -170 0 0 {name=p1 lab=inp1}
C {devices/iopin.sym} -400 -140 0 0 {name=p2 lab=inn1}
C {devices/iopin.sym} -400 -110 0 0 {name=p3 lab=inp2}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=inn2}
C {devices/iopin.sym} -400 -50 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -400 -20 0 0 {name=p6 lab=nb1}
C {devices/iopin.sym} -400 10 0 0 {name=p7 lab=pb1}
C {devices/iopin.sym} -400 40 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 70 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l2 lab=tail1}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 lab=pb1}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 -400 0 0 {name=M2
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
C {devices/lab_pin.sym} 270 -430 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 270 -370 0 0 {name=l6 lab=tail2}
C {devices/lab_pin.sym} 230 -400 0 0 {name=l7 lab=pb1}
C {devices/lab_pin.sym} 270 -400 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M3
L=2
W=40
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l9 lab=tail1}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l10 lab=x}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l11 lab=inp1}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l12 lab=tail1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -200 0 0 {name=M4
L=2
W=40
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 270 -230 0 0 {name=l13 lab=tail1}
C {devices/lab_pin.sym} 270 -170 0 0 {name=l14 lab=y}
C {devices/lab_pin.sym} 230 -200 0 0 {name=l15 lab=inn1}
C {devices/lab_pin.sym} 270 -200 0 0 {name=l16 lab=tail1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -200 0 0 {name=M5
L=2
W=40
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l17 lab=tail2}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l18 lab=x}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l19 lab=inp2}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l20 lab=tail2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -200 0 0 {name=M6
L=2
W=40
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 770 -230 0 0 {name=l21 lab=tail2}
C {devices/lab_pin.sym} 770 -170 0 0 {name=l22 lab=y}
C {devices/lab_pin.sym} 730 -200 0 0 {name=l23 lab=inn2}
C {devices/lab_pin.sym} 770 -200 0 0 {name=l24 lab=tail2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 50 0 0 {name=M7
L=3
W=24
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
C {devices/lab_pin.sym} 20 20 0 0 {name=l25 lab=y}
C {devices/lab_pin.sym} 20 80 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} -20 50 0 0 {name=l27 lab=y}
C {devices/lab_pin.sym} 20 50 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 50 0 0 {name=M8
L=3
W=24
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
C {devices/lab_pin.sym} 270 20 0 0 {name=l29 lab=x}
C {devices/lab_pin.sym} 270 80 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 230 50 0 0 {name=l31 lab=y}
C {devices/lab_pin.sym} 270 50 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 50 0 0 {name=M9
L=3
W=\{wo\}
nf=3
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
C {devices/lab_pin.sym} 520 20 0 0 {name=l33 lab=out}
C {devices/lab_pin.sym} 520 80 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 480 50 0 0 {name=l35 lab=x}
C {devices/lab_pin.sym} 520 50 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=M12
L=1
W=30
nf=3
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
C {devices/lab_pin.sym} 520 -430 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 520 -370 0 0 {name=l46 lab=out}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l47 lab=pb1}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 50 0 0 {name=R1
L=20
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 20 0 0 {name=l57 lab=x}
C {devices/lab_pin.sym} 1300 80 0 0 {name=l58 lab=z}
C {devices/lab_pin.sym} 1280 50 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 50 0 0 {name=C1 model=cap_mim_m3_1 W=\{ccw\} L=\{ccw\} MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1550 20 0 0 {name=l60 lab=z}
C {devices/lab_pin.sym} 1550 80 0 0 {name=l61 lab=out}
