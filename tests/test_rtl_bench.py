import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from altstrobe import train
from altstrobe.prbs import prbs7
from altstrobe.train import (CODE_PS, Dram, bits_word, gray_to_binary, line_fields, line_word, match_entry,
                             mode_word, pack_pair, pi_word, prbs7_at, sender_errors, signed, status_fields,
                             step_cycles)
from model.lane import ByteLane, Codes, Scenario
from model.params import Parameters

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "logic"))
import run  # noqa: E402
import scenarios  # noqa: E402
import test_logic  # noqa: E402
import test_reset  # noqa: E402
import test_sequence  # noqa: E402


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


# REGISTER FIELDS
def test_status_fields_follow_the_register_map():
    value = (5 | 1 << 4 | 1 << 6 | 1 << 8 | 1 << 11 | 8 << 12 | 45 << 16 | 2 << 22 | 1 << 24 | 1 << 25
             | (-3 & 15) << 26)
    fields = status_fields(value)
    assert fields["step"] == 5 and fields["busy"] and not fields["done"] and fields["locked"]
    assert fields["over_range"] and not fields["no_strobe"] and fields["retried"]
    assert fields["fail_step"] == 8 and fields["code"] == 45 and fields["mode"] == 2
    assert fields["timeout"] and fields["refused"] and fields["turns"] == -3
    assert not status_fields(value & ~(1 << 24))["timeout"]


def test_line_word_carries_the_slip_code():
    # slip code v = slip + 1, five bits at 28:24: -1 is code 0 and 16 is code 17
    for slip in (-1, 0, 7, 16):
        fields = line_fields(line_word(5, 40, 22, slip))
        assert (fields["deskew"], fields["vref_a"], fields["vref_b"], fields["slip"]) == (5, 40, 22, slip)
        assert fields["slip_code"] == slip + 1
    assert line_word(slip=16) >> 24 == 17
    with pytest.raises(ValueError):
        line_word(slip=17)
    with pytest.raises(ValueError):
        line_word(slip=-2)


def test_pi_and_mode_words():
    assert pi_word(code=40) == 1 << 6 | 40
    assert pi_word(start=12) == 1 << 14 | 12 << 8
    assert pi_word(code=3, start=9) == 1 << 6 | 3 | 1 << 14 | 9 << 8
    assert mode_word(None) == 0
    assert mode_word(3) == 0b111 and mode_word(0) == 0b100


def test_gain_to_step():
    # 0.41 PI codes a line code at fast is 8.0 ps a line code
    assert train.gain_step_ps(round(0.41 * 256)) == pytest.approx(0.41 * CODE_PS, abs=0.1)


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


def test_bursts_are_numbered_by_their_data_uis():
    dram = Dram(latency_ui=4)
    dram.command(0, 0)
    dram.command(0, 20)
    assert [dram.burst_of(ui) for ui in (5, 6, 13, 14, 25, 26, 33, 34)] == [0, 1, 1, 0, 0, 2, 2, 0]


# ENTRIES AND READS
def handed_stream(seed=3, count=240):
    return np.random.default_rng(seed).integers(0, 2, (8, count)).astype(np.int8)


def slipped_entry(stream, start, codes):
    """rd_data as the contract builds it: joined = {current, previous, last bit before}, shifted by the code."""
    data = 0
    for line, code in enumerate(codes):
        joined = [stream[line, start - 17]] + list(stream[line, start - 16:start]) + list(stream[line, start:start + 16])
        data |= bits_word(joined[code:code + 16]) << (16 * line)
    return data


def test_match_entry_finds_the_entry_under_every_slip_code():
    stream = handed_stream()
    codes = [0, 1, 17, 9, 5, 16, 2, 11]
    data = slipped_entry(stream, 96, codes)
    assert match_entry(stream, 0, data, codes, range(24, 220, 8)) == 96
    assert match_entry(stream, 1000, data, codes, range(1024, 1220, 8)) == 1096
    # a wrong slip code on one line matches nothing
    assert match_entry(stream, 0, data, codes[:7] + [12], range(24, 220, 8)) is None


def test_match_entry_refuses_an_ambiguous_entry():
    stream = np.zeros((8, 160), dtype=np.int8)
    assert match_entry(stream, 0, 0, [1] * 8, range(24, 140, 8)) is None


def stream_entries(latency, count, shift=0, lead=5):
    """Entries of a stream whose n-th entry holds PRBS7 position 16 n - latency, after idle entries."""
    entries = [(number, 0x5A5A) for number in range(lead)]
    for number in range(lead, lead + count):
        word = bits_word(prbs7_at((16 * number - latency + shift) % 127, 16))
        entries.append((number, sum(word << (16 * line) for line in range(8))))
    return entries


