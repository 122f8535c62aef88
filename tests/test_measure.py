import argparse
import math
from pathlib import Path

import numpy as np
import pytest

from measure import response, settle, split, stress, thd
from measure import __main__ as main_module
from measure.__main__ import main
from measure.waveform import MeasureError, read_wrdata

CASES = Path(__file__).parent / "cases"
TONE = 100e3


def uneven_time(stop, step=5e-9, seed=7):
    """A time axis with the uneven steps of a simulator."""
    steps = step * (0.5 + np.random.default_rng(seed).random(int(stop / step * 1.2)))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - step / 10], stop)


def write_wrdata(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.stack(columns, axis=1))


def single_pole(frequency, pole):
    return 1 / (1 + 1j * frequency / pole)


def bessel(frequency, corner):
    s = 1j * frequency / corner * response.BESSEL_SCALE
    return 15 / (s**3 + 6 * s**2 + 15 * s + 15)


def multitone(time, transfer, spacing=50e3, count=20, amplitude=0.01):
    tones = spacing * np.arange(1, count + 1)
    source = np.zeros_like(time)
    output = np.zeros_like(time)
    for index, frequency in enumerate(tones):
        phase = 0.7 * index * index
        gain = transfer(frequency)
        source += amplitude * np.sin(2 * math.pi * frequency * time + phase)
        output += amplitude * abs(gain) * np.sin(2 * math.pi * frequency * time + phase + np.angle(gain))
    return tones, source, output


# thd

def test_thd_of_known_distortion():
    time = uneven_time(60e-6)
    phase = 2 * math.pi * TONE * time
    signal = 0.4 * np.sin(phase) + 0.4e-3 * np.sin(2 * phase + 0.3) + 0.3e-3 * np.sin(3 * phase + 1.1) + 0.1
    expected = 10 * math.log10((0.4e-3**2 + 0.3e-3**2) / 0.4**2)
    assert thd.thd_dbc(time, signal, TONE, 40e-6) == pytest.approx(expected, abs=0.05)


def test_thd_counts_the_tenth_harmonic_but_not_the_clock():
    time = uneven_time(60e-6, step=2e-9)
    phase = 2 * math.pi * TONE * time
    clean = 0.4 * np.sin(phase) + 0.4e-4 * np.sin(10 * phase)
    with_clock = clean + 4e-3 * np.sin(80 * phase) + 2e-3 * np.sin(79 * phase) + 2e-3 * np.sin(81 * phase)
    assert thd.thd_dbc(time, clean, TONE, 40e-6) == pytest.approx(-80, abs=0.05)
    assert thd.thd_dbc(time, with_clock, TONE, 40e-6) == pytest.approx(-80, abs=0.05)


def test_single_harmonics_and_amplitude():
    time = uneven_time(60e-6)
    phase = 2 * math.pi * TONE * time
    signal = 0.41 * np.sin(phase) + 0.41e-3 * np.sin(2 * phase + 0.3) + 0.041e-3 * np.sin(3 * phase)
    assert thd.harmonic_dbc(time, signal, TONE, 40e-6, 2) == pytest.approx(-60, abs=0.05)
    assert thd.harmonic_dbc(time, signal, TONE, 40e-6, 3) == pytest.approx(-80, abs=0.05)
    assert thd.peak_to_peak(time, signal, TONE, 40e-6) == pytest.approx(0.82, rel=1e-3)


def test_thd_window_outside_the_run_fails():
    time = uneven_time(50e-6)
    with pytest.raises(MeasureError, match="not inside"):
        thd.thd_dbc(time, np.sin(2 * math.pi * TONE * time), TONE, 40e-6)


# response

def test_single_pole_corner():
    pole = 437e3
    time = uneven_time(40e-6)
    tones, source, output = multitone(time, lambda f: single_pole(f, pole))
    gains, _ = response.tone_gains(time, source, output, tones, 20e-6, 40e-6)
    lowest = 10 * math.log10(1 + (tones[0] / pole) ** 2)
    expected = pole * math.sqrt(10 ** ((lowest - response.DROP_DB) / 10) - 1)
    assert response.drop_frequency(tones, gains) == pytest.approx(expected, rel=2e-3)


