* the tuning master; its replica quad and Rm sit in slice1 (xmp, xmn, smp, smn).
* Each amplifier output (bco, bpo, bno, ctlop, ctlon, flo, gpo, gno) joins the
* net it drives one level up, where a bench can break the loop; so does the
* master op amp's common-mode reference (ctlref) with its ladder tap (vocm).
.subckt tuner clk trim0 trim1 trim2 trim3 rst rstb vcm vcmr vrefp vrefn xmp xmn smp smn
+ vcp vcn bco bpo bno ctlop ctlon ctlp ctln flo vgcm gpo vcpd gno vcnd vocm ctlref nb1 pb1 vdd vss

* reference ladder, 10 uA at 1.8 V; the four middle units set 1/Fm
xlad1 vrefnt vss vss sky130_fd_pr__res_high_po_0p35 l=34.61
xlad2 ftn1 vrefnt vss sky130_fd_pr__res_high_po_1p41 l=15.08
xlad3 ftn2 ftn1 vss sky130_fd_pr__res_high_po_1p41 l=15.08
xlad4 ftn ftn2 vss sky130_fd_pr__res_high_po_1p41 l=15.08
xlad5 vcmr ftn vss sky130_fd_pr__res_high_po_1p41 l=15.08
xlad6 ftp vcmr vss sky130_fd_pr__res_high_po_1p41 l=15.08
xlad7 ftp1 ftp vss sky130_fd_pr__res_high_po_1p41 l=15.08
xlad8 ftp2 ftp1 vss sky130_fd_pr__res_high_po_1p41 l=15.08
xlad9 vrefpt ftp2 vss sky130_fd_pr__res_high_po_1p41 l=15.08
xlad10 vocm vrefpt vss sky130_fd_pr__res_high_po_0p35 l=67.17
xlad11 vstart vocm vss sky130_fd_pr__res_high_po_0p35 l=6.27
xlad12 ladtop vstart vss sky130_fd_pr__res_high_po_0p35 l=38.83

* ladder switch, open while en is low, when the disabled bias holds pb1 at
* vdd. A standard device at l=0.5, because lvt or minimum-length ones leak
* microamps at ff_hot, and wide enough to drop only 2 mV at 10 uA.
xladsw ladtop pb1 vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38

* reference buffers; each output device (wo) is sized for the DC current
* that its buffer delivers, vrefp about 11 uA out and vrefn as much in
xbufc vcmr vcm vcmr vcm bco nb1 pb1 vdd vss ota_se ccw=90
xbufp vrefpt vrefp vrefpt vrefp bpo nb1 pb1 vdd vss ota_se ccw=90 wo=47
xbufn vrefnt vrefn vrefnt vrefn bno nb1 pb1 vdd vss ota_se ccw=90 wo=99
xdcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
xdrp vrefp vss sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
xdrn vrefn vss sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85

* clock phases
xclk clk rstb phi1 phi2 vdd vss clkgen

* switched reference capacitors: each removes C1 dV/2 a cycle from its summing node.
* The switches are wide so that C1 charges to 0.1% within phi2 at ss_cold,
* where the vrefp switch has about 0.3 V of overdrive.
xc1p c1tp c1bp trim0 trim1 trim2 trim3 vss c1_array
xc1n c1tn c1bn trim0 trim1 trim2 trim3 vss c1_array
xs1 c1bp phi1 vcm vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xs2 c1bp phi2 vrefn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xs3 c1tp phi1 vcm vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xs4 c1tp phi2 smp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xs5 c1bn phi1 vcm vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xs6 c1bn phi2 vrefp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xs7 c1tn phi1 vcm vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xs8 c1tn phi2 smn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* master integrator; excess charge into smp lowers ctlp, and so alpha
xctl smn smp ctlop ctlon ctlref nb1 pb1 vdd vss ota_ctl
xcip smp ctlp sky130_fd_pr__cap_mim_m3_1 w=86.45 l=86.45
xcin smn ctln sky130_fd_pr__cap_mim_m3_1 w=86.45 l=86.45

