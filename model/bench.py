#!/usr/bin/env python3
"""The model bench: block runs at the corner, the model's parameters from
them, the model on the response bench's multi-tone, and the response deck on
the transistors, both measured by measure/.

Run by signoff as a command bench (SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_VDD set). `--planning FILE` writes the parameters
of the plan instead, from the design script and the planned device curve,
for benches that run the model without transistors.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "design"))

import blatune_design as design  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

FCLK = design.FCLK
STEP_NS = 5.0
GATE_STEP = 0.01
GATE_LOW = 0.8
LARGE_VDS = 0.04
CORNER_TEST_HZ = 500e3
F_LOOP_TEST_HZ = 200e3
CHARGE_CODES = (0, 8, 15)
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\nset xtrtol=7\n"
MODEL_SOURCES = ["model/blatune.sv", "model/filter.sv", "model/tuner.sv", "rtl/tune_ctrl.sv"]
RESISTOR_1P41 = "sky130_fd_pr__res_high_po_1p41"


class BenchError(Exception):
    pass


# netlists

def expand(path, seen=None):
    """A SPICE file with its project includes written in place."""
    lines = []
    for line in (ROOT / path).read_text().replace("$ROOT", str(ROOT)).splitlines():
        match = re.match(r'\s*\.include\s+"?([^"\s]+)"?', line, re.I)
        if match and not match.group(1).startswith("/"):
            lines += expand(match.group(1))
        else:
            lines.append(line)
    return lines


def drop_subcircuits(lines, names):
    """Leave out the deck's own copies of cells that signoff supplies."""
    kept, skipping = [], False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    return kept


def defined(text):
    return set(re.findall(r"^\.subckt\s+(\S+)", text, re.I | re.M))


def kit_cells(names):
    """Standard cells at transistor level, from the kit's own netlist."""
    wanted, taken, keep = set(names), [], False
    for line in (Path(os.environ["PDK_ROOT"]) / KIT_CELLS).read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"] or words[:1] == [".SUBCKT"]:
            keep = words[1] in wanted
        if keep:
            taken.append(line)
        if keep and words[:1] in ([".ends"], [".ENDS"]):
            keep = False
    return taken


