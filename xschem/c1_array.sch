v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {every capacitor has c0 on top, the summing-node side,
and the trim switches are on the bottom plates} -200 -480 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=top}
C {devices/iopin.sym} -200 30 0 0 {name=p2 lab=bot}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=t0}
C {devices/iopin.sym} -200 90 0 0 {name=p4 lab=t1}
C {devices/iopin.sym} -200 120 0 0 {name=p5 lab=t2}
C {devices/iopin.sym} -200 150 0 0 {name=p6 lab=t3}
C {devices/iopin.sym} -200 180 0 0 {name=p7 lab=vss}
T {base unit, eight
make cbase 4.13 pf} -40 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=C1 model=cap_mim_m3_1 W=15.91 L=15.91 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l1 lab=top}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l2 lab=bot}
T {base unit, eight
make cbase 4.13 pf} 120 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -300 0 0 {name=C2 model=cap_mim_m3_1 W=15.91 L=15.91 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 -330 0 0 {name=l3 lab=top}
C {devices/lab_pin.sym} 160 -270 0 0 {name=l4 lab=bot}
T {base unit, eight
make cbase 4.13 pf} 280 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -300 0 0 {name=C3 model=cap_mim_m3_1 W=15.91 L=15.91 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l5 lab=top}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l6 lab=bot}
T {base unit, eight
make cbase 4.13 pf} 440 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -300 0 0 {name=C4 model=cap_mim_m3_1 W=15.91 L=15.91 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -330 0 0 {name=l7 lab=top}
C {devices/lab_pin.sym} 480 -270 0 0 {name=l8 lab=bot}
T {base unit, eight
make cbase 4.13 pf} 600 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -300 0 0 {name=C5 model=cap_mim_m3_1 W=15.91 L=15.91 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -330 0 0 {name=l9 lab=top}
C {devices/lab_pin.sym} 640 -270 0 0 {name=l10 lab=bot}
T {base unit, eight
make cbase 4.13 pf} 760 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -300 0 0 {name=C6 model=cap_mim_m3_1 W=15.91 L=15.91 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -330 0 0 {name=l11 lab=top}
C {devices/lab_pin.sym} 800 -270 0 0 {name=l12 lab=bot}
T {base unit, eight
make cbase 4.13 pf} 920 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -300 0 0 {name=C7 model=cap_mim_m3_1 W=15.91 L=15.91 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -330 0 0 {name=l13 lab=top}
C {devices/lab_pin.sym} 960 -270 0 0 {name=l14 lab=bot}
T {base unit, eight
make cbase 4.13 pf} 1080 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 -300 0 0 {name=C8 model=cap_mim_m3_1 W=15.91 L=15.91 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -330 0 0 {name=l15 lab=top}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=l16 lab=bot}
T {trim unit, 70 ff
= 1.5% of 4.69 pf} -40 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 100 0 0 {name=C9 model=cap_mim_m3_1 W=5.78 L=5.78 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l17 lab=top}
C {devices/lab_pin.sym} 20 130 0 0 {name=l18 lab=b0_1}
T {w = 1, 0.42 settles
too slowly at ss_cold} -40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1
L=0.15
W=1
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
C {devices/lab_pin.sym} 20 170 0 0 {name=l19 lab=b0_1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l20 lab=t0}
C {devices/lab_pin.sym} 20 230 0 0 {name=l21 lab=bot}
C {devices/lab_pin.sym} 20 200 0 0 {name=l22 lab=vss}
T {trim unit, 70 ff
= 1.5% of 4.69 pf} 120 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 100 0 0 {name=C10 model=cap_mim_m3_1 W=5.78 L=5.78 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 70 0 0 {name=l23 lab=top}
C {devices/lab_pin.sym} 180 130 0 0 {name=l24 lab=b1_1}
T {w = 1, 0.42 settles
too slowly at ss_cold} 120 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 200 0 0 {name=M2
L=0.15
W=1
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
C {devices/lab_pin.sym} 180 170 0 0 {name=l25 lab=b1_1}
C {devices/lab_pin.sym} 140 200 0 0 {name=l26 lab=t1}
C {devices/lab_pin.sym} 180 230 0 0 {name=l27 lab=bot}
C {devices/lab_pin.sym} 180 200 0 0 {name=l28 lab=vss}
T {trim unit, 70 ff
= 1.5% of 4.69 pf} 280 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 100 0 0 {name=C11 model=cap_mim_m3_1 W=5.78 L=5.78 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 70 0 0 {name=l29 lab=top}
C {devices/lab_pin.sym} 340 130 0 0 {name=l30 lab=b1_2}
T {w = 1, 0.42 settles
too slowly at ss_cold} 280 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=M3
L=0.15
W=1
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
C {devices/lab_pin.sym} 340 170 0 0 {name=l31 lab=b1_2}
C {devices/lab_pin.sym} 300 200 0 0 {name=l32 lab=t1}
C {devices/lab_pin.sym} 340 230 0 0 {name=l33 lab=bot}
C {devices/lab_pin.sym} 340 200 0 0 {name=l34 lab=vss}
T {trim unit, 70 ff
= 1.5% of 4.69 pf} 440 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 100 0 0 {name=C12 model=cap_mim_m3_1 W=5.78 L=5.78 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 70 0 0 {name=l35 lab=top}
C {devices/lab_pin.sym} 500 130 0 0 {name=l36 lab=b2_1}
T {w = 1, 0.42 settles
too slowly at ss_cold} 440 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=M4
L=0.15
W=1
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
C {devices/lab_pin.sym} 500 170 0 0 {name=l37 lab=b2_1}
C {devices/lab_pin.sym} 460 200 0 0 {name=l38 lab=t2}
C {devices/lab_pin.sym} 500 230 0 0 {name=l39 lab=bot}
C {devices/lab_pin.sym} 500 200 0 0 {name=l40 lab=vss}
T {trim unit, 70 ff
= 1.5% of 4.69 pf} 600 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 100 0 0 {name=C13 model=cap_mim_m3_1 W=5.78 L=5.78 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 70 0 0 {name=l41 lab=top}
C {devices/lab_pin.sym} 660 130 0 0 {name=l42 lab=b2_2}
T {w = 1, 0.42 settles
too slowly at ss_cold} 600 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=M5
L=0.15
W=1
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
C {devices/lab_pin.sym} 660 170 0 0 {name=l43 lab=b2_2}
C {devices/lab_pin.sym} 620 200 0 0 {name=l44 lab=t2}
C {devices/lab_pin.sym} 660 230 0 0 {name=l45 lab=bot}
C {devices/lab_pin.sym} 660 200 0 0 {name=l46 lab=vss}
T {trim unit, 70 ff
= 1.5% of 4.69 pf} 760 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 100 0 0 {name=C14 model=cap_mim_m3_1 W=5.78 L=5.78 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l47 lab=top}
C {devices/lab_pin.sym} 820 130 0 0 {name=l48 lab=b2_3}
T {w = 1, 0.42 settles
too slowly at ss_cold} 760 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M6
L=0.15
W=1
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
C {devices/lab_pin.sym} 820 170 0 0 {name=l49 lab=b2_3}
C {devices/lab_pin.sym} 780 200 0 0 {name=l50 lab=t2}
C {devices/lab_pin.sym} 820 230 0 0 {name=l51 lab=bot}
C {devices/lab_pin.sym} 820 200 0 0 {name=l52 lab=vss}
T {trim unit, 70 ff
= 1.5% of 4.69 pf} 920 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 100 0 0 {name=C15 model=cap_mim_m3_1 W=5.78 L=5.78 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 70 0 0 {name=l53 lab=top}
C {devices/lab_pin.sym} 980 130 0 0 {name=l54 lab=b2_4}
T {w = 1, 0.42 settles
too slowly at ss_cold} 920 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=M7
L=0.15
W=1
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
C {devices/lab_pin.sym} 980 170 0 0 {name=l55 lab=b2_4}
C {devices/lab_pin.sym} 940 200 0 0 {name=l56 lab=t2}
C {devices/lab_pin.sym} 980 230 0 0 {name=l57 lab=bot}
C {devices/lab_pin.sym} 980 200 0 0 {name=l58 lab=vss}
T {trim unit, 70 ff
= 1.5% of 4.69 pf} 1080 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 100 0 0 {name=C16 model=cap_mim_m3_1 W=5.78 L=5.78 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 70 0 0 {name=l59 lab=top}
C {devices/lab_pin.sym} 1140 130 0 0 {name=l60 lab=b3_1}
T {w = 1, 0.42 settles
too slowly at ss_cold} 1080 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 200 0 0 {name=M8
L=0.15
W=1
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
C {devices/lab_pin.sym} 1140 170 0 0 {name=l61 lab=b3_1}
C {devices/lab_pin.sym} 1100 200 0 0 {name=l62 lab=t3}
C {devices/lab_pin.sym} 1140 230 0 0 {name=l63 lab=bot}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l64 lab=vss}
T {trim unit, 70 ff
= 1.5% of 4.69 pf} 1240 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 100 0 0 {name=C17 model=cap_mim_m3_1 W=5.78 L=5.78 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 70 0 0 {name=l65 lab=top}
C {devices/lab_pin.sym} 1300 130 0 0 {name=l66 lab=b3_2}
T {w = 1, 0.42 settles
too slowly at ss_cold} 1240 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 200 0 0 {name=M9
L=0.15
W=1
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
C {devices/lab_pin.sym} 1300 170 0 0 {name=l67 lab=b3_2}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l68 lab=t3}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l69 lab=bot}
C {devices/lab_pin.sym} 1300 200 0 0 {name=l70 lab=vss}
T {trim unit, 70 ff
= 1.5% of 4.69 pf} 1400 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 100 0 0 {name=C18 model=cap_mim_m3_1 W=5.78 L=5.78 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 70 0 0 {name=l71 lab=top}
C {devices/lab_pin.sym} 1460 130 0 0 {name=l72 lab=b3_3}
T {w = 1, 0.42 settles
too slowly at ss_cold} 1400 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 200 0 0 {name=M10
L=0.15
W=1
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
C {devices/lab_pin.sym} 1460 170 0 0 {name=l73 lab=b3_3}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l74 lab=t3}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l75 lab=bot}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l76 lab=vss}
T {trim unit, 70 ff
= 1.5% of 4.69 pf} 1560 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 100 0 0 {name=C19 model=cap_mim_m3_1 W=5.78 L=5.78 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l77 lab=top}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l78 lab=b3_4}
T {w = 1, 0.42 settles
too slowly at ss_cold} 1560 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M11
L=0.15
W=1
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
C {devices/lab_pin.sym} 1620 170 0 0 {name=l79 lab=b3_4}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l80 lab=t3}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l81 lab=bot}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l82 lab=vss}
T {trim unit, 70 ff
= 1.5% of 4.69 pf} 1720 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 100 0 0 {name=C20 model=cap_mim_m3_1 W=5.78 L=5.78 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 70 0 0 {name=l83 lab=top}
C {devices/lab_pin.sym} 1780 130 0 0 {name=l84 lab=b3_5}
T {w = 1, 0.42 settles
too slowly at ss_cold} 1720 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 200 0 0 {name=M12
L=0.15
W=1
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
C {devices/lab_pin.sym} 1780 170 0 0 {name=l85 lab=b3_5}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l86 lab=t3}
C {devices/lab_pin.sym} 1780 230 0 0 {name=l87 lab=bot}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l88 lab=vss}
T {trim unit, 70 ff
= 1.5% of 4.69 pf} 1880 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 100 0 0 {name=C21 model=cap_mim_m3_1 W=5.78 L=5.78 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1940 70 0 0 {name=l89 lab=top}
C {devices/lab_pin.sym} 1940 130 0 0 {name=l90 lab=b3_6}
T {w = 1, 0.42 settles
too slowly at ss_cold} 1880 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 200 0 0 {name=M13
L=0.15
W=1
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
C {devices/lab_pin.sym} 1940 170 0 0 {name=l91 lab=b3_6}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l92 lab=t3}
C {devices/lab_pin.sym} 1940 230 0 0 {name=l93 lab=bot}
C {devices/lab_pin.sym} 1940 200 0 0 {name=l94 lab=vss}
T {trim unit, 70 ff
= 1.5% of 4.69 pf} 2040 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 100 0 0 {name=C22 model=cap_mim_m3_1 W=5.78 L=5.78 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 70 0 0 {name=l95 lab=top}
C {devices/lab_pin.sym} 2100 130 0 0 {name=l96 lab=b3_7}
T {w = 1, 0.42 settles
too slowly at ss_cold} 2040 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 200 0 0 {name=M14
L=0.15
W=1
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
C {devices/lab_pin.sym} 2100 170 0 0 {name=l97 lab=b3_7}
C {devices/lab_pin.sym} 2060 200 0 0 {name=l98 lab=t3}
C {devices/lab_pin.sym} 2100 230 0 0 {name=l99 lab=bot}
C {devices/lab_pin.sym} 2100 200 0 0 {name=l100 lab=vss}
T {trim unit, 70 ff
= 1.5% of 4.69 pf} 2200 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2260 100 0 0 {name=C23 model=cap_mim_m3_1 W=5.78 L=5.78 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2260 70 0 0 {name=l101 lab=top}
C {devices/lab_pin.sym} 2260 130 0 0 {name=l102 lab=b3_8}
T {w = 1, 0.42 settles
too slowly at ss_cold} 2200 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 200 0 0 {name=M15
L=0.15
W=1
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
C {devices/lab_pin.sym} 2260 170 0 0 {name=l103 lab=b3_8}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l104 lab=t3}
C {devices/lab_pin.sym} 2260 230 0 0 {name=l105 lab=bot}
C {devices/lab_pin.sym} 2260 200 0 0 {name=l106 lab=vss}
