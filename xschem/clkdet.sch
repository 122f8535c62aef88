v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {each rising clk edge empties ramp through a short pulse; a clock stopped
high or low lets pb1 charge it past the inverter threshold, and clk_ok falls} -300 -170 0 0 0.25 0.25 {}
T {delay, 0.1 pf: late follows clk
in an rc of about 4 ns} 40 45 0 0 0.15 0.15 {}
T {about 37 kohm; late stays
between the rails} 240 45 0 0 0.15 0.15 {}
T {discharge, 1.5/0.15: a pulse leaves ramp a
few mv above vss at ff_hot, so the turn-off
charge of the gate never pulls it below} 440 45 0 0 0.15 0.15 {}
T {en low opens the discharge path. tail
follows ramp only to vdd - vth, so m1
never holds more than the supply} 640 45 0 0 0.15 0.15 {}
T {pulse = clk and not late: high from each
rising clk edge until late crosses the
threshold, 2 to 4.5 ns} 840 45 0 0 0.15 0.15 {}
T {about 0.55 ua from pb1, corner to corner
within 5%; long for matching and output
resistance over the whole ramp} 40 345 0 0 0.15 0.15 {}
T {en low: ramp to vdd, so clk_ok is low
while the bias is off. minimum size, it
only holds ramp, which nothing else drives then} 440 345 0 0 0.15 0.15 {}
T {timing cap, 0.82 pf: threshold in 0.8 to
1.55 us, under 0.1 v a clock period. to vdd, so
ramp starts at the supply on a supply ramp} 840 345 0 0 0.15 0.15 {}
T {threshold 0.69 to 0.89 v} -40 640 0 0 0.15 0.15 {}
T {squares the slow edge
of the inverter} 260 640 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 -40 0 0 {name=p1 lab=clk}
C {devices/iopin.sym} -400 -10 0 0 {name=p2 lab=en}
C {devices/iopin.sym} -400 20 0 0 {name=p3 lab=pb1}
C {devices/iopin.sym} -400 50 0 0 {name=p4 lab=clk_ok}
C {devices/iopin.sym} -400 80 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 110 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 0 0 0 {name=R1
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M3
L=4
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
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M4
L=0.15
W=0.42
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_stdcells/inv_1.sym} 0 600 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/and2b_1.sym} 900 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/buf_1.sym} 300 600 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=late}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=late}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 lab=clk}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l6 lab=tail}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=pulse}
C {devices/lab_pin.sym} 420 0 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l10 lab=ramp}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 580 0 0 0 {name=l12 lab=en}
C {devices/lab_pin.sym} 620 0 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 20 270 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 20 330 0 0 {name=l15 lab=ramp}
C {devices/lab_pin.sym} -20 300 0 0 {name=l16 lab=pb1}
C {devices/lab_pin.sym} 20 300 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 420 270 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 420 330 0 0 {name=l19 lab=ramp}
C {devices/lab_pin.sym} 380 300 0 0 {name=l20 lab=en}
C {devices/lab_pin.sym} 420 300 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 800 270 0 0 {name=l22 lab=ramp}
C {devices/lab_pin.sym} 800 330 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} -40 600 0 0 {name=l24 lab=ramp}
C {devices/lab_pin.sym} 40 600 0 0 {name=l25 lab=running}
C {devices/lab_pin.sym} 260 600 0 0 {name=l26 lab=running}
C {devices/lab_pin.sym} 340 600 0 0 {name=l27 lab=clk_ok}
C {devices/lab_pin.sym} 840 -20 0 0 {name=l28 lab=late}
C {devices/lab_pin.sym} 840 20 0 0 {name=l29 lab=clk}
C {devices/lab_pin.sym} 960 0 0 0 {name=l30 lab=pulse}
