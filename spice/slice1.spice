* INT1 (damped, inputs vin, y1 and y2) with the master's replica quad and Rm,
* which sit beside INT1's quad so that the two match
.include "spice/values.spice"
.subckt slice1 vinp vinn o1p o1n y1p y1n y2p y2n vcmr vrefp vrefn xmp xmn smp smn vcp vcn
+ rst nb1 nb2 pb1 pb2 zb vdd vss

* op amp: outp - outn = A (inp - inn), so the + path sums into inn; its
* outputs meet y1p, y1n only at the level above, where a bench can break the loop
xota s1n s1p o1p o1n vcmr nb1 nb2 pb1 pb2 zb vdd vss ota ccw=24 wz=24

* input resistors; +vin crosses over, -y1 and -y2 go straight
xrvinp x1p vinn vss sky130_fd_pr__res_high_po_1p41 l={int1_rvin_l}
xrvinn x1n vinp vss sky130_fd_pr__res_high_po_1p41 l={int1_rvin_l}
xry1p x1p y1p vss sky130_fd_pr__res_high_po_1p41 l={int1_ry1_l}
xry1n x1n y1n vss sky130_fd_pr__res_high_po_1p41 l={int1_ry1_l}
xry2p x1p y2p vss sky130_fd_pr__res_high_po_1p41 l={int1_ry2_l}
xry2n x1n y2n vss sky130_fd_pr__res_high_po_1p41 l={int1_ry2_l}

* tuning quad
xquad1 x1p x1n s1p s1n d1 vcp vcn vss rmos_quad

* integrating capacitors as quarters, top plate toward the summing node
xcp1 s1lp y1p sky130_fd_pr__cap_mim_m3_1 w={int1_c_quarter} l={int1_c_quarter}
xcp2 s1lp y1p sky130_fd_pr__cap_mim_m3_1 w={int1_c_quarter} l={int1_c_quarter}
xcp3 s1lp y1p sky130_fd_pr__cap_mim_m3_1 w={int1_c_quarter} l={int1_c_quarter}
xcp4 s1lp y1p sky130_fd_pr__cap_mim_m3_1 w={int1_c_quarter} l={int1_c_quarter}
xcn1 s1ln y1n sky130_fd_pr__cap_mim_m3_1 w={int1_c_quarter} l={int1_c_quarter}
xcn2 s1ln y1n sky130_fd_pr__cap_mim_m3_1 w={int1_c_quarter} l={int1_c_quarter}
xcn3 s1ln y1n sky130_fd_pr__cap_mim_m3_1 w={int1_c_quarter} l={int1_c_quarter}
xcn4 s1ln y1n sky130_fd_pr__cap_mim_m3_1 w={int1_c_quarter} l={int1_c_quarter}

* phase-lead devices: fingers of the quad's unit device on vcp, so that the
* zero that cancels the op amp's excess phase follows the tuned corner
xmlp s1p vcp s1lp vss sky130_fd_pr__nfet_01v8 w={int1_lead_w} l=1 nf={int1_lead_nf}
+ ad={int((int1_lead_nf+1)/2)*0.725} as={int((int1_lead_nf+2)/2)*0.725} pd={2*int((int1_lead_nf+1)/2)*2.79} ps={2*int((int1_lead_nf+2)/2)*2.79}
xmln s1n vcp s1ln vss sky130_fd_pr__nfet_01v8 w={int1_lead_w} l=1 nf={int1_lead_nf}
+ ad={int((int1_lead_nf+1)/2)*0.725} as={int((int1_lead_nf+2)/2)*0.725} pd={2*int((int1_lead_nf+1)/2)*2.79} ps={2*int((int1_lead_nf+2)/2)*2.79}

* reset: outputs and summing nodes pulled to vss, which empties the
* capacitors; vcm is too weak a target against six output stages that start
* before the resets release, and an op amp whose output runs high can lock up
* with its input pair cut off
xmrop y1p rst vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmron y1n rst vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrsp s1p rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrsn s1n rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* master replica: one quad fed from the references through Rm
xrmp xmp vrefp vss sky130_fd_pr__res_high_po_1p41 l={rm_l}
xrmn xmn vrefn vss sky130_fd_pr__res_high_po_1p41 l={rm_l}
xquadm xmp xmn smp smn dm vcp vcn vss rmos_quad
.ends slice1
