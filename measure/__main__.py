"""Figures of the tone and response benches, from the waveforms they write.

Run after a bench in its own folder ($SIGNOFF_DIR, else the current one); prints
'name = value' lines and exits non-zero when a figure can't be made.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from measure import response, settle, stress, thd
from measure.waveform import MeasureError, read_wrdata


def tone(args, folder):
    data = read_wrdata(folder / args.file, ["out", "vcp", "vcn"])
    time = data["time"]
    start = args.stop - 2 / args.tone
    lines = [data["vcp"], data["vcn"]]
    return {
        "thd_dbc": thd.thd_dbc(time, data["out"], args.tone, start),
        "h2_dbc": thd.harmonic_dbc(time, data["out"], args.tone, start, 2),
        "h3_dbc": thd.harmonic_dbc(time, data["out"], args.tone, start, 3),
        "out_vpp": thd.peak_to_peak(time, data["out"], args.tone, start),
        "startup_us": settle.startup(time, lines, args.enable, args.stop - 10e-6, args.stop) * 1e6,
        "gate_drift_mv": settle.worst(abs(settle.drift(time, line, start, args.stop)) for line in lines) * 1e3,
    }


def multitone(args, folder):
    data = read_wrdata(folder / args.file, ["source", "out", "vcp", "vcn"])
    time = data["time"]
    tones = args.spacing * np.arange(1, args.count + 1)
    gains, mean = response.tone_gains(time, data["source"], data["out"], tones, args.start, args.stop)
    # the same corner a little earlier shows whether tuning still moves it
    shift = args.shift if args.shift is not None else (args.stop - args.start) / 2
    earlier = response.tone_gains(time, data["source"], data["out"], tones, args.start - shift, args.stop - shift)[0]
    return {
        "fc_error_pct": response.corner_error_pct(tones, gains),
        "gain_db": float(gains[0]),
        "bessel_error_db": response.bessel_error_db(tones, gains),
        "offset_mv": mean * 1e3,
        "fc_shift_pct": response.corner_error_pct(tones, gains) - response.corner_error_pct(tones, earlier),
        "gate_drift_mv": settle.worst(abs(settle.drift(time, data[name], args.start, args.stop)) for name in ("vcp", "vcn")) * 1e3,
        "delay_variation_ns": response.delay_variation_ns(
            tones, response.transfer(time, data["source"], data["out"], tones, args.start, args.stop)),
    }


def noise(args, folder):
    """Dynamic range against the full-scale sine, over two bands of the output noise."""
    frequency, density = np.loadtxt(folder / args.file, ndmin=2, usecols=(0, 1)).T
    if len(frequency) < 8 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{args.file}: not a noise spectrum")
    signal = 0.8 / (2 * math.sqrt(2))
    figures = {}
    for name, highest in (("dr_band_db", frequency[-1]), ("dr_500k_db", 500e3)):
        keep = frequency <= highest
        squared, band = density[keep] ** 2, frequency[keep]
        power = float(np.sum((squared[1:] + squared[:-1]) / 2 * np.diff(band)))
        figures[name] = 20 * math.log10(signal / math.sqrt(power))
    return figures


def step(args, folder):
    data = read_wrdata(folder / args.file, ["vcp", "vcn"])
    size, fraction = settle.overshoot(data["time"], data["vcp"] - data["vcn"], args.step, args.stop, args.span)
    return {
        "step_mv": size * 1e3,
        "overshoot_pct": fraction * 100,
        "pm_estimate_deg": settle.margin_from_overshoot(fraction),
    }


def ramp(args, folder):
    data = read_wrdata(folder / args.file, ["rst", "nb1", "pb1", "vdd"])
    time = data["time"]
    supply = settle.settled_value(time, data["vdd"], args.stop - 10e-6, args.stop)
    release = settle.last_fall(time, data["rst"], supply / 2)
    # pb1 is held against vdd, so its source-gate voltage is what settles
    lines = [data["nb1"], data["vdd"] - data["pb1"]]
    ready = settle.startup(time, lines, 0.0, args.stop - 10e-6, args.stop, tolerance=args.band)
    return {
        "reset_release_us": release * 1e6,
        "bias_ready_us": ready * 1e6,
        "reset_margin_us": (release - ready) * 1e6,
    }


def terminals(args, folder):
    data = read_wrdata(folder / args.file, args.nets)
    nets = {name: data[name] for name in args.nets}
    nets[args.ground] = np.zeros_like(data["time"])
    devices = [stress.parse_device(text, nets) for text in args.device]
    held, peak = stress.device_stress(data["time"], nets, devices, args.start, args.hold)
    return {"stress_v": held, "stress_peak_v": peak}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure", description=__doc__.split("\n")[0])
    benches = parser.add_subparsers(dest="bench", required=True)

    one = benches.add_parser("tone", help="THD of the last two periods, start-up of the gate lines")
    one.add_argument("--file", default="tone.dat")
    one.add_argument("--tone", type=float, default=100e3)
    one.add_argument("--enable", type=float, default=1e-6, help="time at which en rises")
    one.add_argument("--stop", type=float, default=41e-6, help="end of the run")
    one.set_defaults(work=tone)

    many = benches.add_parser("response", help="gain, corner, Bessel error and offset of a multi-tone")
    many.add_argument("--file", default="response.dat")
    many.add_argument("--spacing", type=float, default=50e3)
    many.add_argument("--count", type=int, default=20)
    many.add_argument("--start", type=float, default=12e-6)
    many.add_argument("--stop", type=float, default=32e-6)
    many.add_argument("--shift", type=float, help="how much earlier the second window starts (default: half the window)")
    many.set_defaults(work=multitone)

    trim = benches.add_parser("step", help="overshoot of vcp - vcn after a trim step, and the margin it implies")
    trim.add_argument("--file", default="trim_step.dat")
    trim.add_argument("--step", type=float, default=12e-6, help="time of the trim change")
    trim.add_argument("--stop", type=float, default=24e-6, help="end of the run")
    trim.add_argument("--span", type=float, default=125e-9, help="ripple period to average over")
    trim.set_defaults(work=step)

    supply = benches.add_parser("ramp", help="reset release against the bias lines on a supply ramp")
    supply.add_argument("--file", default="ramp.dat")
    supply.add_argument("--stop", type=float, default=60e-6, help="end of the run")
    supply.add_argument("--band", type=float, default=0.02, help="share of its final value that nb1 and vdd - pb1 must be within")
    supply.set_defaults(work=ramp)

    spectrum = benches.add_parser("noise", help="dynamic range from an output noise spectrum")
    spectrum.add_argument("--file", default="noise_spectrum.dat")
    spectrum.set_defaults(work=noise)

    devices = benches.add_parser("stress", help="largest voltage held across the terminals of any listed device")
    devices.add_argument("--file", default="stress.dat")
    devices.add_argument("--nets", type=lambda text: text.split(","), required=True, help="nets in the order of the wrdata command")
    devices.add_argument("--ground", default="vss", help="the net at 0 V, which wrdata does not write")
    devices.add_argument("--device", action="append", default=[], help="NAME:NET,NET,... (repeat for each device)")
    devices.add_argument("--start", type=float, default=0.0, help="beginning of the judged part of the run")
    devices.add_argument("--hold", type=float, default=0.5e-9, help="shortest time a voltage must last to count")
    devices.set_defaults(work=terminals)

    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = args.work(args, folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
