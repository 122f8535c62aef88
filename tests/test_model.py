import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))

import blatune_design  # noqa: E402

from model import bench  # noqa: E402


def corner_with(tmp_path, ideal):
    tmp_path.mkdir(parents=True, exist_ok=True)
    parameters, curves, c1 = bench.planning(ideal=ideal)
    bench.write_parameters(parameters, curves, c1, tmp_path / "model_params.svh", "test")
    bench.run_model(tmp_path, "model/response_tb.sv")
    return bench.corner_of(tmp_path, "model_response.dat")


def test_ideal_model_gives_the_design_corner(tmp_path):
    # ideal op amps, no lead devices: the design script's corner, which its
    # capacitor factor lifts above 500 kHz
    expected = (1 / blatune_design.CORNER_CORRECTION - 1) * 100
    assert corner_with(tmp_path, ideal=True) == pytest.approx(expected, abs=0.1)


def test_leads_and_op_amps_move_the_corner(tmp_path):
    ideal = corner_with(tmp_path / "ideal", ideal=True)
    planned = corner_with(tmp_path / "planned", ideal=False)
    assert abs(planned - ideal) > 0.5


def test_two_poles_reproduce_the_gain():
    w1, w2 = 2e5, 2e8
    omega = 2 * 3.141592653589793 * 500e3
    gain = 1000 / ((1 + 1j * omega / w1) * (1 + 1j * omega / w2))
    found = bench.two_poles(1000, gain, 500e3)
    assert found == pytest.approx((w1, w2), rel=1e-6)
