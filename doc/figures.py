#!/usr/bin/env python3
"""The datasheet's plots of the transistor runs: magnitude and group delay of
the response bench's multi-tone, and the gate lines' start-up, at each corner.

    python3 doc/figures.py RUNS OUTPUT_FOLDER

RUNS holds one folder a corner (tt, ss_cold, ff_hot), each with the
response.dat of a response run on the transistors, such as the model bench
leaves in its transistors/ folder.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import response  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
TONES = 50e3 * np.arange(1, 21)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    runs, output = Path(argv[0]), Path(argv[1])

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (magnitude, delay) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    start, axes_start = plt.subplots(figsize=(6, 3), dpi=100)
    fine = np.linspace(20e3, 1e6, 200)
    magnitude.plot(fine / 1e3, response.bessel_db(fine) - response.bessel_db([50e3])[0], "k:", label="ideal Bessel")
    for index, corner in enumerate(CORNERS):
        color = f"C{index}"
        data = read_wrdata(runs / corner / "transistors" / "response.dat", ["source", "out", "vcp", "vcn"])
        gains = response.transfer(data["time"], data["source"], data["out"], TONES, 20e-6, 40e-6)
        magnitude.plot(TONES / 1e3, 20 * np.log10(abs(gains)), "o-", color=color, markersize=3, label=corner)
        middle, seconds = response.group_delay(TONES, gains)
        delay.plot(middle / 1e3, seconds * 1e9, "o-", color=color, markersize=3, label=corner)
        for name, style in (("vcp", "-"), ("vcn", "--")):
            axes_start.plot(data["time"] * 1e6, data[name], style, color=color, linewidth=0.8, label=f"{name} {corner}")

    magnitude.set_ylabel("gain (dB)")
    magnitude.set_ylim(-12, 1)
    magnitude.legend(fontsize=8)
    magnitude.grid(True, alpha=0.3)
    delay.set_ylabel("group delay (ns)")
    delay.set_xlabel("frequency (kHz)")
    delay.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "response_corners.png")

    axes_start.set_xlabel("time (us), en rises at 1 us")
    axes_start.set_ylabel("gate line (V)")
    axes_start.set_xlim(0, 20)
    axes_start.legend(fontsize=7, ncol=3)
    axes_start.grid(True, alpha=0.3)
    start.tight_layout()
    start.savefig(output / "startup.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
