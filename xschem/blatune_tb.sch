v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -180 -100 -140 -100 {lab=vinp}
N -180 -80 -140 -80 {lab=vinn}
N -180 -40 -140 -40 {lab=clk}
N -180 -20 -140 -20 {lab=iref}
N -180 0 -140 0 {lab=en}
N -180 40 -140 40 {lab=trim0}
N -180 60 -140 60 {lab=trim1}
N -180 80 -140 80 {lab=trim2}
N -180 100 -140 100 {lab=trim3}
N 140 -100 180 -100 {lab=voutp}
N 140 -80 180 -80 {lab=voutn}
N 140 -40 180 -40 {lab=vcm}
N 140 0 180 0 {lab=ready}
N 0 -200 0 -160 {lab=vdd}
N 0 160 0 200 {lab=GND}
N -720 350 -720 370 {lab=vdd}
N -720 430 -720 450 {lab=GND}
N -540 350 -540 370 {lab=aux}
N -540 430 -540 450 {lab=GND}
N -360 350 -360 370 {lab=aux}
N -360 430 -360 450 {lab=iref}
N -180 350 -180 370 {lab=aux}
N -180 430 -180 450 {lab=iref}
N 0 350 0 370 {lab=ens}
N 0 430 0 450 {lab=GND}
N 180 350 180 370 {lab=ens}
N 180 430 180 450 {lab=en}
N 360 350 360 370 {lab=clkraw}
N 360 430 360 450 {lab=GND}
N 600 350 600 370 {lab=clkraw}
N 600 430 600 450 {lab=clk}
N -720 550 -720 570 {lab=trim0}
N -720 630 -720 650 {lab=GND}
N -580 550 -580 570 {lab=trim1}
N -580 630 -580 650 {lab=GND}
N -440 550 -440 570 {lab=trim2}
N -440 630 -440 650 {lab=GND}
N -300 550 -300 570 {lab=tc3}
N -300 630 -300 650 {lab=GND}
N -160 550 -160 570 {lab=tc3}
N -160 630 -160 650 {lab=trim3}
N -680 750 -680 770 {lab=cms}
N -680 830 -680 850 {lab=GND}
N -740 780 -720 780 {lab=vcm}
N -740 820 -720 820 {lab=GND}
N -540 750 -540 770 {lab=sp}
N -540 830 -540 850 {lab=cms}
N -380 750 -380 770 {lab=sn}
N -380 830 -380 850 {lab=cms}
N -220 750 -220 770 {lab=sp}
N -220 830 -220 850 {lab=vinp}
N -80 750 -80 770 {lab=sn}
N -80 830 -80 850 {lab=vinn}
N 60 750 60 770 {lab=voutp}
N 60 830 60 850 {lab=GND}
N 200 750 200 770 {lab=voutn}
N 200 830 200 850 {lab=GND}
N 340 750 340 770 {lab=voutp}
N 340 830 340 850 {lab=cml}
N 480 750 480 770 {lab=voutn}
N 480 830 480 850 {lab=cml}
N 660 750 660 770 {lab=cml}
N 660 830 660 850 {lab=GND}
N 600 780 620 780 {lab=vcm}
N 600 820 620 820 {lab=GND}
C {blatune.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -180 -100 0 0 {name=p1 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} -180 -80 0 0 {name=p2 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} -180 -40 0 0 {name=p3 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -180 -20 0 0 {name=p4 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -180 0 0 0 {name=p5 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -180 40 0 0 {name=p6 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} -180 60 0 0 {name=p7 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} -180 80 0 0 {name=p8 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} -180 100 0 0 {name=p9 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 180 -100 0 1 {name=p10 sig_type=std_logic lab=voutp}
C {devices/lab_pin.sym} 180 -80 0 1 {name=p11 sig_type=std_logic lab=voutn}
C {devices/lab_pin.sym} 180 -40 0 1 {name=p12 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 180 0 0 1 {name=p13 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 0 -200 0 0 {name=p14 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 200 0 0 {name=l15 lab=GND}
C {devices/vsource.sym} -720 400 0 0 {name=vdd
value="\{vdd\}"}
C {devices/lab_pin.sym} -720 350 0 0 {name=p17 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -720 450 0 0 {name=l18 lab=GND}
C {devices/vsource.sym} -540 400 0 0 {name=vaux
value="\{vdd\}"}
C {devices/lab_pin.sym} -540 350 0 0 {name=p20 sig_type=std_logic lab=aux}
C {devices/gnd.sym} -540 450 0 0 {name=l21 lab=GND}
C {devices/isource.sym} -360 400 0 0 {name=iiref
value="10u"}
C {devices/lab_pin.sym} -360 350 0 0 {name=p23 sig_type=std_logic lab=aux}
C {devices/lab_pin.sym} -360 450 0 0 {name=p24 sig_type=std_logic lab=iref}
C {devices/res.sym} -180 400 0 0 {name=riref
value="10meg"
m=1}
C {devices/lab_pin.sym} -180 350 0 0 {name=p26 sig_type=std_logic lab=aux}
C {devices/lab_pin.sym} -180 450 0 0 {name=p27 sig_type=std_logic lab=iref}
C {devices/vsource.sym} 0 400 0 0 {name=ven
value="pwl(0 0 1u 0 1.001u \{vdd\})"}
C {devices/lab_pin.sym} 0 350 0 0 {name=p29 sig_type=std_logic lab=ens}
C {devices/gnd.sym} 0 450 0 0 {name=l30 lab=GND}
C {devices/res.sym} 180 400 0 0 {name=ren
value="50"
m=1}
C {devices/lab_pin.sym} 180 350 0 0 {name=p32 sig_type=std_logic lab=ens}
C {devices/lab_pin.sym} 180 450 0 0 {name=p33 sig_type=std_logic lab=en}
C {devices/vsource.sym} 360 400 0 0 {name=vclk
value="pulse(0 \{vdd\} 0 1n 1n 61.5n 125n)"}
C {devices/lab_pin.sym} 360 350 0 0 {name=p35 sig_type=std_logic lab=clkraw}
C {devices/gnd.sym} 360 450 0 0 {name=l36 lab=GND}
C {devices/res.sym} 600 400 0 0 {name=rclk
value="50"
m=1}
C {devices/lab_pin.sym} 600 350 0 0 {name=p38 sig_type=std_logic lab=clkraw}
C {devices/lab_pin.sym} 600 450 0 0 {name=p39 sig_type=std_logic lab=clk}
C {devices/res.sym} -720 600 0 0 {name=rt0
value="1k"
m=1}
C {devices/lab_pin.sym} -720 550 0 0 {name=p41 sig_type=std_logic lab=trim0}
C {devices/gnd.sym} -720 650 0 0 {name=l42 lab=GND}
C {devices/res.sym} -580 600 0 0 {name=rt1
value="1k"
m=1}
C {devices/lab_pin.sym} -580 550 0 0 {name=p44 sig_type=std_logic lab=trim1}
C {devices/gnd.sym} -580 650 0 0 {name=l45 lab=GND}
C {devices/res.sym} -440 600 0 0 {name=rt2
value="1k"
m=1}
C {devices/lab_pin.sym} -440 550 0 0 {name=p47 sig_type=std_logic lab=trim2}
C {devices/gnd.sym} -440 650 0 0 {name=l48 lab=GND}
C {devices/vsource.sym} -300 600 0 0 {name=vt3
value="\{vdd\}"}
C {devices/lab_pin.sym} -300 550 0 0 {name=p50 sig_type=std_logic lab=tc3}
C {devices/gnd.sym} -300 650 0 0 {name=l51 lab=GND}
C {devices/res.sym} -160 600 0 0 {name=rt3
value="1k"
m=1}
C {devices/lab_pin.sym} -160 550 0 0 {name=p53 sig_type=std_logic lab=tc3}
C {devices/lab_pin.sym} -160 650 0 0 {name=p54 sig_type=std_logic lab=trim3}
C {devices/vcvs.sym} -680 800 0 0 {name=ecm value=1}
C {devices/lab_pin.sym} -680 750 0 0 {name=p56 sig_type=std_logic lab=cms}
C {devices/gnd.sym} -680 850 0 0 {name=l57 lab=GND}
C {devices/lab_pin.sym} -740 780 0 0 {name=p58 sig_type=std_logic lab=vcm}
C {devices/gnd.sym} -740 820 0 0 {name=l59 lab=GND}
C {devices/vsource.sym} -540 800 0 0 {name=vsigp
value="sin(0 0.206 100k)"}
C {devices/lab_pin.sym} -540 750 0 0 {name=p61 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} -540 850 0 0 {name=p62 sig_type=std_logic lab=cms}
C {devices/vsource.sym} -380 800 0 0 {name=vsign
value="sin(0 -0.206 100k)"}
C {devices/lab_pin.sym} -380 750 0 0 {name=p64 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} -380 850 0 0 {name=p65 sig_type=std_logic lab=cms}
C {devices/res.sym} -220 800 0 0 {name=rsp
value="100"
m=1}
C {devices/lab_pin.sym} -220 750 0 0 {name=p67 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} -220 850 0 0 {name=p68 sig_type=std_logic lab=vinp}
C {devices/res.sym} -80 800 0 0 {name=rsn
value="100"
m=1}
C {devices/lab_pin.sym} -80 750 0 0 {name=p70 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} -80 850 0 0 {name=p71 sig_type=std_logic lab=vinn}
C {devices/capa.sym} 60 800 0 0 {name=clp
value="2p"
m=1}
C {devices/lab_pin.sym} 60 750 0 0 {name=p73 sig_type=std_logic lab=voutp}
C {devices/gnd.sym} 60 850 0 0 {name=l74 lab=GND}
C {devices/capa.sym} 200 800 0 0 {name=cln
value="2p"
m=1}
C {devices/lab_pin.sym} 200 750 0 0 {name=p76 sig_type=std_logic lab=voutn}
C {devices/gnd.sym} 200 850 0 0 {name=l77 lab=GND}
C {devices/res.sym} 340 800 0 0 {name=rlp
value="50k"
m=1}
C {devices/lab_pin.sym} 340 750 0 0 {name=p79 sig_type=std_logic lab=voutp}
C {devices/lab_pin.sym} 340 850 0 0 {name=p80 sig_type=std_logic lab=cml}
C {devices/res.sym} 480 800 0 0 {name=rln
value="50k"
m=1}
C {devices/lab_pin.sym} 480 750 0 0 {name=p82 sig_type=std_logic lab=voutn}
C {devices/lab_pin.sym} 480 850 0 0 {name=p83 sig_type=std_logic lab=cml}
C {devices/vcvs.sym} 660 800 0 0 {name=ecml value=1}
C {devices/lab_pin.sym} 660 750 0 0 {name=p85 sig_type=std_logic lab=cml}
C {devices/gnd.sym} 660 850 0 0 {name=l86 lab=GND}
C {devices/lab_pin.sym} 600 780 0 0 {name=p87 sig_type=std_logic lab=vcm}
C {devices/gnd.sym} 600 820 0 0 {name=l88 lab=GND}
C {devices/code.sym} 500 -300 0 0 {name=MODELS
only_toplevel=true
place=header
format="tcleval(@value )"
value=".lib $::SKYWATER_MODELS/sky130.lib.spice tt
.include $::SKYWATER_STDCELLS/sky130_fd_sc_hd.spice
"
spice_ignore=false}
C {devices/code_shown.sym} -1000 -420 0 0 {name=TONE
only_toplevel=true
value=".param vdd=1.8
.temp 27
.control
set num_threads=1
save v(voutp) v(voutn) v(vdd) i(vdd) v(xdut.vcp) v(xdut.vcn)
+ v(xdut.xmp) v(xdut.xmn) v(xdut.vrefp) v(xdut.vrefn)
tran 5n 60u
wrdata tone.dat v(voutp)-v(voutn) v(xdut.vcp) v(xdut.vcn)

meas tran idd avg i(vdd) from=50u to=60u
meas tran vsup avg v(vdd) from=50u to=60u
let power_mw = -idd * vsup * 1000
let out = v(voutp) - v(voutn)
meas tran out_vpp pp out from=50u to=60u

* harmonics 2 to 10 of the last period, as measure.thd counts them
set fourgridsize=2048
set nfreqs=11
fourier 100k out
let thd_dbc = 20 * log10(thd11 / 100)

let xmd = v(xdut.xmp) - v(xdut.xmn)
let refd = v(xdut.vrefp) - v(xdut.vrefn)
meas tran xm_v avg xmd from=50u to=60u
meas tran ref_v avg refd from=50u to=60u
let fm = ref_v / xm_v
print thd_dbc out_vpp power_mw fm
.endc
"}
