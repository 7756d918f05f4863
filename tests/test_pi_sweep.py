import importlib.util
from pathlib import Path

import pytest

from altstrobe.spice import SimulationError

SPEC = importlib.util.spec_from_file_location("pi_sweep", Path(__file__).resolve().parent.parent / "benches" / "pi_sweep.py")
pi_sweep = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pi_sweep)

STEP = 360.0 / 64


def results(data_phases, edge_offset=-90.0, duty=50.0, power=1000.0):
    return {
        code: {
            "phase_d": phase % 360.0,
            "phase_e": (phase + edge_offset) % 360.0,
            "duty_d": duty,
            "duty_e": duty,
            "power_uw": power,
        }
        for code, phase in enumerate(data_phases)
    }


def test_ideal_interpolator():
    figures = pi_sweep.figures(results([37.0 + code * STEP for code in range(64)]))
    assert figures["min_step_deg"] == pytest.approx(STEP)
    assert figures["max_step_deg"] == pytest.approx(STEP)
    assert figures["inl_deg"] == pytest.approx(0.0, abs=1e-9)
    assert figures["edge_to_data_deg"] == pytest.approx(0.0, abs=1e-9)


def test_bump_gives_inl_and_both_step_extremes():
    phases = [code * STEP for code in range(64)]
    phases[20] += 3.0
    figures = pi_sweep.figures(results(phases))
    assert figures["inl_deg"] == pytest.approx(3.0)
    assert figures["max_step_deg"] == pytest.approx(STEP + 3.0)
    assert figures["min_step_deg"] == pytest.approx(STEP - 3.0)


def test_step_back_is_negative():
    phases = [code * STEP for code in range(64)]
    phases[40] -= 8.0
    assert pi_sweep.figures(results(phases))["min_step_deg"] == pytest.approx(STEP - 8.0)


def test_worst_edge_offset_either_sign():
    for sign in (1, -1):
        figures = pi_sweep.figures(results([code * STEP for code in range(64)], edge_offset=-90.0 + sign * 4.0))
        assert figures["edge_to_data_deg"] == pytest.approx(4.0)


def test_reversed_order_fails():
    with pytest.raises(SimulationError):
        pi_sweep.figures(results([-code * STEP for code in range(64)]))


def test_phase_wraps_against_ph0():
    assert pi_sweep.phase_deg(pi_sweep.PH0_EDGE_PS + 312.5) == pytest.approx(90.0)
    assert pi_sweep.phase_deg(pi_sweep.PH0_EDGE_PS - 312.5) == pytest.approx(270.0)


def test_gray_code():
    assert [pi_sweep.gray(code) for code in (0, 1, 2, 3, 31, 32, 63)] == [0, 1, 3, 2, 16, 48, 32]