def deck(title, body_lines):
    """Title, corner header, signoff's cells, kit cells still missing, then the body."""
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    body = drop_subcircuits(body_lines, defined(cells))
    text = "\n".join(body)
    used = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", text + cells))
    missing = used - defined(cells) - defined(text)
    return "\n".join([f"* {title}", f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}"] + kit_cells(missing) + body + [".end", ""])


def cosim_links(folder, text):
    """The deck with each d_cosim file linked into the run folder under a lower-case name.

    ngspice lowers the case of sim_args, and where Icarus then finds no file
    the shim's two threads can deadlock.
    """

    def link(match):
        target = Path(match[2])
        if not target.is_file():
            raise BenchError(f"d_cosim's {target} is missing (make gates)")
        place = folder / target.name.lower()
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f"{match[1]}./{place.name}"

    return re.sub(r'(?im)^(\.model\s.*\bsim_args\s*=\s*\[\s*")(/[^"]+)', link, text)


def ngspice(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(cosim_links(folder, text))
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text()
    if result.returncode != 0 or re.search(r"^\s*(Error|error):|mismatched XSPICE/co-simulator", output, re.M):
        raise BenchError(f"ngspice failed on {folder / name}.sp (see its log)")
    return output


def printed(output, name):
    match = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", output, re.M)
    if not match:
        raise BenchError(f"the run printed no {name}")
    return float(match[-1])


def netlist_values(path, names):
    """Model and size of the named instances of one of the project's levels."""
    found = {}
    for line in (ROOT / path).read_text().splitlines():
        words = line.split()
        if words and words[0] in names:
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            model = next(word for word in words[1:] if word.startswith("sky130_fd_pr__") or word.startswith("ota"))
            found[words[0]] = (model, sizes, words)
    missing = set(names) - set(found)
    if missing:
        raise BenchError(f"{path} has no {', '.join(sorted(missing))}")
    return found


# block runs

def passives_run(folder, values, vdd):
    """Resistors and capacitors at the corner, by their design sizes."""
    resistors = {"rm": (RESISTOR_1P41, design.res_length_um(values["rm"]))}
    for name, stage in values["integrators"].items():
        for source, ohm in stage["resistors"].items():
            resistors[f"{name}_{source}"] = (RESISTOR_1P41, design.res_length_um(ohm))
    tuner = netlist_values("spice/tuner.spice", [f"xlad{k}" for k in range(1, 13)] + ["xrpa", "xrpb", "xrpg", "xcip", "xcgp"])
    for name, (model, sizes, _) in tuner.items():
        if model.startswith("sky130_fd_pr__res"):
            resistors[name] = (model, float(sizes["l"]))

    capacitors = {"cint": float(tuner["xcip"][1]["w"]), "gate": float(tuner["xcgp"][1]["w"])}
    for name, stage in values["integrators"].items():
        capacitors[name] = design.mim_side_um(stage["cap"] / (4 if name in design.QUARTERED else 1))

    # resistors at vcm with 10 mV across, as in the filter, because
    # res_high_po has a voltage coefficient; each capacitor's current is taken
    # at its far plate, so that no plate's own parasitic counts
    lines = [f"vcm cm 0 {0.28 * vdd}"]
    for name, (model, length) in resistors.items():
        lines += [f"xr_{name} r_{name} cm 0 {model} l={length:.3f}", f"vr_{name} r_{name} cm 10m"]
    for name, side in capacitors.items():
        lines += [f"xc_{name} c_{name} cf_{name} sky130_fd_pr__cap_mim_m3_1 w={side:.3f} l={side:.3f}",
                  f"vcd_{name} c_{name} cm dc 0 ac 1", f"vc_{name} cf_{name} cm 0"]
    lines += ["xc1 c1t c1b t0 t1 t2 t3 0 c1_array", "vc1t c1t 0 0", "vc1b c1b 0 dc 0 ac 1"]
    lines += [f"vt{bit} t{bit} 0 0" for bit in range(4)]
    lines += [".control", "op"]
    lines += [f"let r_{name} = 10m / abs(i(vr_{name}))" for name in resistors]
    lines += [f"print r_{name}" for name in resistors]
    lines += ["ac lin 1 1e6 1e6"]
    lines += [f"let c_{name} = abs(imag(i(vc_{name}))) / (2 * pi * 1e6)" for name in capacitors]
    lines += [f"print c_{name}" for name in capacitors]
    for code in range(16):
        lines += [f"alter vt{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(4)]
        lines += ["ac lin 1 1e6 1e6", f"let c1_{code} = abs(imag(i(vc1t))) / (2 * pi * 1e6)", f"print c1_{code}"]
    lines += [".endc"]
    output = ngspice(folder, "passives", deck("model: passives at the corner", lines))

    ohm = {name: printed(output, f"r_{name}") for name in resistors}
    farad = {name: printed(output, f"c_{name}") for name in capacitors}
    c1 = [printed(output, f"c1_{code}") for code in range(16)]
    return ohm, farad, c1


def quad_run(folder, vdd, levels, leads):
    """Gp and Gn of one unit device against its gate, and each integrator's
    lead device, with sources at each level: the replica's at vcm, every
    integrator's at its own summing node, which sits where the op amp's
    common-mode loop leaves its outputs."""
    vcm = 0.28 * vdd
    lines = [
        "vcm cm 0 0",
        "vxp xp cm 1m",
        "vxn cm xn 1m",
        "vsp sp cm 0",
        "vsn sn cm 0",
        "vdump dump cm 0",
        "vgp gp 0 0",
        "vgn gn 0 0",
        "xq xp xn sp sn dump gp gn 0 rmos_quad",
        "vld ld cm 1m",
    ]
    for name, fingers in leads.items():
        lines += [f"vls_{name} ls_{name} cm 0",
                  f"xl_{name} ld gp ls_{name} 0 sky130_fd_pr__nfet_01v8 w={fingers * design.UNIT_WIDTH_UM:g} l=1 nf={fingers}"
                  f" ad={(fingers + 1) // 2 * 0.725:g} as={(fingers + 2) // 2 * 0.725:g}"
                  f" pd={2 * ((fingers + 1) // 2) * 2.79:g} ps={2 * ((fingers + 2) // 2) * 2.79:g}"]
    lines += [".control"]
    sweep = f"{GATE_LOW} {vdd + GATE_STEP / 2} {GATE_STEP}"
    for level, volts in levels.items():
        lines += [f"alter vcm dc = {volts:.6f}"]
        for line_name, swept, held in (("p", "vgp", "vgn"), ("n", "vgn", "vgp")):
            for label, vds in (("small", 1e-3), ("large", LARGE_VDS)):
                lines += [f"alter {held} dc = 0", f"alter vxp dc = {vds}", f"alter vxn dc = {vds}",
                          f"dc {swept} {sweep}",
                          f"let g = -(i(vxp) + i(vxn)) / {2 * vds}",
                          f"wrdata g_{level}_{line_name}_{label}.dat g"]
        for name in leads:
            lines += ["alter vgn dc = 0", f"dc vgp {sweep}", f"let g = abs(i(vls_{name})) / 1m",
                      f"wrdata lead_{level}_{name}.dat g"]
    lines += [".endc"]
    ngspice(folder, "quad", deck("model: rmos_quad and the lead devices against their gates", lines))

    def curve(name):
        data = np.loadtxt(folder / f"{name}.dat", ndmin=2)
        return data[:, 0], np.abs(data[:, 1])

    return {(level, line, label): curve(f"g_{level}_{line}_{label}")
            for level in levels for line in "pn" for label in ("small", "large")} | \
           {(level, "lead", name): curve(f"lead_{level}_{name}") for level in levels for name in leads}


def opamp_run(folder, vdd, alpha):
    """Each op amp in its own integrator and load, in the filter at tuned gates:
    its gain -vo/vs near DC and at 500 kHz, and its output limit."""
    lines = expand("spice/filter.spice") + [
        "xf vinp vinn yp3 yn3 yp1 yn1 yp1 yn1 yp2 yn2 yp2 yn2 yp3 yn3",
        "+ vcm vrefp vrefn xmp xmn vcm vcm vcp vcn 0 nb1 nb2 pb1 pb2 zb vdd 0 filter",
        "xb iref vdd nb1 nb2 pb1 pb2 zb bias_ok vdd 0 bias",
        "vdd vdd 0 {vdd}",
        "vaux aux 0 {vdd}",
        "iiref aux iref dc 10u",
        "riref aux iref 10meg",
        "vcm vcm 0 {0.28 * vdd}",
        "vrp vrefp vcm 0.15",
        "vrn vcm vrefn 0.15",
    ] + expand("benches/tuned_gates.spice") + [
        "vsp sp vcm dc 0 ac 0.5",
        "vsn sn vcm dc 0 ac 0.5 180",
        "rsp sp vinp 100",
        "rsn sn vinn 100",
        "clp yp3 0 2p",
        "cln yn3 0 2p",
        "rlp yp3 vcm 50k",
        "rln yn3 vcm 50k",
        # an open-loop op amp driven hard for its output limit
        "xo oip oin oop oon vcm nb1 nb2 pb1 pb2 zb vdd 0 ota",
        "vop oip vcm 0.1",
        "von vcm oin 0.1",
        ".control",
        "alter vsolve dc = 1",
        f"alter valpha dc = {alpha:.4f}",
        "op",
        "let limit = abs(v(oop) - v(oon))",
        "print limit",
        "let gate_p = v(qcp)",
        "let gate_n = v(qcn)",
        "alter vcp dc = $&gate_p",
        "alter vcn dc = $&gate_n",
        "alter vsolve dc = 0",
    ]
    lines += ["print gate_p gate_n"]
    lines += [f"let level{stage} = (v({path}s{stage}p) + v({path}s{stage}n)) / 2" for stage, path in
              ((1, "xf.xslice1."), (2, "xf.xint2."), (3, "xf.xint3."))]
    lines += ["print level1 level2 level3"]
    # summing node S, node X and the lead's mid node M of each integrator
    nodes = {1: "xf.xslice1.", 2: "xf.xint2.", 3: "xf.xint3."}
    for label, frequency in (("dc", 1e3), ("corner", CORNER_TEST_HZ)):
        lines += [f"ac lin 1 {frequency} {frequency}"]
        for stage, path in nodes.items():
            for node, name in (("s", f"s{stage}"), ("x", f"x{stage}"), ("m", f"s{stage}l")):
                lines += [f"let {node}{stage}_{label} = v({path}{name}p) - v({path}{name}n)"]
            lines += [f"let o{stage}_{label} = v(yp{stage}) - v(yn{stage})"]
            for node in "sxmo":
                lines += [f"let {node}{stage}_{label}_re = real({node}{stage}_{label})",
                          f"let {node}{stage}_{label}_im = imag({node}{stage}_{label})",
                          f"print {node}{stage}_{label}_re {node}{stage}_{label}_im"]
    lines += [".endc"]
    output = ngspice(folder, "opamps", deck("model: op amps in their integrators", lines))

    def phasor(name):
        return complex(printed(output, f"{name}_re"), printed(output, f"{name}_im"))

    found = {}
    for stage in nodes:
        found[stage] = {f"{node}_{label}": phasor(f"{node}{stage}_{label}") for node in "sxmo" for label in ("dc", "corner")}
    levels = {f"int{stage}": printed(output, f"level{stage}") for stage in nodes}
    return found, printed(output, "limit"), (printed(output, "gate_p"), printed(output, "gate_n")), levels


def fixture(vdd):
    """The bias cell from the bench's reference current, enabled."""
    return [
        "xb iref vdd nb1 nb2 pb1 pb2 zb bias_ok vdd 0 bias",
        "vdd vdd 0 {vdd}",
        "vaux aux 0 {vdd}",
        "iiref aux iref dc 10u",
        "riref aux iref 10meg",
    ]


def control_limit_run(folder, vdd, nodes):
    """ota_ctl open loop, driven hard each way: the lesser of the two
    swings of ctlp - ctln."""
    lines = fixture(vdd) + [
        f"vcm cm 0 {nodes['vcm']:.6f}",
        f"vocm ocm 0 {nodes['vocm']:.6f}",
        "xc ip in op on ocm nb1 pb1 vdd 0 ota_ctl",
        "vip ip cm 0.1",
        "vin cm in 0.1",
        ".control",
        "op",
        "let rise = v(op) - v(on)",
        "print rise",
        "alter vip dc = -0.1",
        "alter vin dc = -0.1",
        "op",
        "let fall = v(on) - v(op)",
        "print fall",
        ".endc",
    ]
    output = ngspice(folder, "control_limit", deck("model: ota_ctl driven open loop", lines))
    return min(printed(output, "rise"), printed(output, "fall"))


def start_run(folder, vdd):
    """The bias from en rising to bias_ok, and clkdet from the last rising
    clock edge, clock stopped high, until clk_ok falls."""
    enable = 0.2e-6
    stop = 2.03e-6
    lines = [
        "xb iref en nb1 nb2 pb1 pb2 zb bias_ok vdd 0 bias",
        "xdet clk en pb1 clk_ok vdd 0 clkdet",
        "vdd vdd 0 {vdd}",
        "vaux aux 0 {vdd}",
        "iiref aux iref dc 10u",
        "riref aux iref 10meg",
        f"ven ens 0 pwl(0 0 {enable:.4e} 0 {enable + 1e-9:.4e} {{vdd}})",
        "ren ens en 50",
        "vclkraw clkraw 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)",
        f"vstop stop 0 pwl(0 0 {stop:.4e} 0 {stop + 1e-12:.4e} 1)",
        "bclk clks 0 v = v(clkraw) * (1 - v(stop)) + {vdd} * v(stop)",
        "rclk clks clkpin 50",
        "xgate clkpin en 0 0 vdd vdd clk sky130_fd_sc_hd__and2_4",
        "cwclk clk 0 100f",
        ".control",
        "let half = @vdd[dc] / 2",
        'set half = "$&half"',
        "save v(en) v(bias_ok) v(clk) v(clk_ok)",
        f"tran 1n {stop + 2.5e-6:.4e}",
        "meas tran en_up when v(en)=$half rise=1",
        "meas tran ok_up when v(bias_ok)=$half rise=1",
        "meas tran clk_ok_up when v(clk_ok)=$half rise=1",
        f"meas tran last_edge when v(clk)=$half rise=last from={stop - 0.5e-6:.4e} to={stop + 0.5e-6:.4e}",
        f"meas tran clk_ok_down when v(clk_ok)=$half fall=1 from={stop:.4e}",
        "let bias_delay_ns = (ok_up - en_up) * 1e9",
        "let running_ns = (last_edge - clk_ok_up) * 1e9",
        "let timeout_ns = (clk_ok_down - last_edge) * 1e9",
        "print bias_delay_ns running_ns timeout_ns",
        ".endc",
    ]
    output = ngspice(folder, "start", deck("model: bias and clkdet from en", lines))
    if printed(output, "running_ns") <= 0:
        raise BenchError("clk_ok was not up before the clock stopped")
    return printed(output, "bias_delay_ns"), printed(output, "timeout_ns")


def iref_run(folder, vdd):
    """The least reference current at which bias_ok is high, from 1 pA up in
    twenty steps a decade."""
    currents = [1e-12 * 10 ** (step / 20) for step in range(141)]
    lines = [
        "xb iref vdd nb1 nb2 pb1 pb2 zb bias_ok vdd 0 bias",
        "vdd vdd 0 {vdd}",
        "iiref vdd iref dc 0",
        ".control",
    ]
    for step, current in enumerate(currents):
        lines += [f"alter iiref dc = {current:.4e}", "op", f"let ok_{step} = v(bias_ok)", f"print ok_{step}"]
    lines += [".endc"]
    output = ngspice(folder, "iref", deck("model: bias_ok against iref", lines))
    high = np.array([printed(output, f"ok_{step}") for step in range(len(currents))]) > vdd / 2
    if not high[-1] or high[0]:
        raise BenchError("bias_ok does not rise within the iref sweep")
    first = len(high) - int(np.argmin(high[::-1]))
    return currents[first]


def f_amplifier_run(folder, vdd, nodes, vgcm, frequency):
    """ota_se as the F loop's amplifier (xfl) at its operating point: replica
    nodes on their taps and vgcm at its tuned level, loaded by the gate
    drivers' input resistors; vgcm against xmp - xmn at the frequency."""
    amplifier = netlist_values("spice/tuner.spice", ["xfl", "xrpa", "xrna"])
    _, sizes, _ = amplifier["xfl"]
    # a servo far below 1 Hz moves the ftp tap by the amplifier's offset, so
    # that vgcm sits at its level open loop
    lines = fixture(vdd) + [
        f"vxp xp 0 dc {nodes['ftp']:.6f} ac 0.5",
        f"vxn xn 0 dc {nodes['ftn']:.6f} ac 0.5 180",
        f"vftn ftn 0 {nodes['ftn']:.6f}",
        f"bftp ftp 0 v = {nodes['ftp']:.6f} + v(held) - {vgcm:.6f}",
        "rheld vgcm held 1g",
        "cheld held 0 1",
        f"xfl xp ftp ftn xn vgcm nb1 pb1 vdd 0 ota_se ccw={sizes['ccw']} wo={sizes['wo']}",
        f"vsum sum 0 {vgcm:.6f}",
    ]
    for name in ("xrpa", "xrna"):
        model, sizes, _ = amplifier[name]
        lines += [f"{name} sum vgcm 0 {model} l={sizes['l']}"]
    lines += [
        ".control",
        "op",
        "let level = v(vgcm)",
        "print level",
        f"ac lin 1 {frequency} {frequency}",
        "let gain = v(vgcm) / (v(xp) - v(xn))",
        "let gain_re = real(gain)",
        "let gain_im = imag(gain)",
        "print gain_re gain_im",
        ".endc",
    ]
    output = ngspice(folder, "f_amplifier", deck("model: the F loop's amplifier", lines))
    if abs(printed(output, "level") - vgcm) > 0.01:
        raise BenchError("the F amplifier's servo missed vgcm")
    return complex(printed(output, "gain_re"), printed(output, "gain_im"))


def master_run(folder, vdd, gates):
    """The master as drawn, clocked, with its gate lines held near balance at
    each trim code: the replica's own current and how fast the master
    integrator's output drifts, from which the charge that each phi2 really
    removes follows. Its op amp's settling after each kick and the summing
    nodes' common mode are in that charge, and in no block run above."""
    cycle = 1 / FCLK
    # the integrator's output still settles by about 40 mV in the first
    # 3 us after the reset, which would read as 3% more charge
    first = 7.5e-6 + 0.48 * cycle
    cycles = 16
    lines = expand("spice/values.spice") + expand("spice/tuner.spice") + fixture(vdd) + [
        "xt clk t0 t1 t2 t3 rst rstb vcm vcmr vrefp vrefn xmp xmn smp smn vcp vcn vcm vrefp vrefn ctlp ctln",
        "+ ctlp ctln flo vgcm gpo vcpd gno vcnd vocm vocm nb1 pb1 vdd 0 tuner",
        "xrmp xmp vrefp 0 sky130_fd_pr__res_high_po_1p41 l={rm_l}",
        "xrmn xmn vrefn 0 sky130_fd_pr__res_high_po_1p41 l={rm_l}",
        "xqm xmp xmn qsp qsn dm vcp vcn 0 rmos_quad",
        "vqsp qsp smp 0",
        "vqsn qsn smn 0",
        "vcp vcp 0 0",
        "vcn vcn 0 0",
        "vt0 t0 0 0", "vt1 t1 0 0", "vt2 t2 0 0", "vt3 t3 0 0",
        "vrst rst 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)",
        "vrstb rstb 0 pwl(0 0 0.5u 0 0.501u {vdd})",
        "vclk clks 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)",
        "rclk clks clk 50",
        ".control",
        "save v(ctlp) v(ctln) v(vrefp) v(vrefn) i(vqsp) i(vqsn)",
    ]
    for code, (gate_p, gate_n) in gates.items():
        lines += [f"alter vt{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(4)]
        lines += [
            f"alter vcp dc = {gate_p:.6f}",
            f"alter vcn dc = {gate_n:.6f}",
            f"tran 1n {first + cycles * cycle + 10e-9:.4e}",
            "let vd = v(ctlp) - v(ctln)",
            f"meas tran vd_first find vd at={first:.6e}",
            f"meas tran vd_last find vd at={first + cycles * cycle:.6e}",
            "let refd = v(vrefp) - v(vrefn)",
            f"meas tran dv_{code} avg refd from={first:.6e} to={first + cycles * cycle:.6e}",
            f"let drift_{code} = (vd_last - vd_first) / {cycles}",
            "let side = (i(vqsp) - i(vqsn)) / 2",
            f"meas tran replica_{code} avg side from={first:.6e} to={first + cycles * cycle:.6e}",
            f"print drift_{code} dv_{code} replica_{code}",
        ]
    lines += [".endc"]
    output = ngspice(folder, "master", deck("model: the master with its gate lines held", lines))
    return {code: tuple(printed(output, f"{name}_{code}") for name in ("drift", "dv", "replica")) for code in gates}


def balanced_gates(parameters, curves, c1):
    """Gate lines at which the model's replica balances C1 dV/2 with the F
    loop settled: Gp = C1 fclk Fm, and (Gp + Gn) Rm = Fm - 1."""
    def gate_for(conductance, curve):
        volts, siemens = curve
        return float(np.interp(conductance, np.maximum.accumulate(siemens), volts))

    fm, rm = parameters["FM"], parameters["RM"]
    gp = c1 * FCLK * fm
    return gate_for(gp, curves["quad_gp"]), gate_for((fm - 1) / rm - gp, curves["quad_gn"])


# parameters

def two_poles(a0, measured, frequency):
    """Poles w1 < w2 of a0 / ((1 + s/w1)(1 + s/w2)) through the measured gain."""
    omega = 2 * math.pi * frequency
    lag = -math.atan2(measured.imag, measured.real)
    if lag < 0:
        lag += 2 * math.pi
    ratio = (a0 / abs(measured)) ** 2
    # b = omega / w2 runs up to where both poles meet, a = omega / w1 follows
    # from the phase, and their product falls as they approach each other
    low = math.tan(max(lag - math.pi / 2, 0.0)) + 1e-12
    high = math.tan(min(lag, math.pi - 1e-6) / 2)
    for _ in range(200):
        middle = (low + high) / 2
        a = math.tan(lag - math.atan(middle))
        if (1 + a * a) * (1 + middle * middle) > ratio:
            low = middle
        else:
            high = middle
    b = (low + high) / 2
    a = math.tan(lag - math.atan(b))
    return omega / a, omega / b


def table_function(name, curve):
    volts, siemens = curve
    lines = [f"function automatic real {name}_point(input integer index);", "    case (index)"]
    lines += [f"        {index}: {name}_point = {value:.6e};" for index, value in enumerate(siemens)]
    lines += [f"        default: {name}_point = {siemens[-1]:.6e};", "    endcase", "endfunction", "",
              f"function automatic real {name}(input real gate);",
              "    real position;",
              "    integer index;",
              f"    position = (gate - {volts[0]:.4f}) / {GATE_STEP};",
              "    if (position < 0.0) position = 0.0;",
              f"    if (position > {len(volts) - 1.001}) position = {len(volts) - 1.001};",
              "    index = $rtoi(position);",
              f"    {name} = {name}_point(index) + (position - index) * ({name}_point(index + 1) - {name}_point(index));",
              "endfunction", ""]
    return lines


def charge_by_code(charge):
    """The charge factor at every trim code, piecewise linear between the measured codes."""
    codes = sorted(charge)
    return [float(value) for value in np.interp(range(16), codes, [charge[code] for code in codes])]


def write_parameters(parameters, curves, c1, charge, path, origin):
    lines = [f"// generated by model/bench.py ({origin}); not edited by hand", ""]
    for name, value in parameters.items():
        if isinstance(value, int):
            lines.append(f"localparam integer {name} = {value};")
        else:
            lines.append(f"localparam real {name} = {value:.9e};")
    lines += ["", "function automatic real c1_farad(input [3:0] code);", "    case (code)"]
    lines += [f"        4'd{code}: c1_farad = {value:.6e};" for code, value in enumerate(c1)]
    lines += ["    endcase", "endfunction", ""]
    lines += ["function automatic real c1_charge_factor(input [3:0] code);", "    case (code)"]
    lines += [f"        4'd{code}: c1_charge_factor = {value:.6f};" for code, value in enumerate(charge_by_code(charge))]
    lines += ["    endcase", "endfunction", ""]
    for name, curve in curves.items():
        lines += table_function(name, curve)
    Path(path).write_text("\n".join(lines))


def ladder_nodes(ohm, vdd):
    """Each node of the tuner's reference ladder, by its net."""
    resistance = [ohm[f"xlad{k}"] for k in range(1, 13)]
    above = np.cumsum(resistance) / sum(resistance) * vdd
    names = ["vrefn", "ftn1", "ftn2", "ftn", "vcm", "ftp", "ftp1", "ftp2", "vrefp", "vocm", "vstart", "top"]
    return dict(zip(names, above))


def ladder(nodes):
    """vcm, dV, the start value and Fm from the reference ladder."""
    dv = nodes["vrefp"] - nodes["vrefn"]
    return {"VCM": nodes["vcm"], "DV": dv, "VSTART": nodes["vstart"], "FM": dv / (nodes["ftp"] - nodes["ftn"])}


def common(vdd, bias_delay_ns, clk_timeout_ns, iref_min):
    return {"VDD": vdd, "STEP_NS": STEP_NS, "BIAS_DELAY_NS": bias_delay_ns, "CLK_TIMEOUT_NS": clk_timeout_ns,
            "IREF_MIN": iref_min, "FCLK": FCLK}


def characterised(folder, vdd):
    values = design.design()
    ohm, farad, c1 = passives_run(folder / "passives", values, vdd)
    taps = ladder_nodes(ohm, vdd)
    references = ladder(taps)
    alpha = references["FM"] * c1[8] * FCLK * ohm["rm"] / (references["FM"] - 1)
    nodes, limit, (gate_p, gate_n), levels = opamp_run(folder / "opamps", vdd, min(0.75, max(0.3, alpha)))
    levels["replica"] = references["VCM"]
    leads = {name: stage["lead"] for name, stage in values["integrators"].items()}
    measured = quad_run(folder / "quad", vdd, levels, leads)
    f_gain = f_amplifier_run(folder / "f_amplifier", vdd, taps, (gate_p + gate_n) / 2, F_LOOP_TEST_HZ)
    control_limit = control_limit_run(folder / "control_limit", vdd, taps)
    bias_delay_ns, clk_timeout_ns = start_run(folder / "start", vdd)
    iref_min = iref_run(folder / "iref", vdd)

    parameters = common(vdd, bias_delay_ns, clk_timeout_ns, iref_min)
    parameters["IDEAL_OPAMPS"] = 0
    parameters.update(references)
    parameters.update({
        "RM": ohm["rm"],
        "CINT": farad["cint"],
        "GATE_GAIN": ohm["xrpa"] / ohm["xrpb"],
        "GATE_TAU": ohm["xrpg"] * farad["gate"],
        "F_RATE": 2 * math.pi * F_LOOP_TEST_HZ * abs(f_gain),
        "CTL_LIMIT": control_limit,
    })
    curves = {"quad_gp": measured["replica", "p", "small"], "quad_gn": measured["replica", "n", "small"]}
    for index, (name, stage) in enumerate(values["integrators"].items(), start=1):
        prefix = name.upper()
        for source in stage["resistors"]:
            extra = design.SOURCE_OHM if source == "vin" else 0.0
            parameters[f"{prefix}_R_{source.upper()}"] = ohm[f"{name}_{source}"] + extra
        parameters[f"{prefix}_C"] = farad[name] * (4 if name in design.QUARTERED else 1)
        curves[f"{name}_gp"] = measured[name, "p", "small"]
        curves[f"{name}_gn"] = measured[name, "n", "small"]
        curves[f"{name}_lead"] = measured[name, "lead", name]

        # the op amp's gain -vo/vs under its own load, and what S draws
        # besides the quad's and the lead's currents: mostly the input pair
        seen = nodes[index]
        a0 = abs(seen["o_dc"] / seen["s_dc"])
        w1, w2 = two_poles(a0, -seen["o_corner"] / seen["s_corner"], CORNER_TEST_HZ)
        unit = float(np.interp(gate_p, *curves[f"{name}_gp"]))
        lead = float(np.interp(gate_p, *curves[f"{name}_lead"]))
        quad_current = unit * (seen["x_corner"] - seen["s_corner"])
        lead_current = lead * (seen["s_corner"] - seen["m_corner"])
        admittance = (quad_current - lead_current) / seen["s_corner"]
        parameters.update({f"{prefix}_A0": a0, f"{prefix}_W1": w1, f"{prefix}_W2": w2, f"{prefix}_LIMIT": limit,
                           f"{prefix}_CS": admittance.imag / (2 * math.pi * CORNER_TEST_HZ)})

    gate = measured["replica", "p", "small"][0]
    at = int(np.argmin(abs(gate - 1.45)))
    for line in "pn":
        small, large = measured["replica", line, "small"][1][at], measured["replica", line, "large"][1][at]
        parameters[f"QUAD_K3{line.upper()}"] = (large / small - 1) / LARGE_VDS**2

    # the charge that phi2 removes against C1 dV/2: what the replica brought
    # in a cycle and what the integrator kept. The replica is the transistors'
    # own, so an error of the model's replica stays in the agreement.
    gates = {code: balanced_gates(parameters, curves, c1[code]) for code in CHARGE_CODES}
    charge = {}
    for code, (drift, dv, replica) in master_run(folder / "master", vdd, gates).items():
        removed = replica / FCLK + parameters["CINT"] * drift / 2
        charge[code] = removed / (c1[code] * dv / 2)
    return parameters, curves, c1, charge


def planning(vdd=1.8, ideal=False):
    """The plan's parameters: design values, a planned device curve and op amp."""
    values = design.design()
    gate = np.arange(GATE_LOW, vdd + GATE_STEP / 2, GATE_STEP)
    # a unit device at Vsb = 0.5 V: 10 uS at 1.15 V, 50 uS at 1.245 V, 150 uS at 1.40 V
    planned = np.interp(gate, [0.8, 1.0, 1.15, 1.245, 1.40, 1.60, 1.98], [0, 1e-6, 10e-6, 50e-6, 150e-6, 270e-6, 500e-6])
    curves = {"quad_gp": (gate, planned), "quad_gn": (gate, planned)}
    for name, stage in values["integrators"].items():
        curves.update({f"{name}_gp": (gate, planned), f"{name}_gn": (gate, planned),
                       f"{name}_lead": (gate, planned * stage["lead"])})
    rm = values["rm"]
    c1 = [values["c1"] * (1 + 0.015 * (code - 8)) for code in range(16)]
    parameters = common(vdd, 2000.0, 1000.0, 5e-6)
    parameters.update({"IDEAL_OPAMPS": int(ideal),
                       "VCM": 0.28 * vdd, "DV": 0.3 * vdd / 1.8, "VSTART": 0.7 * vdd, "FM": design.F_MASTER,
                       "RM": rm, "CINT": 15e-12, "GATE_GAIN": 0.5, "GATE_TAU": 100e-9,
                       "F_RATE": 2 * math.pi * 1e6, "CTL_LIMIT": 1.0})
    for name, stage in values["integrators"].items():
        prefix = name.upper()
        for source, ohm in stage["resistors"].items():
            parameters[f"{prefix}_R_{source.upper()}"] = ohm + (design.SOURCE_OHM if source == "vin" else 0.0)
        parameters[f"{prefix}_C"] = stage["cap"]
        parameters.update({f"{prefix}_A0": 1000.0, f"{prefix}_W1": 2 * math.pi * 30e3, f"{prefix}_CS": 0.0,
                           f"{prefix}_W2": 2 * math.pi * 150e6, f"{prefix}_LIMIT": 1.2})
    parameters.update({"QUAD_K3P": 0.0, "QUAD_K3N": 0.0})
    return parameters, curves, c1, dict.fromkeys(CHARGE_CODES, 1.0)


# model and transistors

def run_model(folder, testbench, plusargs=()):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "model.vvp"
    sources = [str(ROOT / source) for source in MODEL_SOURCES + [testbench]]
    subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(binary)] + sources, check=True, cwd=folder)
    with open(folder / "model.log", "w") as log:
        result = subprocess.run(["vvp", "-n", str(binary)] + list(plusargs), cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"the model's simulation failed (see {folder / 'model.log'})")


def corner_of(folder, name):
    result = subprocess.run([sys.executable, "-m", "measure", "response", "--file", str(folder / name),
                             "--start", "12e-6", "--stop", "32e-6", "--shift", "2e-6"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"measure failed on {folder / name}: {result.stderr.strip()}")
    return printed(result.stdout, "fc_error_pct")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--planning", type=Path, help="write the plan's parameters to this file and stop")
    parser.add_argument("--ideal", action="store_true", help="with --planning: ideal op amps, which leave the lead devices out")
    args = parser.parse_args(argv)

    if args.planning:
        parameters, curves, c1, charge = planning(ideal=args.ideal)
        write_parameters(parameters, curves, c1, charge, args.planning, "--planning" + (" --ideal" if args.ideal else ""))
        return 0

    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    origin = f"block runs at {os.environ.get('SIGNOFF_CORNER', 'its corner')}"
    try:
        parameters, curves, c1, charge = characterised(folder, vdd)
        write_parameters(parameters, curves, c1, charge, folder / "model_params.svh", origin)
        run_model(folder, "model/response_tb.sv")
        model_pct = corner_of(folder, "model_response.dat")

        unscaled = folder / "factor1"
        unscaled.mkdir(parents=True, exist_ok=True)
        write_parameters(parameters, curves, c1, dict.fromkeys(charge, 1.0), unscaled / "model_params.svh",
                         origin + ", charge factor 1")
        run_model(unscaled, "model/response_tb.sv")
        factor1_pct = corner_of(unscaled, "model_response.dat")

        transistors = folder / "transistors"
        ngspice(transistors, "response", deck("response on the transistors", expand("benches/response.sp")[1:]))
        transistor_pct = corner_of(transistors, "response.dat")
    except (BenchError, subprocess.CalledProcessError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    def against_transistors(pct):
        return (1 + pct / 100) / (1 + transistor_pct / 100) * 100 - 100

    print(f"fc_model_pct = {model_pct:.4f}")
    print(f"fc_transistor_pct = {transistor_pct:.4f}")
    print(f"fc_error_pct = {against_transistors(model_pct):.4f}")
    print(f"fc_model_factor1_pct = {factor1_pct:.4f}")
    print(f"fc_error_factor1_pct = {against_transistors(factor1_pct):.4f}")
    for code in CHARGE_CODES:
        print(f"charge_factor_{code:04b} = {charge[code]:.5f}")
    print(f"ctl_limit_v = {parameters['CTL_LIMIT']:.4f}")
    print(f"clk_timeout_ns = {parameters['CLK_TIMEOUT_NS']:.1f}")
    print(f"bias_delay_ns = {parameters['BIAS_DELAY_NS']:.1f}")
    print(f"iref_min_na = {parameters['IREF_MIN'] * 1e9:.4f}")
    print(f"f_rate_per_us = {parameters['F_RATE'] * 1e-6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
