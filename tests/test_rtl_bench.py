import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from altstrobe.prbs import prbs7
from altstrobe.train import CODE_PS, Dram, gray_to_binary, pack_pair, prbs7_at, signed
from model.lane import ByteLane, Codes, Scenario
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


# REFERENCE CENTRE AT SLOW
SLOW_CODES = Codes(pi=20, dq_deskew=[14, 18, 10, 17, 13, 19, 11, 15], edge_deskew=14)   # corner_slow's, nearest its track mean
SLOW_SCENARIO = test_logic.scenario_with(skew_s=test_logic.spread_skew(0.3))
CENTRE_TOLERANCE_PS = 5.5   # half the reference's 10 ps step plus the scan's 0.5 ps


def noiseless_stream(params, scenario, codes, latency=None, clock_shift=0.0):
    """Decisions of UIs 64..319 of the PRBS7 on every line, with the sampling clocks moved clock_shift later."""
    sent = prbs7_at(0, 320)
    dqs = (np.arange(64) % 2 == 0).astype(int)
    lane = ByteLane(params, replace(scenario, noise=False), seed=test_logic.SEED, latency_periods=latency)
    lane.set_codes(codes)
    lane.apply_codes()
    lane.clock = lane.clock + clock_shift
    chunks = [lane.step(np.tile(sent[64 * chunk:64 * chunk + 64], (8, 1)), dqs)[0] for chunk in range(5)]
    return np.concatenate(chunks[1:], axis=1)


def clock_scan_centres_ps(params, scenario, codes):
    """Eye centre less sampling instant of every line, found by moving the clocks and leaving the data alone.

    Edges are bracketed in 20 ps steps and bisected to 0.5 ps. One period more latency than the lane's own
    covers a clock moved up to a period later."""
    latency = ByteLane(params, replace(scenario, noise=False), seed=test_logic.SEED).latency_periods + 1
    centred = noiseless_stream(params, scenario, codes, latency)

    def wrong(shift):
        return (noiseless_stream(params, scenario, codes, latency, shift) != centred).any(axis=1)

    edges = []
    for side in (-1, 1):
        inside = [0.0] * 8
        outside = [None] * 8
        for step in range(1, 32):
            shift = side * step * 20e-12
            for line, bad in enumerate(wrong(shift)):
                if outside[line] is None:
                    if bad:
                        outside[line] = shift
                    else:
                        inside[line] = shift
            if None not in outside:
                break
        assert None not in outside
        for line in range(8):
            while abs(outside[line] - inside[line]) > 0.5e-12:
                middle = (outside[line] + inside[line]) / 2
                if wrong(middle)[line]:
                    outside[line] = middle
                else:
                    inside[line] = middle
        edges.append([(low + high) / 2 for low, high in zip(inside, outside)])
    return [(early + late) / 2 * 1e12 for early, late in zip(*edges)]


def own_latency_lane(params, scenario, seed=1, latency_periods=None):
    return ByteLane(params, scenario, seed=seed)


def test_window_errors_finds_the_eye_centre_at_slow(monkeypatch):
    params = Parameters.nominal("slow")
    known = clock_scan_centres_ps(params, SLOW_SCENARIO, SLOW_CODES)

    found = [value * CODE_PS for value in test_logic.window_errors(params, SLOW_SCENARIO, SLOW_CODES)]
    assert all(abs(value - truth) <= CENTRE_TOLERANCE_PS for value, truth in zip(found, known)), (found, known)

    # lanes that work out their own latency at every shift gain a period near -265 ps and read an early edge there
    monkeypatch.setattr(test_logic, "ByteLane", own_latency_lane)
    rebuilt = [value * CODE_PS for value in test_logic.window_errors(params, SLOW_SCENARIO, SLOW_CODES)]
    assert not all(abs(value - truth) <= CENTRE_TOLERANCE_PS for value, truth in zip(rebuilt, known)), rebuilt


def test_held_latency_delays_the_same_decisions():
    params = Parameters.nominal("slow")
    scenario = replace(SLOW_SCENARIO, common_offset_s=-690e-12)
    own = ByteLane(params, replace(scenario, noise=False)).latency_periods
    first = noiseless_stream(params, scenario, SLOW_CODES)
    later = noiseless_stream(params, scenario, SLOW_CODES, own + 1)
    assert np.array_equal(later[:, 2:], first[:, :-2])
    with pytest.raises(ValueError, match="below"):
        ByteLane(params, scenario, latency_periods=own - 1)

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