* reference charge balance: as phi2 begins, each C1's bottom plate moves
* C1 dV/2 into vrefn or out of vrefp, which the slow buffers would still be
* restoring when phi2 ends. A capacitor switched in the same phase from vss to
* vrefn (C1 dV/2 / vrefn, 0.42 C1) and one from vdd to vrefp
* (C1 dV/2 / (vdd - vrefp), 0.13 C1) return that charge; both ratios are the
* ladder's, so they hold over supply and corners, and are exact at code 1000.
xinvb phi1 vss vss vdd vdd phi1b sky130_fd_sc_hd__inv_1
xcbn cbn vss sky130_fd_pr__cap_mim_m3_1 w=31.33 l=31.33
xsbn1 cbn phi1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbn2 cbn phi2 vrefn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xcbp cbp vss sky130_fd_pr__cap_mim_m3_1 w=17.34 l=17.34
xsbp1 cbp phi1b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsbp2 cbp phi2 vrefp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* F loop: (xmp - xmn) against (ftp - ftn) = dV/Fm, dominant pole on vgcm.
* Each pair compares one replica node with its own tap, so that both pairs sit
* balanced; a pair across xmp and xmn would carry dV/Fm far outside its linear
* range.
xfl xmp ftp ftn xmn flo nb1 pb1 vdd vss ota_se ccw=70 wo=46

* gate drivers: vcp = vgcm + vd/2, vcn = vgcm - vd/2, then the gate RC.
* ota_gate ties each input to its switched supply through a resistor of its
* own, which lifts each sum to about 0.85 V for its nfet pair; the legs to vss
* are sized with those ties.
xgdp gpp gpn gpo nb1 pb1 vdd vss ota_gate
xrpa gpp vgcm vss sky130_fd_pr__res_high_po_0p35 l=200.04
xrpb gpp ctlp vss sky130_fd_pr__res_high_po_0p35 l=401.04
xrpc gpp vss vss sky130_fd_pr__res_high_po_0p35 l=125.8
xrpd gpn vcpd vss sky130_fd_pr__res_high_po_0p35 l=200.04
xrpe gpn ctln vss sky130_fd_pr__res_high_po_0p35 l=401.04
xrpf gpn vss vss sky130_fd_pr__res_high_po_0p35 l=125.8
xrpg vcp vcpd vss sky130_fd_pr__res_high_po_1p41 l=85.63
xcgp vcp vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

xgdn gnp gnn gno nb1 pb1 vdd vss ota_gate
xrna gnp vgcm vss sky130_fd_pr__res_high_po_0p35 l=200.04
xrnb gnp ctln vss sky130_fd_pr__res_high_po_0p35 l=401.04
xrnc gnp vss vss sky130_fd_pr__res_high_po_0p35 l=125.8
xrnd gnn vcnd vss sky130_fd_pr__res_high_po_0p35 l=200.04
xrne gnn ctlp vss sky130_fd_pr__res_high_po_0p35 l=401.04
xrnf gnn vss vss sky130_fd_pr__res_high_po_0p35 l=125.8
xrng vcn vcnd vss sky130_fd_pr__res_high_po_1p41 l=85.63
xcgn vcn vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* reset: summing nodes at vcm, integrator outputs at vocm (vd = 0), gate
* lines and vgcm at the start value
xrs1 smp rst vcmr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs2 smn rst vcmr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs4 ctlp rstb vocm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs5 ctln rstb vocm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs6 vgcm rstb vstart vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs7 vcp rstb vstart vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs8 vcn rstb vstart vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wiring estimates
cwphi1 phi1 vss 50f
cwphi2 phi2 vss 50f
cwsmp smp vss 30f
cwsmn smn vss 30f
cwvcp vcp vss 100f
cwvcn vcn vss 100f
.ends tuner
