import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))

import blatune_design  # noqa: E402

from model import bench  # noqa: E402


def corner_with(tmp_path, ideal, factor=1.0):
    tmp_path.mkdir(parents=True, exist_ok=True)
    parameters, curves, c1, charge = bench.planning(ideal=ideal)
    charge = {code: value * factor for code, value in charge.items()}
    bench.write_parameters(parameters, curves, c1, charge, tmp_path / "model_params.svh", "test")
    bench.run_model(tmp_path, "model/response_tb.sv")
    return bench.corner_of(tmp_path, "model_response.dat")


@pytest.fixture(scope="module")
def planned(tmp_path_factory):
    return corner_with(tmp_path_factory.mktemp("planned"), ideal=False)


def test_ideal_model_gives_the_design_corner(tmp_path):
    # ideal op amps, no lead devices: the design script's corner, which its
    # capacitor factor lifts above 500 kHz
    expected = (1 / blatune_design.CORNER_CORRECTION - 1) * 100
    assert corner_with(tmp_path, ideal=True) == pytest.approx(expected, abs=0.1)


def test_leads_and_op_amps_move_the_corner(tmp_path, planned):
    ideal = corner_with(tmp_path / "ideal", ideal=True)
    assert abs(planned - ideal) > 0.5


def test_more_charge_per_phi2_raises_the_corner(tmp_path, planned):
    # the replica must carry the extra charge, so Req falls with it
    raised = corner_with(tmp_path, ideal=False, factor=1.02)
    assert 1.0 < (1 + raised / 100) / (1 + planned / 100) * 100 - 100 < 3.0


def test_charge_factor_is_linear_between_the_measured_codes():
    factors = bench.charge_by_code({0: 0.98, 8: 1.01, 15: 1.03})
    assert len(factors) == 16
    assert factors[0] == pytest.approx(0.98)
    assert factors[4] == pytest.approx(0.995)
    assert factors[8] == pytest.approx(1.01)
    assert factors[12] == pytest.approx(1.01 + 0.02 * 4 / 7)
    assert factors[15] == pytest.approx(1.03)


def test_generated_parameters_carry_the_charge_factor_by_code(tmp_path):
    parameters, curves, c1, _ = bench.planning()
    bench.write_parameters(parameters, curves, c1, {0: 0.98, 8: 1.01, 15: 1.03}, tmp_path / "model_params.svh", "test")
    text = (tmp_path / "model_params.svh").read_text()
    assert "C1_CHARGE_FACTOR" not in text
    assert "function automatic real c1_charge_factor(input [3:0] code);" in text
    assert "4'd4: c1_charge_factor = 0.995000;" in text


def test_two_poles_reproduce_the_gain():
    w1, w2 = 2e5, 2e8
    omega = 2 * 3.141592653589793 * 500e3
    gain = 1000 / ((1 + 1j * omega / w1) * (1 + 1j * omega / w2))
    found = bench.two_poles(1000, gain, 500e3)
    assert found == pytest.approx((w1, w2), rel=1e-6)
