v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {every current here is copied from nb1; pb1 only opens the supply switch} -420 -220 0 0 0.2 0.2 {}
T {supply switch of the output and the ties,
open while en is low; wide to drop about 5 mv} -20 -355 0 0 0.15 0.15 {}
T {mirror diode, l 4 for gain; lvt leaves
the pair room at ss_cold} 230 -355 0 0 0.15 0.15 {}
T {mirror output, as m4} 480 -355 0 0 0.15 0.15 {}
T {output device, w/l 240 so that it keeps
some gain 50 mv below vdd; a standard
device holds b low enough for the mirror} 730 -355 0 0 0.15 0.15 {}
T {pair, l 3 for gain; w 20 keeps the pole
at the sum well above the crossover} 230 -105 0 0 0.15 0.15 {}
T {pair, as m2} 480 -105 0 0 0.15 0.15 {}
T {tail, two nb1 units (20 ua)} 230 145 0 0 0.15 0.15 {}
T {output sink, one nb1 unit (10 ua)} 730 145 0 0 0.15 0.15 {}
T {tie, about 190 k: lifts the common mode
of the sum to about 0.85 v for the pair} 1030 -355 0 0 0.15 0.15 {}
T {tie, as r2} 1280 -355 0 0 0.15 0.15 {}
T {nulling resistor, about 9 k} 1030 145 0 0 0.15 0.15 {}
T {miller cap, 40 um square} 1280 145 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 -170 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 -140 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 -110 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=nb1}
C {devices/iopin.sym} -400 -50 0 0 {name=p5 lab=pb1}
C {devices/iopin.sym} -400 -20 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 10 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M8
L=0.5
W=200
nf=20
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
C {devices/lab_pin.sym} 20 -370 0 0 {name=l2 lab=top}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 lab=pb1}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -400 0 0 {name=M4
L=4
W=20
nf=2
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
C {devices/lab_pin.sym} 270 -430 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 270 -370 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 230 -400 0 0 {name=l7 lab=a}
C {devices/lab_pin.sym} 270 -400 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -400 0 0 {name=M5
L=4
W=20
nf=2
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
C {devices/lab_pin.sym} 520 -430 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 520 -370 0 0 {name=l10 lab=b}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l11 lab=a}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 750 -400 0 0 {name=M6
L=1
W=240
nf=12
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
C {devices/lab_pin.sym} 770 -430 0 0 {name=l13 lab=top}
C {devices/lab_pin.sym} 770 -370 0 0 {name=l14 lab=out}
C {devices/lab_pin.sym} 730 -400 0 0 {name=l15 lab=b}
C {devices/lab_pin.sym} 770 -400 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 -150 0 0 {name=M2
L=3
W=20
nf=2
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
C {devices/lab_pin.sym} 270 -180 0 0 {name=l17 lab=a}
C {devices/lab_pin.sym} 270 -120 0 0 {name=l18 lab=tail}
C {devices/lab_pin.sym} 230 -150 0 0 {name=l19 lab=inn}
C {devices/lab_pin.sym} 270 -150 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -150 0 0 {name=M3
L=3
W=20
nf=2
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
C {devices/lab_pin.sym} 520 -180 0 0 {name=l21 lab=b}
C {devices/lab_pin.sym} 520 -120 0 0 {name=l22 lab=tail}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l23 lab=inp}
C {devices/lab_pin.sym} 520 -150 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 100 0 0 {name=M1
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
C {devices/lab_pin.sym} 270 70 0 0 {name=l25 lab=tail}
C {devices/lab_pin.sym} 270 130 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 230 100 0 0 {name=l27 lab=nb1}
C {devices/lab_pin.sym} 270 100 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 100 0 0 {name=M7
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
C {devices/lab_pin.sym} 770 70 0 0 {name=l29 lab=out}
C {devices/lab_pin.sym} 770 130 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 730 100 0 0 {name=l31 lab=nb1}
C {devices/lab_pin.sym} 770 100 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1050 -400 0 0 {name=R2
L=188
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1050 -430 0 0 {name=l33 lab=top}
C {devices/lab_pin.sym} 1050 -370 0 0 {name=l34 lab=inp}
C {devices/lab_pin.sym} 1030 -400 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -400 0 0 {name=R3
L=188
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -430 0 0 {name=l36 lab=top}
C {devices/lab_pin.sym} 1300 -370 0 0 {name=l37 lab=inn}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1050 100 0 0 {name=R1
L=40
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1050 70 0 0 {name=l39 lab=b}
C {devices/lab_pin.sym} 1050 130 0 0 {name=l40 lab=z}
C {devices/lab_pin.sym} 1030 100 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 100 0 0 {name=C1 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 70 0 0 {name=l42 lab=z}
C {devices/lab_pin.sym} 1300 130 0 0 {name=l43 lab=out}