def test_bessel_corner_error_has_its_sign():
    time = uneven_time(40e-6)
    for corner, expected in ((500e3, 0.0), (520e3, 4.0), (460e3, -8.0)):
        tones, source, output = multitone(time, lambda f: bessel(f, corner))
        gains, _ = response.tone_gains(time, source, output, tones, 20e-6, 40e-6)
        assert response.corner_error_pct(tones, gains) == pytest.approx(expected, abs=0.1)
        assert response.bessel_error_db(tones, gains) < (0.01 if corner == 500e3 else 10)


def test_flat_gain_offset_leaves_the_corner():
    time = uneven_time(40e-6)
    flat = 10 ** (-0.3 / 20)
    tones, source, output = multitone(time, lambda f: flat * bessel(f, 510e3))
    gains, _ = response.tone_gains(time, source, output, tones, 20e-6, 40e-6)
    assert gains[0] == pytest.approx(-0.3 + 20 * math.log10(abs(bessel(50e3, 510e3))), abs=0.01)
    assert response.corner_error_pct(tones, gains) == pytest.approx(2.0, abs=0.1)
    assert response.bessel_error_db(tones, gains) > 0.1


def test_passband_gain_and_offset():
    time = uneven_time(40e-6)
    tones, source, output = multitone(time, lambda f: 0.5 * bessel(f, 500e3))
    gains, mean = response.tone_gains(time, source, output + 3e-3, tones, 20e-6, 40e-6)
    assert gains[0] == pytest.approx(20 * math.log10(0.5) + response.bessel_db([50e3])[0], abs=0.01)
    assert mean == pytest.approx(3e-3, abs=1e-5)


def test_response_without_a_drop_fails():
    time = uneven_time(40e-6)
    tones, source, output = multitone(time, lambda f: 1.0)
    gains, _ = response.tone_gains(time, source, output, tones, 20e-6, 40e-6)
    with pytest.raises(MeasureError, match="never falls"):
        response.corner_error_pct(tones, gains)


# worst cases and settling

@pytest.mark.parametrize("values", [(3.0, 7.0), (7.0, 3.0)])
def test_worst_picks_largest_in_either_order(values):
    assert settle.worst(values) == 7.0
    assert settle.worst(values, largest=False) == 3.0


@pytest.mark.parametrize("order", [0, 1])
def test_startup_takes_the_slower_line_in_either_order(order):
    time = np.linspace(0, 60e-6, 60001)
    fast = 1.4 + 0.2 * np.exp(-np.clip(time - 1e-6, 0, None) / 1e-6)
    slow = 1.2 - 0.2 * np.exp(-np.clip(time - 1e-6, 0, None) / 3e-6)
    lines = [fast, slow] if order == 0 else [slow, fast]
    expected = 3e-6 * math.log(0.2 / (0.01 * 1.2))
    assert settle.startup(time, lines, 1e-6, 50e-6, 60e-6) == pytest.approx(expected, rel=2e-3)


def test_line_that_never_settles_fails():
    time = np.linspace(0, 60e-6, 6001)
    ringing = 1.4 + 0.05 * np.sin(2 * math.pi * 1e6 * time)
    with pytest.raises(MeasureError, match="still leaves"):
        settle.startup(time, [ringing], 1e-6, 50e-6, 60e-6)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        settle.worst([])


def second_order_step(time, start, damping, natural_hz, size):
    """Step response of a two-pole loop, with ripple at the 8 MHz clock."""
    t = np.clip(time - start, 0, None)
    wn = 2 * math.pi * natural_hz
    wd = wn * math.sqrt(1 - damping**2)
    response = 1 - np.exp(-damping * wn * t) * (np.cos(wd * t) + damping / math.sqrt(1 - damping**2) * np.sin(wd * t))
    return 0.01 + size * response + 3e-3 * np.sin(2 * math.pi * 8e6 * time)


@pytest.mark.parametrize("size", [12e-3, -12e-3])
def test_overshoot_of_a_known_loop_in_either_direction(size):
    time = uneven_time(24e-6, step=2e-9)
    damping = 0.4
    expected = math.exp(-math.pi * damping / math.sqrt(1 - damping**2))
    found_size, fraction = settle.overshoot(time, second_order_step(time, 12e-6, damping, 300e3, size), 12e-6, 24e-6, 125e-9)
    assert found_size == pytest.approx(size, rel=0.02)
    assert fraction == pytest.approx(expected, rel=0.05)


