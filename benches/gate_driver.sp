* gate_driver: the vcp driver with its sum and gate RC, loop gain broken at its output
xb iref vdd nb1 nb2 pb1 pb2 zb bias_ok vdd 0 bias
vdd vdd 0 {vdd}
vaux aux 0 {vdd}
iiref aux iref dc 10u
riref aux iref 10meg

* the amplifier's own supply, so that its current reads alone
vamp amp 0 {vdd}

* vd = 0, so that vgcm sets the output
vgcm vgcm 0 1.2
vctlp ctlp 0 1.2
vctln ctln 0 1.2

* xgdp with its sum and gate RC as spice/tuner.spice holds them
xgdp gpp gpn gpo nb1 pb1 amp 0 ota_gate
xrpa gpp vgcm 0 sky130_fd_pr__res_high_po_0p35 l=200.04
xrpb gpp ctlp 0 sky130_fd_pr__res_high_po_0p35 l=401.04
xrpc gpp 0 0 sky130_fd_pr__res_high_po_0p35 l=125.8
xrpd gpn vcpd 0 sky130_fd_pr__res_high_po_0p35 l=200.04
xrpe gpn ctln 0 sky130_fd_pr__res_high_po_0p35 l=401.04
xrpf gpn 0 0 sky130_fd_pr__res_high_po_0p35 l=125.8
xrpg vcp vcpd 0 sky130_fd_pr__res_high_po_1p41 l=85.63
xcgp vcp 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* quad gates and wiring on the line
cgl vcp 0 400f

* loop break
vz vcpd gpo dc 0 ac 0
iz 0 vcpd dc 0 ac 0

.control
let top = @vdd[dc]
set least = 360
set most = 0

* the output 400, 100 and 50 mV below vdd, with vgcm moved once to take out
* the amplifier's offset
foreach level 400 100 50
  let target = top - $level / 1000
  alter vgcm dc = target
  op
  let shift = target - v(vcpd)
  let corrected = target + shift
  alter vgcm dc = corrected
  op
  let out = v(vcpd)
  let current = -i(vamp) * 1e6
  let below_mv = (top - out) * 1000
  set below = "$&below_mv"
  set supply = "$&current"
  if current gt $most
    set most = "$&current"
  end

  alter vz acmag = 1
  ac dec 20 10 1g
  set first = $curplot
  let tv = -v(gpo) / v(vcpd)
  alter vz acmag = 0
  alter iz acmag = 1
  ac dec 20 10 1g
  let ti = i(vz) / (1 - i(vz))
  alter iz acmag = 0
  let tv = {$first}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let lmag = db(loop)
  let lph = ph(loop)
  let dc_gain = lmag[0]
  meas ac crossing when lmag = 0 fall = last
  meas ac phase find lph when lmag = 0 fall = last
  let margin = phase * 180 / pi + 180
  if phase gt 0
    let margin = phase * 180 / pi - 180
  end
  if margin lt $least
    set least = "$&margin"
  end
  echo output $below mV below vdd: loop gain $&dc_gain dB, crossover $&crossing Hz, margin $&margin deg, supply $supply uA
  set loop{$level} = "$&dc_gain"
end

let loop_mid_db = $loop400
let loop_100_db = $loop100
let loop_50_db = $loop50
let pm_min_deg = $least
let supply_max_ua = $most
print loop_mid_db loop_100_db loop_50_db pm_min_deg supply_max_ua
.endc
.end
