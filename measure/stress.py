"""Voltage across the terminals of a block's devices, from its nets' waveforms."""

import numpy as np

from measure.waveform import MeasureError


def parse_device(text, nets):
    """'M1:tail,pulse,vss' into ('M1', ['tail', 'pulse', 'vss']), with every net known."""
    name, _, terminals = text.partition(":")
    terminals = [net for net in terminals.split(",") if net]
    if not name or len(terminals) < 2:
        raise MeasureError(f"device '{text}' needs a name and at least two nets (NAME:NET,NET)")
    unknown = [net for net in terminals if net not in nets]
    if unknown:
        raise MeasureError(f"device {name} names nets that the waveform lacks: {', '.join(unknown)}")
    return name, terminals


def spread(nets, terminals):
    """At each point, the largest voltage between any two of the terminals."""
    stacked = np.stack([nets[net] for net in terminals])
    return stacked.max(axis=0) - stacked.min(axis=0)


def held_peak(time, voltage, start, hold, steps=10):
    """The largest voltage that lasts at least hold seconds after start.

    The spread is taken linearly between the simulated points, which never
    reads below the largest terminal pair between those points.
    """
    if hold <= 0:
        raise MeasureError("the hold time must be positive")
    stop = time[-1]
    if start < time[0] or stop - start < hold:
        raise MeasureError(f"the run from {time[0]:g} to {stop:g} s holds no {hold:g} s after {start:g} s")
    grid = np.arange(start, stop, hold / steps)
    sampled = np.interp(grid, time, voltage)
    windows = np.lib.stride_tricks.sliding_window_view(sampled, steps + 1)
    return float(windows.min(axis=1).max())


def device_stress(time, nets, devices, start, hold):
    """The largest voltage held across any device's terminals, and the largest at any instant."""
    if not devices:
        raise MeasureError("no devices to judge")
    keep = time >= start
    held, peak = [], []
    for _, terminals in devices:
        voltage = spread(nets, terminals)
        held.append(held_peak(time, voltage, start, hold))
        peak.append(float(voltage[keep].max()))
    # to 0.1 mV, finer than ngspice resolves at its default tolerances but
    # coarser than the microvolts that its solution wanders by at a rail
    return round(max(held), 4), round(max(peak), 4)
