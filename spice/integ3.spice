* INT3 of the filter: damped, inputs y2 and y3, drives the output pins
.subckt integ3 y2p y2n o3p o3n y3p y3n vcmr vcp vcn rst nb1 nb2 pb1 pb2 zb vdd vss

xota s3n s3p o3p o3n vcmr nb1 nb2 pb1 pb2 zb vdd vss ota ccw=28 wz=18

* +y2 crosses over, -y3 goes straight
xry2p x3p y2n vss sky130_fd_pr__res_high_po_1p41 l={int3_ry2_l}
xry2n x3n y2p vss sky130_fd_pr__res_high_po_1p41 l={int3_ry2_l}
xry3p x3p y3p vss sky130_fd_pr__res_high_po_1p41 l={int3_ry3_l}
xry3n x3n y3n vss sky130_fd_pr__res_high_po_1p41 l={int3_ry3_l}

xquad1 x3p x3n s3p s3n d3 vcp vcn vss rmos_quad

* integrating capacitors, top plate toward the summing node
xcp s3lp y3p sky130_fd_pr__cap_mim_m3_1 w={int3_c_side} l={int3_c_side}
xcn s3ln y3n sky130_fd_pr__cap_mim_m3_1 w={int3_c_side} l={int3_c_side}

* phase-lead devices: fingers of the quad's unit device on vcp, so that the
* zero that cancels the op amp's excess phase follows the tuned corner
xmlp s3p vcp s3lp vss sky130_fd_pr__nfet_01v8 w={int3_lead_w} l=1 nf={int3_lead_nf}
+ ad={int((int3_lead_nf+1)/2)*0.725} as={int((int3_lead_nf+2)/2)*0.725} pd={2*int((int3_lead_nf+1)/2)*2.79} ps={2*int((int3_lead_nf+2)/2)*2.79}
xmln s3n vcp s3ln vss sky130_fd_pr__nfet_01v8 w={int3_lead_w} l=1 nf={int3_lead_nf}
+ ad={int((int3_lead_nf+1)/2)*0.725} as={int((int3_lead_nf+2)/2)*0.725} pd={2*int((int3_lead_nf+1)/2)*2.79} ps={2*int((int3_lead_nf+2)/2)*2.79}

* reset: outputs and summing nodes pulled to vss, which empties the
* capacitors; vcm is too weak a target against six output stages that start
* before the resets release, and an op amp whose output runs high can lock up
* with its input pair cut off
xmrop y3p rst vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmron y3n rst vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrsp s3p rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrsn s3n rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

cws3p s3p vss 20f
cws3n s3n vss 20f
cwx3p x3p vss 20f
cwx3n x3n vss 20f
.ends integ3
