"""Total harmonic distortion of a tone."""

import math

import numpy as np

from measure.waveform import MeasureError, uniform

HARMONICS = range(2, 11)  # the clock, 80 times the tone, and its sidebands stay out


def harmonic_amplitudes(time, signal, frequency, start, periods, points_per_period=1024):
    """Amplitudes of harmonics 1 to 10 over whole periods from start."""
    stop = start + periods / frequency
    _, values = uniform(time, signal, start, stop, periods * points_per_period)
    spectrum = np.fft.rfft(values) / len(values) * 2
    return {harmonic: abs(spectrum[harmonic * periods]) for harmonic in (1, *HARMONICS)}


def thd_dbc(time, signal, frequency, start, periods=2):
    amplitudes = harmonic_amplitudes(time, signal, frequency, start, periods)
    if amplitudes[1] <= 0:
        raise MeasureError("the fundamental is absent")
    power = sum(amplitudes[harmonic] ** 2 for harmonic in HARMONICS)
    return 10 * math.log10(max(power, 1e-30) / amplitudes[1] ** 2)


def harmonic_dbc(time, signal, frequency, start, harmonic, periods=2):
    """Level of one harmonic against the fundamental."""
    amplitudes = harmonic_amplitudes(time, signal, frequency, start, periods)
    if amplitudes[1] <= 0:
        raise MeasureError("the fundamental is absent")
    return 20 * math.log10(max(amplitudes[harmonic], 1e-30) / amplitudes[1])


def peak_to_peak(time, signal, frequency, start, periods=2):
    """Peak-to-peak amplitude of the fundamental."""
    return 2 * harmonic_amplitudes(time, signal, frequency, start, periods)[1]
