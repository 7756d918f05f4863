import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from altstrobe.prbs import prbs7
from altstrobe.train import Dram, gray_to_binary, pack_pair, prbs7_at, signed
from model.lane import Codes, Scenario
from model.params import Parameters

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "logic"))
import test_logic  # noqa: E402
import test_reset  # noqa: E402


# WORDS AND CODES
def test_pack_pair_places_each_decision():
    dq = np.zeros((8, 16), dtype=int)
    dqs = np.zeros(16, dtype=int)
    dq[3, 9] = 1      # line 3, second word, decision 1
    dqs[2] = 1        # strobe, first word, decision 2
    assert pack_pair(dq, dqs) == (1 << (72 + 8 * 3 + 1)) | (1 << (64 + 2))
    dq[0, 0] = 1
    assert pack_pair(dq, dqs) & 1 == 1


def test_gray_decode_and_sign():
    for value in range(64):
        assert gray_to_binary(value ^ (value >> 1)) == value
    assert signed(0xFF, 8) == -1
    assert signed(0x7F, 8) == 127


def test_prbs_matches_the_lane_sequence():
    assert list(prbs7_at(0, 300)) == prbs7(300)
    assert list(prbs7_at(5, 20)) == prbs7(25)[5:]


# DRAM
def test_burst_layout():
    dram = Dram(latency_ui=4)
    dram.command(0, 0)
    dq, dqs, driven = dram.launch(0, 32, off=False)
    # preamble at UIs 4 and 5, data 6..13 with the strobe high in even data UIs, postamble at 14
    assert not driven[3] and driven[4] and driven[14] and not driven[15]
    assert list(dqs[4:15]) == [0, 0, 1, 0, 1, 0, 1, 0, 1, 0, 0]
    assert list(dq[2, 6:14]) == prbs7(8)


def test_stream_restarts_the_sequence_and_stops():
    dram = Dram(latency_ui=2)
    dram.command(1, 0)
    dram.command(2, 20)
    dq, dqs, driven = dram.launch(0, 40, off=False)
    assert list(dq[0, 4:24]) == prbs7(20)
    assert driven[24] and not driven[25]
    assert dqs[24] == 0 and dqs[4] == 1
    _, _, silent = dram.launch(40, 8, off=True)
    assert not silent.any()


# MODEL TRUTH
def test_window_errors_sees_a_shifted_eye():
    params = Parameters.nominal("typ")
    scenario = Scenario()
    centred = test_logic.window_errors(params, scenario, Codes(pi=35))
    moved = test_logic.window_errors(params, replace(scenario, common_offset_s=8 * 1250e-12 / 64),
                                     Codes(pi=35))
    # eight codes more of DQ delay moves every line's centre eight codes later
    assert all(abs(after - before - 8) <= 0.5 for before, after in zip(centred, moved))
    assert all(abs(value) <= 0.5 for value in centred)


def test_residual_offset_signs():
    params = Parameters.nominal("typ")
    offsets = [0.0] * 18
    offsets[0] = 0.010
    offsets[3] = -0.020
    codes = Codes()
    residual = test_logic.residual_offsets_mv(params, Scenario(sampler_offset_v=offsets), codes)
    base = (params.dac_v[32] - params.midpoint_v) * 1e3
    assert residual[0] == pytest.approx(base + 10)
    assert residual[3] == pytest.approx(base - 20)
    assert residual[1] == pytest.approx(base)


# RESET CHECK
class Signal:
    def __init__(self, text):
        self.value = text


def test_unknown_outputs_flags_x_and_z():
    top = type("Top", (), {})()
    for name in test_reset.OUTPUTS:
        setattr(top, name, Signal("0101"))
    assert test_reset.unknown_outputs(top) == []
    top.flags = Signal("01x1")
    top.rd_valid = Signal("z")
    assert test_reset.unknown_outputs(top) == ["rd_valid", "flags"]
