* INT2 of the filter: lossless, inputs y1 and y3
.subckt integ2 y1p y1n y3p y3n o2p o2n y2p y2n vcmr vcp vcn rst nb1 nb2 pb1 pb2 zb vdd vss

xota s2n s2p o2p o2n vcmr nb1 nb2 pb1 pb2 zb vdd vss ota ccw=26 wz=24

* +y1 crosses over, -y3 goes straight
xry1p x2p y1n vss sky130_fd_pr__res_high_po_1p41 l={int2_ry1_l}
xry1n x2n y1p vss sky130_fd_pr__res_high_po_1p41 l={int2_ry1_l}
xry3p x2p y3p vss sky130_fd_pr__res_high_po_1p41 l={int2_ry3_l}
xry3n x2n y3n vss sky130_fd_pr__res_high_po_1p41 l={int2_ry3_l}

xquad1 x2p x2n s2p s2n d2 vcp vcn vss rmos_quad

* integrating capacitors, top plate toward the summing node
xcp s2lp y2p sky130_fd_pr__cap_mim_m3_1 w={int2_c_side} l={int2_c_side}
xcn s2ln y2n sky130_fd_pr__cap_mim_m3_1 w={int2_c_side} l={int2_c_side}

* phase-lead devices: fingers of the quad's unit device on vcp, so that the
* zero that cancels the op amp's excess phase follows the tuned corner
xmlp s2p vcp s2lp vss sky130_fd_pr__nfet_01v8 w={int2_lead_w} l=1 nf={int2_lead_nf}
+ ad={int((int2_lead_nf+1)/2)*0.725} as={int((int2_lead_nf+2)/2)*0.725} pd={2*int((int2_lead_nf+1)/2)*2.79} ps={2*int((int2_lead_nf+2)/2)*2.79}
xmln s2n vcp s2ln vss sky130_fd_pr__nfet_01v8 w={int2_lead_w} l=1 nf={int2_lead_nf}
+ ad={int((int2_lead_nf+1)/2)*0.725} as={int((int2_lead_nf+2)/2)*0.725} pd={2*int((int2_lead_nf+1)/2)*2.79} ps={2*int((int2_lead_nf+2)/2)*2.79}

* reset: outputs and summing nodes pulled to vss, which empties the
* capacitors; vcm is too weak a target against six output stages that start
* before the resets release, and an op amp whose output runs high can lock up
* with its input pair cut off
xmrop y2p rst vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmron y2n rst vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrsp s2p rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrsn s2n rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

cws2p s2p vss 20f
cws2n s2n vss 20f
cwx2p x2p vss 20f
cwx2n x2n vss 20f
.ends integ2