def test_margin_from_overshoot():
    assert settle.margin_from_overshoot(0.0) == pytest.approx(76.3, abs=0.1)
    assert settle.margin_from_overshoot(0.254) == pytest.approx(43.1, abs=0.3)
    assert settle.margin_from_overshoot(0.046) < settle.margin_from_overshoot(0.0)
    assert settle.margin_from_overshoot(0.046) > settle.margin_from_overshoot(0.254)


def test_step_that_does_not_move_fails():
    time = uneven_time(24e-6)
    with pytest.raises(MeasureError, match="does not move"):
        settle.overshoot(time, np.full_like(time, 1.4), 12e-6, 24e-6, 125e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_reset_margin_on_a_ramp(tmp_path, monkeypatch, capsys, order):
    time = np.linspace(0, 60e-6, 60001)
    supply = np.clip(time / 10e-6, 0, 1) * 1.62
    slow = 0.72 * (1 - np.exp(-np.clip(time - 4e-6, 0, None) / 2e-6))
    fast = np.minimum(supply, 0.95 * (1 - np.exp(-np.clip(time - 3e-6, 0, None) / 1e-6)))
    reset = np.where(time < 17e-6, supply, 0.0)
    nb1, source_gate = (slow, fast) if order == 0 else (fast, slow)
    lines = (nb1, supply - source_gate)
    write_wrdata(tmp_path / "ramp.dat", time, reset, *lines, supply)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["ramp"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["reset_release_us"]) == pytest.approx(17, abs=0.01)
    ready = max(4 + 2 * math.log(1 / 0.02), 10.0)
    assert float(printed["bias_ready_us"]) == pytest.approx(ready, abs=0.05)
    assert float(printed["reset_margin_us"]) == pytest.approx(17 - ready, abs=0.05)


def test_signal_that_never_falls_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match="never falls"):
        settle.last_fall(time, time * 1e6, 0.5)


# input files

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "tone.dat", ["out", "vcp", "vcn"])


@pytest.mark.parametrize("name", ["garbled.dat", "truncated.dat"])
def test_garbled_file_fails(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name, ["out", "vcp", "vcn"])


def test_repeated_time_keeps_the_later_row(tmp_path):
    time = np.array([0.0, 1e-9, 2e-9, 2e-9, 3e-9])
    write_wrdata(tmp_path / "tone.dat", time, np.arange(5.0), time, time)
    found = read_wrdata(tmp_path / "tone.dat", ["out", "vcp", "vcn"])
    assert list(found["time"]) == [0.0, 1e-9, 2e-9, 3e-9]
    assert list(found["out"]) == [0.0, 1.0, 3.0, 4.0]


def test_time_that_runs_back_fails(tmp_path):
    time = np.array([0.0, 2e-9, 1e-9, 3e-9])
    write_wrdata(tmp_path / "tone.dat", time, time, time, time)
    with pytest.raises(MeasureError, match="does not increase"):
        read_wrdata(tmp_path / "tone.dat", ["out", "vcp", "vcn"])


