* gate lines vcp and vcn, tuned to the alpha on node alpha by a copy of the
* replica (Rm and a quad) with ideal loops, because only the tuned state
* matters here: the F loop's condition (X+ - X- = dV/4) sets their common
* mode, and the share alpha of Rm's current that reaches the summing nodes
* sets their difference. A bench solves with vsolve at 1 in an operating
* point, copies qcp and qcn into vcp and vcn, and sets vsolve to 0, so that
* the loops stay out of its AC and transient runs.
vcp vcp 0 1.4
vcn vcn 0 1.4
vrmp vrefp rmp 0
vrmn vrefn rmn 0
xrqp qxp rmp 0 sky130_fd_pr__res_high_po_1p41 l={rm_l}
xrqn qxn rmn 0 sky130_fd_pr__res_high_po_1p41 l={rm_l}
xqq qxp qxn qsp qsn qdump qcp qcn 0 rmos_quad
vqsp qsp vcm 0
vqsn qsn vcm 0
valpha alpha 0 0.3
vsolve solve 0 1
bgcm gcm 0 v = 1.4 + v(solve) * 1e3 * (v(qxp, qxn) - v(vrefp, vrefn) / 4)
bdiff diff 0 v = v(solve) * 1e6 * (v(alpha) * (i(vrmp) - i(vrmn)) - (i(vqsp) - i(vqsn)))
bcp qcp 0 v = min(v(vdd), max(0.6, v(gcm) + v(diff) / 2))
bcn qcn 0 v = min(v(vdd), max(0.6, v(gcm) - v(diff) / 2))
