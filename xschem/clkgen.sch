v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {en is sampled on a rising clk edge, so the first phi1 after enable is whole.
A falling en clears the flop at once.} -160 -150 0 0 0.25 0.25 {}
T {enable flop, async clear} -90 130 0 0 0.2 0.2 {}
T {phi1 gate, clk inverted inside} 240 -90 0 0 0.2 0.2 {}
T {phi2 gate} 240 110 0 0 0.2 0.2 {}
T {drives about 200 ff} 500 -50 0 0 0.2 0.2 {}
T {drives about 200 ff} 500 150 0 0 0.2 0.2 {}
T {fed from the loaded phi1} 740 -50 0 0 0.2 0.2 {}
T {second delay, one alone
gives 1.0 ns at ff_hot} 940 -80 0 0 0.2 0.2 {}
T {fed from the loaded phi2} 740 150 0 0 0.2 0.2 {}
T {second delay, one alone
gives 1.0 ns at ff_hot} 940 120 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=clk}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=en}
C {devices/iopin.sym} -300 60 0 0 {name=p3 lab=phi1}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=phi2}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=vss}
C {sky130_stdcells/dfrbp_1.sym} 0 200 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 180 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} -90 200 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -90 220 0 0 {name=l3 lab=en}
C {devices/lab_pin.sym} 90 180 0 0 {name=l4 lab=run}
C {devices/lab_pin.sym} 90 200 0 0 {name=l5 lab=stop}
C {sky130_stdcells/nor3b_1.sym} 300 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 -40 0 0 {name=l6 lab=phi2_late}
C {devices/lab_pin.sym} 240 0 0 0 {name=l7 lab=stop}
C {devices/lab_pin.sym} 240 40 0 0 {name=l8 lab=clk}
C {devices/lab_pin.sym} 360 0 0 0 {name=l9 lab=phi1_int}
C {sky130_stdcells/nor3_1.sym} 300 200 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 160 0 0 {name=l10 lab=phi1_late}
C {devices/lab_pin.sym} 240 200 0 0 {name=l11 lab=stop}
C {devices/lab_pin.sym} 240 240 0 0 {name=l12 lab=clk}
C {devices/lab_pin.sym} 360 200 0 0 {name=l13 lab=phi2_int}
C {sky130_stdcells/buf_2.sym} 550 0 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 510 0 0 0 {name=l14 lab=phi1_int}
C {devices/lab_pin.sym} 590 0 0 0 {name=l15 lab=phi1}
C {sky130_stdcells/buf_2.sym} 550 200 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 510 200 0 0 {name=l16 lab=phi2_int}
C {devices/lab_pin.sym} 590 200 0 0 {name=l17 lab=phi2}
C {sky130_stdcells/dlygate4sd3_1.sym} 800 0 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 0 0 0 {name=l18 lab=phi1}
C {devices/lab_pin.sym} 840 0 0 0 {name=l19 lab=phi1_mid}
C {sky130_stdcells/dlygate4sd3_1.sym} 1000 0 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 960 0 0 0 {name=l20 lab=phi1_mid}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l21 lab=phi1_late}
C {sky130_stdcells/dlygate4sd3_1.sym} 800 200 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 200 0 0 {name=l22 lab=phi2}
C {devices/lab_pin.sym} 840 200 0 0 {name=l23 lab=phi2_mid}
C {sky130_stdcells/dlygate4sd3_1.sym} 1000 200 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 960 200 0 0 {name=l24 lab=phi2_mid}
C {devices/lab_pin.sym} 1040 200 0 0 {name=l25 lab=phi2_late}
