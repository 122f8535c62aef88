"""Gain, -3 dB corner, Bessel error and offset from a periodic multi-tone."""

import math

import numpy as np

from measure.waveform import MeasureError, tone_phasors

CORNER_HZ = 500e3
DROP_DB = 20 * math.log10(math.sqrt(0.5))


def bessel_db(frequency, corner=CORNER_HZ):
    """Magnitude of the third-order Bessel low pass with its -3 dB point at corner."""
    s = 1j * np.asarray(frequency, dtype=float) / corner * BESSEL_SCALE
    return 20 * np.log10(abs(15 / (s**3 + 6 * s**2 + 15 * s + 15)))


def _bessel_scale():
    """Frequency, in units of 1/delay, where 15/(s^3 + 6 s^2 + 15 s + 15) is 3 dB down."""
    low, high = 1.0, 3.0
    for _ in range(100):
        middle = (low + high) / 2
        s = 1j * middle
        if 20 * math.log10(abs(15 / (s**3 + 6 * s**2 + 15 * s + 15))) > DROP_DB:
            low = middle
        else:
            high = middle
    return (low + high) / 2


BESSEL_SCALE = _bessel_scale()


def tone_gains(time, source, output, tones, start, stop):
    """Gain in dB of each tone from the source to the output, and the output's mean."""
    _, into = tone_phasors(time, source, tones, start, stop)
    mean, out = tone_phasors(time, output, tones, start, stop)
    if np.any(abs(into) < 1e-12):
        raise MeasureError("a tone is missing from the source")
    return 20 * np.log10(abs(out / into)), mean


def drop_frequency(tones, gains_db):
    """Where the gain falls 3 dB below that of the lowest tone.

    A cubic in log frequency through the four tones around the crossing is
    solved by bisection, which keeps the error far below the tone spacing.
    """
    tones = np.asarray(tones, dtype=float)
    relative = np.asarray(gains_db, dtype=float) - gains_db[0]
    below = np.nonzero(relative < DROP_DB)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("the gain never falls 3 dB below the lowest tone's")
    upper = below[0]
    first = max(0, min(upper - 2, len(tones) - 4))
    chosen = slice(first, first + 4)
    logs = np.log(tones[chosen])
    fit = np.polyfit(logs, relative[chosen], min(3, len(logs) - 1))
    low, high = math.log(tones[upper - 1]), math.log(tones[upper])
    for _ in range(80):
        middle = (low + high) / 2
        if np.polyval(fit, middle) > DROP_DB:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


def corner_error_pct(tones, gains_db):
    """The measured corner against the ideal Bessel's, both found the same way."""
    ideal = drop_frequency(tones, bessel_db(tones))
    return (drop_frequency(tones, gains_db) / ideal - 1) * 100


def bessel_error_db(tones, gains_db, highest=1e6):
    """Largest deviation from the ideal shape, both taken relative to the lowest tone."""
    tones = np.asarray(tones, dtype=float)
    keep = tones <= highest * (1 + 1e-9)
    measured = np.asarray(gains_db, dtype=float) - gains_db[0]
    ideal = bessel_db(tones) - bessel_db(tones[:1])[0]
    return float(np.max(abs(measured[keep] - ideal[keep])))


def transfer(time, source, output, tones, start, stop):
    """Complex gain of each tone from the source to the output."""
    _, into = tone_phasors(time, source, tones, start, stop)
    _, out = tone_phasors(time, output, tones, start, stop)
    if np.any(abs(into) < 1e-12):
        raise MeasureError("a tone is missing from the source")
    return out / into


def group_delay(tones, gains):
    """Group delay between neighbouring tones, at their mid frequencies."""
    tones = np.asarray(tones, dtype=float)
    phase = np.unwrap(np.angle(gains))
    return (tones[1:] + tones[:-1]) / 2, -np.diff(phase) / (2 * math.pi * np.diff(tones))


def delay_variation_ns(tones, gains, highest=CORNER_HZ):
    """Spread of the group delay over the passband, to the corner."""
    middle, delay = group_delay(tones, gains)
    keep = middle <= highest
    return float((delay[keep].max() - delay[keep].min()) * 1e9)
