"""The corner's mismatch split into the master's and the filter's shares.

    python3 -m measure.split RUN_FOLDER [--start 12e-6 --stop 32e-6]

RUN_FOLDER holds a response run's nominal folder (CORNER) and its samples
(CORNER_sample_N), each with response.dat and the post.log of measure
response.
The master reaches the filter only through the gate lines, so the part of
each sample's corner that its settled vcp and vcn explain, fitted over the
samples by least squares, is the master's share, and the rest is the
filter's own.
"""

import argparse
import re
import statistics
import sys
from pathlib import Path

import numpy as np

from measure.waveform import MeasureError, read_wrdata


def settled_gates(folder, start, stop):
    data = read_wrdata(folder / "response.dat", ["source", "out", "vcp", "vcn"])
    keep = (data["time"] >= start) & (data["time"] <= stop)
    return float(data["vcp"][keep].mean()), float(data["vcn"][keep].mean())


def corner(folder):
    found = re.search(r"fc_error_pct = (\S+)", (folder / "post.log").read_text())
    if not found:
        raise MeasureError(f"{folder}: no corner in post.log")
    return float(found.group(1))


def split(run, start, stop):
    samples = sorted((folder for folder in run.iterdir() if "_sample_" in folder.name),
                     key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    if len(samples) < 4:
        raise MeasureError(f"{run}: too few samples to fit")
    nominal = run / samples[0].name.split("_sample_")[0]
    vcp0, vcn0 = settled_gates(nominal, start, stop)
    fc0 = corner(nominal)

    rows = []
    for folder in samples:
        vcp, vcn = settled_gates(folder, start, stop)
        rows.append((int(folder.name.rsplit("_", 1)[1]), corner(folder) - fc0, (vcp - vcp0) * 1e3, (vcn - vcn0) * 1e3))
    table = np.array(rows)

    # the nominal run is the origin, so the fit has no constant
    slopes, *_ = np.linalg.lstsq(table[:, 2:4], table[:, 1], rcond=None)
    master = table[:, 2:4] @ slopes
    return table, slopes, master, table[:, 1] - master


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run", type=Path)
    parser.add_argument("--start", type=float, default=12e-6)
    parser.add_argument("--stop", type=float, default=32e-6)
    args = parser.parse_args(argv)
    try:
        table, slopes, master, filter_share = split(args.run, args.start, args.stop)
    except (MeasureError, OSError) as error:
        print(f"split failed: {error}", file=sys.stderr)
        return 1

    print(f"corner against vcp {slopes[0]:+.4f} %/mV, against vcn {slopes[1]:+.4f} %/mV")
    print(f"{'sample':>6} {'moved %':>9} {'vcp mV':>8} {'vcn mV':>8} {'master %':>9} {'filter %':>9}")
    for (sample, moved, vcp, vcn), own, rest in zip(table, master, filter_share):
        print(f"{int(sample):6d} {moved:+9.2f} {vcp:+8.2f} {vcn:+8.2f} {own:+9.2f} {rest:+9.2f}")
    print(f"corner_sigma_pct = {statistics.stdev(table[:, 1]):.3f}")
    print(f"master_sigma_pct = {statistics.stdev(master):.3f}")
    print(f"filter_sigma_pct = {statistics.stdev(filter_share):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
