import pytest

from altstrobe import offset
from altstrobe.offset import DECISIONS, SimulationError, figures, parse_trace, replay, trip_level

LOW_V = 0.418
STEP_V = 0.0057
REST_V = 0.600


def vref(code):
    return LOW_V + STEP_V * code


def reads(trip_v, level_v):
    """Ones of an ideal sampler whose input trips at TRIP_V against a reference at LEVEL_V."""
    return DECISIONS if level_v > trip_v else 0


# SYNTHETIC TRACE
# Ideal samplers whose own offset puts their trip at a chosen pad level, searched and bisected as the deck does.

def search_lines(side, offset_v):
    lines, code, trial = [], 0, offset.START_CODE
    labels = [f"bit{bit}" for bit in range(offset.BITS - 1, -1, -1)]

    def trial_line(label, trial_code):
        ones = reads(vref(trial_code) + offset_v, REST_V)
        level = vref(trial_code)
        lines.append(f"trial {side} {label} {trial_code} {ones} {level} {level + 0.0002} {level} {REST_V}")
        return ones

    for bit, label in zip(range(offset.BITS - 1, -1, -1), labels):
        if trial_line(label, trial) > DECISIONS / 2:
            code = trial
        trial = code + (1 << (bit - 1)) if bit else code
    trial_line("low", code)
    trial_line("high", min(code + 1, offset.TOP_CODE))
    return lines, code


def bisect_lines(side, code, offset_v):
    trip = vref(code) + offset_v
    low, high = REST_V - 0.016, REST_V + 0.016
    lines = [f"bisect {side} {low} {reads(trip, low)} {vref(code)}",
             f"bisect {side} {high} {reads(trip, high)} {vref(code)}"]
    for _ in range(8):
        level = (low + high) / 2
        ones = reads(trip, level)
        lines.append(f"bisect {side} {level} {ones} {vref(code)}")
        if ones > DECISIONS / 2:
            high = level
        else:
            low = level
    return lines


def synthetic(offset_a_v, offset_b_v):
    lines = [f"dac {vref(0)} {vref(63)} {vref(0)} {vref(63)}", f"rest {REST_V}"]
    codes = {}
    for side, offset_v in (("a", offset_a_v), ("b", offset_b_v)):
        side_lines, codes[side] = search_lines(side, offset_v)
        lines += side_lines
    for side in ("a", "b"):
        lines.append(f"chosen {side} {codes[side]} 0")
    lines += bisect_lines("a", codes["a"], offset_a_v) + bisect_lines("b", codes["b"], offset_b_v)
    return "\n".join(lines + ["done"]) + "\n"


def expected_residual(offset_v):
    code = max(code for code in range(64) if vref(code) + offset_v < REST_V)
    return abs(vref(code) + offset_v - REST_V)


# SEARCH

def test_replay_finds_the_code_below_the_trip():
    counts = [DECISIONS if code < 29.5 else 0 for code in [32, 16, 24, 28, 30, 29]]
    tried, chosen, outside = replay(counts + [DECISIONS, 0])
    assert tried == [32, 16, 24, 28, 30, 29, 29, 30]
    assert (chosen, outside) == (29, False)


def test_replay_rounds_up_only_when_the_code_above_reads_nearer_half(monkeypatch):
    monkeypatch.setattr(offset, "DECISIONS", 3)
    counts = [3 if code < 29.5 else 0 for code in [32, 16, 24, 28, 30, 29]]
    assert replay(counts + [3, 1])[1] == 30
    assert replay(counts + [2, 0])[1] == 29


def test_replay_flags_a_trip_outside_the_span():
    assert replay([0] * 8)[1:] == (0, True)
    assert replay([DECISIONS] * 8)[1:] == (63, True)


def test_replay_wants_eight_trials():
    with pytest.raises(SimulationError):
        replay([0] * 7)


def test_trip_level_is_the_middle_of_the_gap(monkeypatch):
    monkeypatch.setattr(offset, "DECISIONS", 3)
    trip, gap = trip_level([(0.590, 0), (0.610, 3), (0.600, 3), (0.595, 1)])
    assert trip == pytest.approx(0.5975)
    assert gap == pytest.approx(0.005)


def test_trip_level_fails_without_both_decisions_or_out_of_order():
    with pytest.raises(SimulationError):
        trip_level([(0.590, 0), (0.610, 0)])
    with pytest.raises(SimulationError):
        trip_level([(0.590, 3), (0.610, 0)])


# FIGURES

@pytest.mark.parametrize("offset_a, offset_b", [(0.0121, -0.0243), (-0.0243, 0.0121)])
def test_figures_give_the_residual_of_the_worse_sampler(offset_a, offset_b):
    result = figures(parse_trace(synthetic(offset_a, offset_b)), cpu_s=1.0)
    worst = max(expected_residual(offset_a), expected_residual(offset_b))
    assert result["residual_mv"] == pytest.approx(worst * 1e3, abs=0.07)
    assert result["offset_a_mv"] == pytest.approx(offset_a * 1e3, abs=0.07)
    assert result["offset_b_mv"] == pytest.approx(offset_b * 1e3, abs=0.07)
    assert result["dac_step_mv"] == pytest.approx(STEP_V * 1e3)
    assert result["trip_resolution_mv"] < 0.2


def test_a_code_the_sequencer_would_not_try_fails():
    text = synthetic(0.0121, -0.0243).replace("trial a bit4 16", "trial a bit4 48", 1)
    with pytest.raises(SimulationError):
        figures(parse_trace(text), cpu_s=1.0)


def test_a_kept_code_the_sequencer_would_not_keep_fails():
    text = synthetic(0.0121, -0.0243)
    chosen = [line for line in text.splitlines() if line.startswith("chosen a")][0]
    code = int(chosen.split()[2])
    with pytest.raises(SimulationError):
        figures(parse_trace(text.replace(chosen, f"chosen a {code + 1} 0")), cpu_s=1.0)


def test_missing_or_garbled_trace_fails():
    text = synthetic(0.0121, -0.0243)
    with pytest.raises(SimulationError):
        parse_trace(text.replace("done\n", ""))
    with pytest.raises(SimulationError):
        parse_trace(text.replace("rest 0.6", "rest x"))
    with pytest.raises(SimulationError):
        parse_trace(text.replace("chosen b", "chosen c"))
    with pytest.raises(SimulationError):
        parse_trace("")


def test_dwell_comes_from_the_sequencer(tmp_path):
    assert offset.dac_dwell_ns() > 0
    source = tmp_path / "train_seq.sv"
    source.write_text("parameter int DAC_DWELL = 80\n")
    assert offset.dac_dwell_ns(source) == pytest.approx(800.0)
    source.write_text("module x;\n")
    with pytest.raises(SimulationError):
        offset.dac_dwell_ns(source)


def test_deck_dwells_as_the_sequencer_and_caps_the_decision_step():
    text = offset.deck("header.spice", "cells.spice", 1.2, 800.0)
    dwells = [line for line in text.splitlines() if line.startswith("tran 1n")]
    decisions = [line for line in text.splitlines() if line.strip().startswith("tran 1p")]
    assert len(dwells) == offset.BITS + 2
    assert all(line.split()[2] == f"{offset.MOVE_PS + offset.CODE_EDGE_PS + 800e3}p" for line in dwells)
    assert decisions and all(line.split()[-1] == f"{offset.STEP_CAP_PS}p" for line in decisions)
    assert "rterm term pad 60" in text
