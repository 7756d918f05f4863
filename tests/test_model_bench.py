from dataclasses import dataclass

import numpy as np
import pytest

from altstrobe import model_bench
from model.lane import Codes
from model.params import Parameters
from tests.test_model_lane import ideal_parameters

CLEAN = {"no_strobe": False, "over_range": False, "vref_fail": [False] * 16, "align_fail": [False] * 8,
         "timeout": "", "deskew_fail": False, "range_fail": [False] * 8, "locked": True}


@dataclass
class Result:
    flags: dict


@pytest.mark.parametrize("name, value", [("no_strobe", True), ("over_range", True), ("timeout", "centring"),
                                         ("locked", False), ("vref_fail", [False] * 15 + [True]),
                                         ("range_fail", [True] + [False] * 7)])
def test_any_flag_marks_the_training(name, value):
    assert not model_bench.flagged(Result(dict(CLEAN)))
    assert model_bench.flagged(Result(dict(CLEAN, **{name: value})))


def test_overrange_byte_spreads_past_the_line():
    params = Parameters.nominal("fast")
    scenario = model_bench.overrange_scenario(params)
    spread = max(scenario.skew_s) - min(scenario.skew_s)
    assert spread == pytest.approx(model_bench.OVERRANGE_FACTOR * params.deskew_s[-1])
    assert spread > params.deskew_s[-1]


def test_matched_eye_of_an_ideal_channel_is_a_whole_ui():
    # every edge of a lossless line crosses the reference at the same phase
    params = ideal_parameters()
    found = model_bench.matched_eye(params, Codes())
    assert found.is_open
    assert found.width_ui == pytest.approx(1.0, abs=2e-3)
    assert found.height_v == pytest.approx(0.72, abs=1e-3)


def test_matched_eye_closes_with_a_reference_outside_the_swing():
    params = ideal_parameters(dac_v=(1.1 + 0.001 * np.arange(64)).tolist())
    assert model_bench.matched_eye(params, Codes()).width_ui == 0.0


def test_code_figures_name_every_code():
    codes = Codes(pi=5, dq_deskew=list(range(8)), edge_deskew=9, vref_a=[30] * 8, vref_b=[31] * 8)
    figures = model_bench.code_figures("stressed", codes)
    assert figures["stressed_pi_code"] == 5 and figures["stressed_dq7_deskew_code"] == 7
    assert figures["stressed_dq3_vref_b_code"] == 31 and len(figures) == 2 + 3 * 8
    assert len(model_bench.code_figures("lane", codes, lines=1)) == 5


@dataclass
class Trainee:
    codes: Codes
    flags: dict


def test_trained_at_corner_refuses_flagged_codes(monkeypatch, tmp_path):
    @dataclass
    class Corner:
        name: str = "typ"
        vdd: float = 1.2
        header: object = None
        netlist: object = None
        folder: object = tmp_path

    monkeypatch.setattr(model_bench, "corner_parameters", lambda corner, folder: ideal_parameters())
    codes = Codes(pi=7)
    monkeypatch.setattr(model_bench, "train", lambda params, scenario, folder, seed: Trainee(codes, dict(CLEAN)))
    found = model_bench.trained_at_corner(Corner())
    assert found.codes.pi == 7 and found.matched_eye_ui == pytest.approx(1.0, abs=2e-3)
    assert found.figures["lane_pi_code"] == 7 and found.figures["lane_flagged"] == 0
    monkeypatch.setattr(model_bench, "train",
                        lambda params, scenario, folder, seed: Trainee(codes, dict(CLEAN, no_strobe=True)))
    with pytest.raises(model_bench.SimulationError):
        model_bench.trained_at_corner(Corner())