def test_wrong_columns_fail(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_wrdata(tmp_path / "tone.dat", time, time, time)
    with pytest.raises(MeasureError, match="expected 6 columns"):
        read_wrdata(tmp_path / "tone.dat", ["out", "vcp", "vcn"])


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    time = uneven_time(60e-6)
    phase = 2 * math.pi * TONE * time
    out = 0.4 * np.sin(phase) + 4e-4 * np.sin(3 * phase)
    gate = 1.4 - 0.1 * np.exp(-np.clip(time - 1e-6, 0, None) / 2e-6)
    write_wrdata(tmp_path / "tone.dat", time, out, gate, gate - 0.2)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["tone"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["thd_dbc"]) == pytest.approx(-60, abs=0.05)
    assert float(printed["startup_us"]) == pytest.approx(2 * math.log(0.1 / (0.01 * 1.2)), rel=5e-3)


def test_command_fails_on_a_missing_waveform(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["response"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_group_delay_of_a_pure_delay():
    tones = 50e3 * np.arange(1, 21)
    gains = np.exp(-2j * np.pi * tones * 559e-9)
    middle, delay = response.group_delay(tones, gains)
    assert np.allclose(delay, 559e-9)
    assert response.delay_variation_ns(tones, gains) == pytest.approx(0, abs=1e-6)


def test_noise_bands(tmp_path):
    frequency = np.concatenate([np.linspace(100, 500e3, 50), np.linspace(600e3, 1e8, 50)])
    density = np.full_like(frequency, 10e-9)
    np.savetxt(tmp_path / "noise_spectrum.dat", np.column_stack([frequency, density]))
    args = argparse.Namespace(file="noise_spectrum.dat")
    figures = main_module.noise(args, tmp_path)
    signal = 0.8 / (2 * math.sqrt(2))
    assert figures["dr_500k_db"] == pytest.approx(20 * math.log10(signal / (10e-9 * math.sqrt(500e3 - 100))), abs=0.01)
    assert figures["dr_band_db"] < figures["dr_500k_db"]


@pytest.mark.parametrize("early_corner", [470e3, 530e3])
def test_corner_shift_sees_a_response_still_settling(tmp_path, monkeypatch, capsys, early_corner):
    time = uneven_time(32e-6)
    tones, source, settled = multitone(time, lambda f: bessel(f, 500e3))
    early = multitone(time, lambda f: bessel(f, early_corner))[2]
    gate = np.full_like(time, 1.4)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    window = ["response", "--start", "12e-6", "--stop", "32e-6", "--shift", "4e-6"]

    shifts = {}
    for change in (7e-6, 10e-6):
        write_wrdata(tmp_path / "response.dat", time, source, np.where(time < change, early, settled), gate, gate - 0.2)
        assert main(window) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
        assert float(printed["fc_error_pct"]) == pytest.approx(0, abs=0.05)
        shifts[change] = float(printed["fc_shift_pct"])

    assert shifts[7e-6] == pytest.approx(0, abs=0.01)
    assert abs(shifts[10e-6]) > 0.2


def mismatch_run(folder, moves, filter_shares, slopes=(0.3, -0.15)):
    time = np.linspace(0, 32e-6, 400)
    for index, ((vcp, vcn), own) in enumerate(zip(moves, filter_shares)):
        name = "tt" if index == 0 else f"tt_sample_{index}"
        run = folder / name
        run.mkdir(parents=True)
        zero = np.zeros_like(time)
        write_wrdata(run / "response.dat", time, zero, zero, zero + 1.45 + vcp * 1e-3, zero + 1.44 + vcn * 1e-3)
        corner = slopes[0] * vcp + slopes[1] * vcn + own
        (run / "post.log").write_text(f"fc_error_pct = {corner}\n")


def test_mismatch_split_finds_the_gate_slopes(tmp_path, capsys):
    generator = np.random.default_rng(3)
    moves = [(0.0, 0.0)] + [tuple(generator.normal(0, 10, 2)) for _ in range(24)]
    shares = [0.0] + list(generator.normal(0, 0.01, 24))
    mismatch_run(tmp_path, moves, shares)
    table, slopes, master, rest = split.split(tmp_path, 12e-6, 32e-6)
    assert len(table) == 24
    assert slopes == pytest.approx([0.3, -0.15], abs=2e-3)
    assert np.std(rest) < 0.02
    assert split.main([str(tmp_path)]) == 0
    assert "master_sigma_pct" in capsys.readouterr().out


def test_mismatch_split_needs_samples(tmp_path):
    mismatch_run(tmp_path, [(0.0, 0.0), (1.0, 1.0)], [0.0, 0.0])
    assert split.main([str(tmp_path)]) == 1


# voltage across devices

def trapezoid(time, level, start, width, edge=0.05e-9):
    """level for width seconds from start, with linear edges, and 0 elsewhere."""
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((start + width - time) / edge, 0, 1)
    return level * np.minimum(rise, fall)


def stress_nets(time, **waves):
    nets = dict(waves)
    nets["vss"] = np.zeros_like(time)
    return nets


def test_stress_of_a_held_pulse():
    time = uneven_time(40e-9, step=0.02e-9)
    nets = stress_nets(time, drain=1.5 + trapezoid(time, 1.2, 10e-9, 3e-9), gate=np.full_like(time, 0.3))
    devices = [stress.parse_device("M1:drain,gate,vss", nets)]
    held, peak = stress.device_stress(time, nets, devices, 0.0, 0.5e-9)
    assert held == pytest.approx(2.7, abs=2e-4)
    assert peak == pytest.approx(2.7, abs=2e-4)


def test_stress_of_a_net_below_ground():
    time = uneven_time(40e-9, step=0.02e-9)
    nets = stress_nets(time, drain=np.full_like(time, 1.5), gate=-trapezoid(time, 1.2, 10e-9, 3e-9))
    devices = [stress.parse_device("M1:drain,gate,vss", nets)]
    assert stress.device_stress(time, nets, devices, 0.0, 0.5e-9)[0] == pytest.approx(2.7, abs=2e-4)


@pytest.mark.parametrize("width, counted", [(0.2e-9, False), (0.8e-9, False), (1.3e-9, True)])
def test_only_voltages_that_last_the_hold_count(width, counted):
    time = uneven_time(40e-9, step=0.02e-9)
    nets = stress_nets(time, node=1.8 + trapezoid(time, 0.4, 10e-9, width, edge=0.01e-9))
    devices = [stress.parse_device("C1:node,vss", nets)]
    held, peak = stress.device_stress(time, nets, devices, 0.0, 1e-9)
    assert held == pytest.approx(2.2 if counted else 1.8, abs=2e-4)
    assert peak == pytest.approx(2.2, abs=2e-4)


@pytest.mark.parametrize("order", [("M1:a,vss", "M2:b,vss"), ("M2:b,vss", "M1:a,vss")])
def test_stress_takes_the_worse_device_in_either_order(order):
    time = uneven_time(40e-9, step=0.02e-9)
    nets = stress_nets(time, a=1.0 + trapezoid(time, 1.0, 5e-9, 4e-9), b=1.0 + trapezoid(time, 1.5, 20e-9, 4e-9))
    devices = [stress.parse_device(text, nets) for text in order]
    assert stress.device_stress(time, nets, devices, 0.0, 0.5e-9) == (2.5, 2.5)


def test_stress_before_the_start_is_left_out():
    time = uneven_time(40e-9, step=0.02e-9)
    nets = stress_nets(time, a=1.0 + trapezoid(time, 2.0, 5e-9, 4e-9))
    devices = [stress.parse_device("R1:a,vss", nets)]
    assert stress.device_stress(time, nets, devices, 15e-9, 0.5e-9) == (1.0, 1.0)


def test_voltage_between_two_nets_not_on_one_device_is_left_out():
    time = uneven_time(40e-9, step=0.02e-9)
    nets = stress_nets(time, a=np.full_like(time, 1.8), b=np.full_like(time, -0.5), c=np.full_like(time, 0.2))
    devices = [stress.parse_device("M1:a,c", nets), stress.parse_device("M2:b,c", nets)]
    assert stress.device_stress(time, nets, devices, 0.0, 0.5e-9) == (1.6, 1.6)


@pytest.mark.parametrize("text, match", [("M1:gate,bulk", "lacks: bulk"), ("M1:gate", "at least two"), (":gate,vss", "a name")])
def test_device_with_unknown_or_too_few_nets_fails(text, match):
    time = uneven_time(40e-9, step=0.02e-9)
    with pytest.raises(MeasureError, match=match):
        stress.parse_device(text, stress_nets(time, gate=time))


def test_stress_needs_devices_and_a_hold_inside_the_run():
    time = uneven_time(4e-9, step=0.02e-9)
    nets = stress_nets(time, a=np.ones_like(time))
    devices = [stress.parse_device("R1:a,vss", nets)]
    with pytest.raises(MeasureError, match="no devices"):
        stress.device_stress(time, nets, [], 0.0, 0.5e-9)
    with pytest.raises(MeasureError, match="holds no"):
        stress.device_stress(time, nets, devices, 3.8e-9, 0.5e-9)
    with pytest.raises(MeasureError, match="positive"):
        stress.device_stress(time, nets, devices, 0.0, 0.0)


def test_stress_command_prints_figures(tmp_path, monkeypatch, capsys):
    time = uneven_time(40e-9, step=0.02e-9)
    vdd = np.full_like(time, 1.8)
    pulse = -trapezoid(time, 1.0, 20e-9, 2e-9) - trapezoid(time, 1.3, 30e-9, 0.1e-9, edge=0.01e-9)
    write_wrdata(tmp_path / "stress.dat", time, vdd, pulse)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["stress", "--nets", "vdd,pulse", "--device", "M1:vdd,pulse", "--device", "M2:pulse,vss"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["stress_v"]) == pytest.approx(2.8, abs=2e-4)
    assert float(printed["stress_peak_v"]) == pytest.approx(3.1, abs=2e-4)


@pytest.mark.parametrize("name", ["garbled.dat", "truncated.dat", "missing.dat"])
def test_stress_command_fails_on_a_bad_waveform(name, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert main(["stress", "--file", name, "--nets", "a", "--device", "R1:a,vss"]) == 1
    assert "error:" in capsys.readouterr().err
