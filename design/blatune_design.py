#!/usr/bin/env python3
"""Passive values of the Blatune filter and its tuning master.

Follows Moon, Linearity Improvement Technique for CMOS Continuous-Time
Filters: the leapfrog ladder with node scaling, the R-MOSFET-C transformation
of section 2.2 and the multiple-input loading correction of equations 2.13
and 2.14, iterated as in equations 2.26 to 2.28.

Writes spice/values.spice, which the SPICE levels include.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

# doubly terminated third-order Bessel, -3 dB at 1 rad/s, Rs = RL = 1
L1, C2, L3 = 0.3374, 0.9705, 2.2034
CORNER_HZ = 500e3

# tuning master
FCLK = 8e6
F_MASTER = 4.0
ALPHA = 0.5
UNIT_SIEMENS = 150e-6  # one quad device at the planned overdrive
MASTER_UNITS = 1

# filter
UNITS = (1, 1, 1)  # whole quads in INT1, INT2, INT3
F_LEAST = 4.0  # per-input scale factor of the input with the smallest Req
SOURCE_OHM = 100.0  # each side of the specified driver

# Each op amp's excess phase, about f / crossover, sharpens the ladder's knee
# and lifts its corner; a resistor in series with each integrating capacitor
# puts a zero in each integrator that cancels most of it. The zeros are set by
# the response's shape at 1 MHz against the op amps' margins at alpha 0.3
# (ota_loop), where the resistor and the op amp's input capacitance put a pole
# into the op amp's own loop.
# The resistor is a triode nfet_01v8 on vcp, fingers of the quad's unit
# device, so its conductance is a multiple of Gp and tracks 1/Req: the zero
# then stays at a fixed multiple of the corner, where a poly resistor would
# move it with the res and cap corners.
LEAD_ZERO_HZ = (30e6, 12e6, 11e6)
UNIT_WIDTH_UM = 2.5

# What remains of the op amps' excess phase and of the master's sampled and
# replica errors is absorbed by the integrating capacitors. The factor puts
# the -3 dB point of the response bench at 500 kHz at tt with INT1 extracted;
# doc/crossings.rst gives its parts at every corner.
CORNER_CORRECTION = 0.966

# kit passives at tt, 27 C, fitted to the kit's models
RES_HEAD_OHM = 278.0  # res_high_po_1p41: R = head + slope * L
RES_SLOPE_OHM_PER_UM = 230.3
MIM_F_PER_UM2 = 2.0e-15  # cap_mim_m3_1: C = area * W * L + edge * (W + L)
MIM_F_PER_UM = 0.3e-15

NAMES = ("int1", "int2", "int3")

# drawn integrators hold each capacitor as four quarters, because the kit's
# MIM generator draws at most 30 um a side
QUARTERED = ("int1",)


def ladder_states(frequency_hz):
    """Normalised currents and voltages of the ladder per unit source."""
    s = 1j * np.asarray(frequency_hz) / CORNER_HZ
    z3 = s * L3 + 1
    zp = 1 / (s * C2 + 1 / z3)
    i1 = 1 / (1 + s * L1 + zp)
    v2 = i1 * zp
    return i1, v2, v2 / z3


def node_scales():
    """Gains that put every op-amp output peak at the output's and the DC gain at 1."""
    frequency = np.logspace(3, 7, 4001)
    peaks = [abs(state).max() for state in ladder_states(frequency)]
    output_dc = abs(ladder_states([1.0])[2][0])
    return [1 / peaks[0], 1 / peaks[1], 1 / output_dc]


def time_constants():
    """Time constant of each input of each integrator, in seconds.

    Inputs are named by the output that drives them (vin, y1, y2, y3); the
    sign of each input is given by the differential wiring, not here.
    """
    k1, k2, k3 = node_scales()
    w0 = 2 * math.pi * CORNER_HZ
    return {
        "int1": {"vin": L1 / k1 / w0, "y1": L1 / w0, "y2": L1 * k2 / k1 / w0},
        "int2": {"y1": C2 * k1 / k2 / w0, "y3": C2 * k3 / k2 / w0},
        "int3": {"y2": L3 * k2 / k3 / w0, "y3": L3 / w0},
    }


def loading_correction(nominal_ohm, quad_siemens, iterations=50):
    """Moon's equations 2.26 to 2.28 for any number of inputs, by iteration.

    nominal_ohm are the single-input resistors R_kn, each alone giving its own
    F_k = 1 + G R_kn with G the quad's Gp + Gn.
    """
    actual = dict(nominal_ohm)
    for _ in range(iterations):
        actual = {
            name: value / (1 + sum(1 / (quad_siemens * actual[other]) for other in actual if other != name))
            for name, value in nominal_ohm.items()
        }
    return actual