def test_sender_errors_finds_the_latency_and_counts_bits():
    clean = sender_errors(stream_entries(37, 60), compared=48)
    assert clean == {"latency_bits": 37, "errors": [0] * 8, "entries": 48}
    # a framing four bits off reads at another latency
    assert sender_errors(stream_entries(37, 60, shift=4), compared=48)["latency_bits"] == 33
    entries = stream_entries(37, 60)
    number, data = entries[20]
    entries[20] = (number, data ^ (1 << (16 * 3 + 5)) ^ (1 << (16 * 3 + 6)))
    assert sender_errors(entries, compared=48)["errors"] == [0, 0, 0, 2, 0, 0, 0, 0]
    short = sender_errors(stream_entries(37, 20), compared=48)
    assert short["entries"] == 20 and short["errors"][0] == 16 * 28


def test_sender_errors_without_a_stream_fails():
    result = sender_errors([(number, 0x1234) for number in range(40)], compared=16)
    assert result["latency_bits"] is None and all(result["errors"])


def test_step_cycles_end_at_the_next_step_or_when_idle():
    trace = [(10, 0, 1), (12, 0, 2), (40, 5, 3), (100, 7, 3), (140, 7, 4), (200, 7, 9)]
    busy = [(5, 1), (200, 0)]
    assert step_cycles(trace, busy, 500) == [("init", 2), ("read_gate", 28), ("strobe_lock", 100),
                                            ("strobe_check", 60), ("track", 300)]
    # a failed step that stays on the step lines after the sequencer goes idle ends with it
    assert step_cycles([(10, 0, 7)], [(0, 1), (90, 0)], 400) == [("word_alignment", 80)]
    # and a step that times out ends when its failure is flagged, not after the clean-up that follows
    assert step_cycles([(10, 0, 3)], [(0, 1), (5700, 0)], 6000, failures=[4106]) == [("strobe_lock", 4096)]


# CASE FILES
def test_every_case_file_builds_its_lane():
    for path in sorted(scenarios.CASES_FOLDER.glob("*.json")):
        setup = scenarios.load(path.stem)
        if "corner" in setup:
            params, lane_scenario = scenarios.case_lane_setup(setup)
            lane_scenario.check()
        for fault in setup.get("faults", []):
            scenarios.scenario(fault["scenario"]).check()


def test_scenario_units_and_sampler_names():
    block = {"skew_ps": [10, 0, 0, 0, 0, 0, 0, -5], "common_offset_ps": 163, "dq_sampler_offset_mv": {"2a": 30, "4b": 250},
             "dqs_sampler_offset_mv": [15, -15], "drift_ps_per_period": 0.008, "dqs_offset_ps": 20}
    made = scenarios.scenario(block)
    assert made.skew_s[0] == pytest.approx(10e-12) and made.skew_s[7] == pytest.approx(-5e-12)
    assert made.common_offset_s == pytest.approx(163e-12) and made.dqs_offset_s == pytest.approx(20e-12)
    assert made.sampler_offset_v[4] == pytest.approx(0.030) and made.sampler_offset_v[9] == pytest.approx(0.250)
    assert made.sampler_offset_v[16:] == pytest.approx([0.015, -0.015])
    assert made.drift_s_per_period == pytest.approx(0.008e-12)
    with pytest.raises(ValueError):
        scenarios.scenario({"skew": [0] * 8})
    with pytest.raises(ValueError):
        scenarios.sampler_index("8a")


def test_line_step_replaces_both_tables():
    params = scenarios.parameters({"corner": "fast", "line_step_ps": 7.4})
    assert params.deskew_s[31] == pytest.approx(31 * 7.4e-12)
    assert params.edge_deskew_s[1] == pytest.approx(7.4e-12)
    assert Parameters.nominal("fast").deskew_s[31] != pytest.approx(31 * 7.4e-12)


def test_over_range_skew_uses_the_model_range():
    params = Parameters.nominal("typ")
    skew = scenarios.over_range_skew(params, {"lines": [2, 5], "share_of_line_range": 1.25})
    assert skew[5] - skew[2] == pytest.approx(1.25 * params.deskew_s[-1])
    assert skew[0] == 0.0


def test_runner_knows_every_case_once():
    assert len(run.CASES) == len(set(run.CASES))
    simulated = [name for _, names in run.SIMULATIONS for name in names]
    assert sorted(simulated) == sorted(run.RECORDS)
    modules = {"test_logic": test_logic, "test_sequence": test_sequence}
    for module, names in run.SIMULATIONS:
        for name in names:
            assert hasattr(modules[module], name), (module, name)
    assert [name for _, names, _ in run.simulations_for({"vref_offsets", "corner_slow"}) for name in names] == [
        "corner_slow", "vref_offsets"]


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
SLOW_SCENARIO = test_logic.case("corner_slow")[2]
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
