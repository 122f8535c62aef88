#!/usr/bin/env python3
"""Runs of the model too long for the transistors: THD against frequency, a
long output spectrum with the clock spurs, and the corner at every trim code.

    python3 model/sweeps.py PARAMETERS FOLDER thd|spectrum|trim [--plot PNG] [--codes 0000,1111]

PARAMETERS is a model_params.svh that the model bench wrote at its corner.
"""

import argparse
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import thd  # noqa: E402
from measure.waveform import read_wrdata, uniform  # noqa: E402
from model import bench  # noqa: E402

TONES_HZ = [10e3, 20e3, 50e3, 100e3, 150e3, 200e3, 300e3]
SETTLED_S = 20e-6


def prepare(parameters, folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(parameters, folder / "model_params.svh")


def tone_run(parameters, folder, tone_hz, stop_s):
    prepare(parameters, folder)
    bench.run_model(folder, "model/tone_tb.sv", [f"+tone_hz={tone_hz}", f"+stop_us={stop_s * 1e6}"])
    return read_wrdata(folder / "tone.dat", ["out", "vcp", "vcn"])


def thd_sweep(parameters, folder):
    rows = []
    for tone_hz in TONES_HZ:
        stop = SETTLED_S + 2 / tone_hz
        data = tone_run(parameters, folder / f"tone_{tone_hz / 1e3:g}k", tone_hz, stop)
        start = stop - 2 / tone_hz
        rows.append((tone_hz, thd.thd_dbc(data["time"], data["out"], tone_hz, start),
                     thd.harmonic_dbc(data["time"], data["out"], tone_hz, start, 3),
                     thd.peak_to_peak(data["time"], data["out"], tone_hz, start)))
    print(f"{'tone kHz':>9} {'THD dBc':>8} {'H3 dBc':>8} {'out Vpp':>8}")
    for tone_hz, total, third, swing in rows:
        print(f"{tone_hz / 1e3:9g} {total:8.1f} {third:8.1f} {swing:8.3f}")
    return rows


def spectrum(parameters, folder, tone_hz=100e3, periods=50):
    stop = SETTLED_S + periods / tone_hz
    data = tone_run(parameters, folder / "spectrum", tone_hz, stop)
    points = periods * 1600  # 5 ns a point
    _, values = uniform(data["time"], data["out"], stop - periods / tone_hz, stop, points)
    amplitude = np.abs(np.fft.rfft(values)) / points * 2
    frequency = np.arange(len(amplitude)) * tone_hz / periods
    level = 20 * np.log10(np.maximum(amplitude, 1e-15) / amplitude[periods])
    clock = int(round(bench.FCLK / (tone_hz / periods)))
    print(f"fundamental {amplitude[periods]:.4f} V; spurs against it:")
    for name, index in (("fclk - tone", clock - periods), ("fclk", clock), ("fclk + tone", clock + periods),
                        ("2 fclk", 2 * clock)):
        print(f"  {name:12} {frequency[index] / 1e6:7.3f} MHz {level[index]:7.1f} dBc")
    return frequency, level


def trim_sweep(parameters, folder, codes=range(16)):
    rows = []
    for code in codes:
        run = folder / f"trim_{code:04b}"
        prepare(parameters, run)
        bench.run_model(run, "model/response_tb.sv", [f"+trim={code}"])
        rows.append((code, bench.corner_of(run, "model_response.dat")))
    print(f"{'code':>5} {'corner %':>9}")
    for code, corner in rows:
        print(f"{code:05b}"[1:].rjust(5) + f" {corner:9.2f}")
    return rows


def plot(kind, result, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    if kind == "thd":
        axes.semilogx([row[0] / 1e3 for row in result], [row[1] for row in result], "o-")
        axes.set_xlabel("tone (kHz)")
        axes.set_ylabel("THD (dBc)")
        axes.set_title("THD at full scale, model at tt")
    elif kind == "spectrum":
        frequency, level = result
        keep = frequency <= 20e6
        axes.plot(frequency[keep] / 1e6, level[keep], linewidth=0.6)
        axes.set_ylim(-200, 5)
        axes.set_xlabel("frequency (MHz)")
        axes.set_ylabel("dBc")
        axes.set_title("output spectrum, 100 kHz tone, model at tt")
    else:
        axes.plot([row[0] for row in result], [row[1] for row in result], "o-")
        axes.set_xlabel("trim code")
        axes.set_ylabel("corner against 500 kHz (%)")
        axes.set_title("corner at every trim code, model at tt")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("parameters", type=Path)
    parser.add_argument("folder", type=Path)
    parser.add_argument("kind", choices=["thd", "spectrum", "trim"])
    parser.add_argument("--plot", type=Path)
    parser.add_argument("--codes", help="trim only: codes in binary, comma separated")
    args = parser.parse_args(argv)
    if not args.parameters.is_file():
        print(f"no {args.parameters}: run the model bench first", file=sys.stderr)
        return 1
    if args.kind == "trim" and args.codes:
        result = trim_sweep(args.parameters, args.folder, [int(code, 2) for code in args.codes.split(",")])
    else:
        result = {"thd": thd_sweep, "spectrum": spectrum, "trim": trim_sweep}[args.kind](args.parameters, args.folder)
    if args.plot:
        plot(args.kind, result, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