def design():
    tau = time_constants()
    master_siemens = 2 * MASTER_UNITS * UNIT_SIEMENS
    rm_ohm = (F_MASTER - 1) / master_siemens
    c1_farad = ALPHA * master_siemens / (F_MASTER * FCLK)

    device_siemens = ALPHA * 2 * UNIT_SIEMENS  # one vcp device at the planned alpha
    integrators = {}
    for name, units, zero in zip(NAMES, UNITS, LEAD_ZERO_HZ):
        quad_siemens = 2 * units * UNIT_SIEMENS
        least_tau = min(tau[name].values())
        cap_farad = ALPHA * quad_siemens * least_tau / F_LEAST
        scale = {inp: ALPHA * quad_siemens * t / cap_farad for inp, t in tau[name].items()}
        fx = 1 / sum(1 / f for f in scale.values())
        total = quad_siemens * fx / (fx - 1)
        resistors = {inp: f / total for inp, f in scale.items()}

        # the closed form above must agree with the reference's iteration
        nominal = {inp: (f - 1) / quad_siemens for inp, f in scale.items()}
        iterated = loading_correction(nominal, quad_siemens)
        for inp in resistors:
            if abs(iterated[inp] / resistors[inp] - 1) > 1e-6:
                raise RuntimeError(f"{name}: loading correction disagrees for input {inp}")

        integrators[name] = {
            "units": units,
            "cap": cap_farad * CORNER_CORRECTION,
            "lead": max(1, round(2 * math.pi * zero * cap_farad * CORNER_CORRECTION / device_siemens)),
            "quad": quad_siemens,
            "scale": scale,
            "fx": fx,
            "resistors": resistors,
            "req": {inp: t / cap_farad for inp, t in tau[name].items()},
            "tau": tau[name],
        }
    integrators["int1"]["resistors"]["vin"] -= SOURCE_OHM

    return {"rm": rm_ohm, "c1": c1_farad, "master_siemens": master_siemens, "integrators": integrators}


def offset_gains(values):
    """DC gain from each op amp's input offset to the differential output.

    At DC each integrator forces zero net current into its summing node, so
    with an offset at summing node i the quad holds X at the offset and its
    dump devices draw Gn times it: sum_k y_k / R_k = Vos (sum_k 1/R_k + Gn).
    """
    inputs = {"int1": ("vin", "y1", "y2"), "int2": ("y1", "y3"), "int3": ("y2", "y3")}
    signs = {"int1": {"vin": 1, "y1": -1, "y2": -1}, "int2": {"y1": 1, "y3": -1}, "int3": {"y2": 1, "y3": -1}}
    gains = {}
    for source in NAMES:
        matrix = np.zeros((3, 3))
        rhs = np.zeros(3)
        for row, name in enumerate(NAMES):
            stage = values["integrators"][name]
            for inp in inputs[name]:
                if inp != "vin":
                    matrix[row, int(inp[1]) - 1] += signs[name][inp] / stage["resistors"][inp]
            if name == source:
                conductance = sum(1 / (r + SOURCE_OHM * (inp == "vin")) for inp, r in stage["resistors"].items())
                rhs[row] = conductance + (1 - ALPHA) * stage["quad"]
        gains[source] = abs(np.linalg.solve(matrix, rhs)[2])
    return gains


def res_length_um(ohm):
    return (ohm - RES_HEAD_OHM) / RES_SLOPE_OHM_PER_UM


def mim_side_um(farad):
    """Side of a square cap_mim_m3_1 of the given capacitance."""
    area, edge = MIM_F_PER_UM2, MIM_F_PER_UM
    return (-2 * edge + math.sqrt(4 * edge * edge + 4 * area * farad)) / (2 * area)


def report(values, gains):
    lines = [f"master: Rm = {values['rm'] / 1e3:.3f} kohm, C1 = {values['c1'] * 1e12:.3f} pF, "
             f"Gm = {values['master_siemens'] * 1e6:.0f} uS, Req = {1 / (FCLK * values['c1']) / 1e3:.2f} kohm"]
    lines.append(f"{'stage':6} {'input':5} {'tau ns':>8} {'R kohm':>8} {'Req/R':>7} {'F_k':>6} {'Fx':>6} {'C pF':>7} {'offset gain':>11}")
    for name in NAMES:
        stage = values["integrators"][name]
        for inp, resistor in stage["resistors"].items():
            full = resistor + (SOURCE_OHM if inp == "vin" else 0)
            lines.append(f"{name:6} {inp:5} {stage['tau'][inp] * 1e9:8.1f} {resistor / 1e3:8.3f} "
                         f"{stage['req'][inp] / full:7.3f} {stage['scale'][inp]:6.2f} {stage['fx']:6.3f} "
                         f"{stage['cap'] * 1e12:7.3f} {gains[name]:11.3f}")
    device_siemens = ALPHA * 2 * UNIT_SIEMENS
    lines.append("phase-lead devices: " + ", ".join(
        f"{name} {stage['lead']} fingers, zero {stage['lead'] * device_siemens / (2 * math.pi * stage['cap']) / 1e6:.1f} MHz"
        for name, stage in values["integrators"].items()))
    lines.append(f"output offset gain, root sum of squares: {math.sqrt(sum(g * g for g in gains.values())):.3f}")
    return "\n".join(lines)


def spice(values):
    lines = ["* generated by design/blatune_design.py; edit that script, not this file",
             f".param rm_l={res_length_um(values['rm']):.3f}"]
    for name in NAMES:
        stage = values["integrators"][name]
        for inp, resistor in stage["resistors"].items():
            lines.append(f".param {name}_r{inp}_l={res_length_um(resistor):.3f}")
        if name in QUARTERED:
            lines.append(f".param {name}_c_quarter={mim_side_um(stage['cap'] / 4):.3f}")
        else:
            lines.append(f".param {name}_c_side={mim_side_um(stage['cap']):.3f}")
        lines.append(f".param {name}_lead_nf={stage['lead']}")
        lines.append(f".param {name}_lead_w={stage['lead'] * UNIT_WIDTH_UM:g}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--write", type=Path, help="write the SPICE parameters to this file")
    args = parser.parse_args(argv)
    values = design()
    print(report(values, offset_gains(values)))
    if args.write:
        args.write.write_text(spice(values))
    return 0


if __name__ == "__main__":
    sys.exit(main())
