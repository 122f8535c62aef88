v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail, six pb1 units (60 ua) for the first stage's gm} -20 -655 0 0 0.15 0.15 {}
T {input device, four 200/2 fingers, 1600 um2 for offset} -20 -455 0 0 0.15 0.15 {}
T {input device, four 200/2 fingers, 1600 um2 for offset} 980 -455 0 0 0.15 0.15 {}
T {load, long fingers for matching, scaled with the tail} -20 -205 0 0 0.15 0.15 {}
T {load, long fingers for matching, scaled with the tail} 480 -205 0 0 0.15 0.15 {}
T {fast load part, small, so that the class ab output leaves the common-mode loop its margin} 980 -205 0 0 0.15 0.15 {}
T {fast load part, small, so that the class ab output leaves the common-mode loop its margin} 1480 -205 0 0 0.15 0.15 {}
T {output device, 20 ua at rest} 2230 -205 0 0 0.15 0.15 {}
T {output pull-up, 20 ua at rest, driven through cb} 2230 -455 0 0 0.15 0.15 {}
T {output device, 20 ua at rest} 3230 -205 0 0 0.15 0.15 {}
T {output pull-up, 20 ua at rest, driven through cb} 3230 -455 0 0 0.15 0.15 {}
T {cmfb tail, nb1 unit} -20 295 0 0 0.15 0.15 {}
T {cmfb pair, lvt for tail headroom} 230 295 0 0 0.15 0.15 {}
T {cmfb pair, lvt for tail headroom} 480 295 0 0 0.15 0.15 {}
T {cmfb load, matches m39} 230 95 0 0 0.15 0.15 {}
T {cmfb mirror, size trades match for speed} 480 95 0 0 0.15 0.15 {}
T {cmfb mirror output} 730 95 0 0 0.15 0.15 {}
T {half-side replica, long part} 980 295 0 0 0.15 0.15 {}
T {half-side replica, fast part} 1230 295 0 0 0.15 0.15 {}
T {filter to the long load gates} 1480 295 0 0 0.15 0.15 {}
T {the long load gates see cmfb through r1, so only the small fast gates load the cmfb node} 980 330 0 0 0.15 0.15 {}
T {sense, about 190 k} 1980 295 0 0 0.15 0.15 {}
T {sense, about 190 k} 2230 295 0 0 0.15 0.15 {}
T {sense bypass} 2480 295 0 0 0.15 0.15 {}
T {sense bypass} 2730 295 0 0 0.15 0.15 {}
T {nulling resistor, about 6 k, for the class ab output's gm} 3230 295 0 0 0.15 0.15 {}
T {nulling resistor, about 6 k, for the class ab output's gm} 3480 295 0 0 0.15 0.15 {}
T {miller cap, about 1.8 pf} 3730 295 0 0 0.15 0.15 {}
T {miller cap, about 1.8 pf} 3980 295 0 0 0.15 0.15 {}
T {cross cap z2 to outp, about 0.8 pf: against c3 in the
differential loop (wider gbw), with it in the cm loop} 4230 295 0 0 0.15 0.15 {}
T {cross cap z1 to outn, as c5 for the other side} 4480 295 0 0 0.15 0.15 {}
T {the cross caps subtract from the miller cap in the differential loop and add to it in the common-mode loop, which lets the cmfb pair be strong (small output common-mode error) and still stable} 3730 330 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 -170 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 -140 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 -110 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -400 -50 0 0 {name=p5 lab=vocm}
C {devices/iopin.sym} -400 -20 0 0 {name=p6 lab=nb1}
C {devices/iopin.sym} -400 10 0 0 {name=p7 lab=pb1}
C {devices/iopin.sym} -400 40 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 70 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=M1
L=1
W=60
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
C {devices/lab_pin.sym} 20 -730 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -670 0 0 {name=l2 lab=tail}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l3 lab=pb1}
C {devices/lab_pin.sym} 20 -700 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -500 0 0 {name=M3
L=2
W=800
nf=4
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
C {devices/lab_pin.sym} 20 -530 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l10 lab=x1}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l11 lab=inp}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l12 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -500 0 0 {name=M7
L=2
W=800
nf=4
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
C {devices/lab_pin.sym} 1020 -530 0 0 {name=l25 lab=tail}
C {devices/lab_pin.sym} 1020 -470 0 0 {name=l26 lab=x2}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l27 lab=inn}
C {devices/lab_pin.sym} 1020 -500 0 0 {name=l28 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=M11
L=10
W=41.25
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
C {devices/lab_pin.sym} 20 -280 0 0 {name=l41 lab=x1}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l43 lab=vbl}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -250 0 0 {name=M13
L=10
W=41.25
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
C {devices/lab_pin.sym} 520 -280 0 0 {name=l49 lab=x2}
C {devices/lab_pin.sym} 520 -220 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l51 lab=vbl}
C {devices/lab_pin.sym} 520 -250 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -250 0 0 {name=M15
L=6
W=2.25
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
C {devices/lab_pin.sym} 1020 -280 0 0 {name=l57 lab=x1}
C {devices/lab_pin.sym} 1020 -220 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l59 lab=cmfb}
C {devices/lab_pin.sym} 1020 -250 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -250 0 0 {name=M17
L=6
W=2.25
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
C {devices/lab_pin.sym} 1520 -280 0 0 {name=l65 lab=x2}
C {devices/lab_pin.sym} 1520 -220 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1480 -250 0 0 {name=l67 lab=cmfb}
C {devices/lab_pin.sym} 1520 -250 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2250 -250 0 0 {name=M19
L=0.5
W=10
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
C {devices/lab_pin.sym} 2270 -280 0 0 {name=l73 lab=outp}
C {devices/lab_pin.sym} 2270 -220 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 2230 -250 0 0 {name=l75 lab=x1}
C {devices/lab_pin.sym} 2270 -250 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2250 -500 0 0 {name=M20
L=1
W=20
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
C {devices/lab_pin.sym} 2270 -530 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 2270 -470 0 0 {name=l78 lab=outp}
C {devices/lab_pin.sym} 2230 -500 0 0 {name=l79 lab=pgp}
C {devices/lab_pin.sym} 2270 -500 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3250 -250 0 0 {name=M27
L=0.5
W=10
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
C {devices/lab_pin.sym} 3270 -280 0 0 {name=l105 lab=outn}
C {devices/lab_pin.sym} 3270 -220 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 3230 -250 0 0 {name=l107 lab=x2}
C {devices/lab_pin.sym} 3270 -250 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3250 -500 0 0 {name=M28
L=1
W=20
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
C {devices/lab_pin.sym} 3270 -530 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 3270 -470 0 0 {name=l110 lab=outn}
C {devices/lab_pin.sym} 3230 -500 0 0 {name=l111 lab=pgn}
C {devices/lab_pin.sym} 3270 -500 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M35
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
C {devices/lab_pin.sym} 20 220 0 0 {name=l137 lab=ctail}
C {devices/lab_pin.sym} 20 280 0 0 {name=l138 lab=vss}
C {devices/lab_pin.sym} -20 250 0 0 {name=l139 lab=nb1}
C {devices/lab_pin.sym} 20 250 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 250 0 0 {name=M36
L=2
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
C {devices/lab_pin.sym} 270 220 0 0 {name=l141 lab=da}
C {devices/lab_pin.sym} 270 280 0 0 {name=l142 lab=ctail}
C {devices/lab_pin.sym} 230 250 0 0 {name=l143 lab=cms}
C {devices/lab_pin.sym} 270 250 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 250 0 0 {name=M37
L=2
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
C {devices/lab_pin.sym} 520 220 0 0 {name=l145 lab=db}
C {devices/lab_pin.sym} 520 280 0 0 {name=l146 lab=ctail}
C {devices/lab_pin.sym} 480 250 0 0 {name=l147 lab=vocm}
C {devices/lab_pin.sym} 520 250 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 50 0 0 {name=M38
L=3
W=6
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
C {devices/lab_pin.sym} 270 20 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 270 80 0 0 {name=l150 lab=da}
C {devices/lab_pin.sym} 230 50 0 0 {name=l151 lab=da}
C {devices/lab_pin.sym} 270 50 0 0 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 50 0 0 {name=M39
L=3
W=6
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
C {devices/lab_pin.sym} 520 20 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 520 80 0 0 {name=l154 lab=db}
C {devices/lab_pin.sym} 480 50 0 0 {name=l155 lab=db}
C {devices/lab_pin.sym} 520 50 0 0 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 50 0 0 {name=M40
L=3
W=6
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
C {devices/lab_pin.sym} 770 20 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 770 80 0 0 {name=l158 lab=cmfb}
C {devices/lab_pin.sym} 730 50 0 0 {name=l159 lab=db}
C {devices/lab_pin.sym} 770 50 0 0 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=M41
L=10
W=5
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
C {devices/lab_pin.sym} 1020 220 0 0 {name=l161 lab=cmfb}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l162 lab=vss}
C {devices/lab_pin.sym} 980 250 0 0 {name=l163 lab=vbl}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1250 250 0 0 {name=M42
L=6
W=1.5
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
C {devices/lab_pin.sym} 1270 220 0 0 {name=l165 lab=cmfb}
C {devices/lab_pin.sym} 1270 280 0 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} 1230 250 0 0 {name=l167 lab=cmfb}
C {devices/lab_pin.sym} 1270 250 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 250 0 0 {name=R1
L=500
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 220 0 0 {name=l169 lab=cmfb}
C {devices/lab_pin.sym} 1500 280 0 0 {name=l170 lab=vbl}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 250 0 0 {name=R2
L=200
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 220 0 0 {name=l172 lab=outp}
C {devices/lab_pin.sym} 2000 280 0 0 {name=l173 lab=cms}
C {devices/lab_pin.sym} 1980 250 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2250 250 0 0 {name=R3
L=200
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2250 220 0 0 {name=l175 lab=outn}
C {devices/lab_pin.sym} 2250 280 0 0 {name=l176 lab=cms}
C {devices/lab_pin.sym} 2230 250 0 0 {name=l177 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 250 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 220 0 0 {name=l178 lab=outp}
C {devices/lab_pin.sym} 2500 280 0 0 {name=l179 lab=cms}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2750 250 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2750 220 0 0 {name=l180 lab=outn}
C {devices/lab_pin.sym} 2750 280 0 0 {name=l181 lab=cms}
C {sky130_fd_pr/res_high_po_1p41.sym} 3250 250 0 0 {name=R4
L=25
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3250 220 0 0 {name=l182 lab=x1}
C {devices/lab_pin.sym} 3250 280 0 0 {name=l183 lab=z1}
C {devices/lab_pin.sym} 3230 250 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 3500 250 0 0 {name=R5
L=25
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3500 220 0 0 {name=l185 lab=x2}
C {devices/lab_pin.sym} 3500 280 0 0 {name=l186 lab=z2}
C {devices/lab_pin.sym} 3480 250 0 0 {name=l187 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3750 250 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3750 220 0 0 {name=l188 lab=z1}
C {devices/lab_pin.sym} 3750 280 0 0 {name=l189 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 250 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4000 220 0 0 {name=l190 lab=z2}
C {devices/lab_pin.sym} 4000 280 0 0 {name=l191 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4250 250 0 0 {name=C5 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4250 220 0 0 {name=l192 lab=z2}
C {devices/lab_pin.sym} 4250 280 0 0 {name=l193 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 250 0 0 {name=C6 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4500 220 0 0 {name=l194 lab=z1}
C {devices/lab_pin.sym} 4500 280 0 0 {name=l195 lab=outn}
T {class ab: x1 and x2 also drive the pull-ups through cb, so each phi2 charge is moved without slewing; rb holds their dc at pb1 (time constant 0.8 us)} 4730 155 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4750 250 0 0 {name=RB1
L=500
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4750 220 0 0 {name=l196 lab=pb1}
C {devices/lab_pin.sym} 4750 280 0 0 {name=l197 lab=pgp}
C {devices/lab_pin.sym} 4730 250 0 0 {name=l198 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 5000 250 0 0 {name=RB2
L=500
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5000 220 0 0 {name=l199 lab=pb1}
C {devices/lab_pin.sym} 5000 280 0 0 {name=l200 lab=pgn}
C {devices/lab_pin.sym} 4980 250 0 0 {name=l201 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5250 250 0 0 {name=CB1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5250 220 0 0 {name=l202 lab=x1}
C {devices/lab_pin.sym} 5250 280 0 0 {name=l203 lab=pgp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5500 250 0 0 {name=CB2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5500 220 0 0 {name=l204 lab=x2}
C {devices/lab_pin.sym} 5500 280 0 0 {name=l205 lab=pgn}
