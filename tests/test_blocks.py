import numpy as np
import pytest

from altstrobe import blocks
from altstrobe.spice import SimulationError
from model.params import PERIOD_S, RESPONSE_LENGTH_S, RESPONSE_STEP_S, UI_S


def clock_wave(time, first_rise, duty=0.5, edge=40e-12):
    """A 1.2 V clock rising at first_rise and every period after it."""
    phase = (time - first_rise) % PERIOD_S
    high = duty * PERIOD_S
    wave = np.where(phase < high, 1.2, 0.0)
    ramp_up = phase < edge
    wave = np.where(ramp_up, 1.2 * phase / edge + 0.0 * wave, wave)
    return wave


# PHASES

def test_phase_of_edges_after_ph0():
    edges = blocks.PH0_DELAY_S + 200e-12 + PERIOD_S * np.arange(3)
    assert blocks.phase(edges) == pytest.approx(200e-12)
    # edges that straddle the period boundary average on the circle, not the line
    edges = blocks.PH0_DELAY_S + np.array([PERIOD_S - 2e-12, 2 * PERIOD_S + 4e-12])
    assert blocks.phase(edges) == pytest.approx(1e-12, abs=0.01e-12)


def test_forward_is_taken_round_the_period():
    assert blocks.forward(100e-12, 1200e-12) == pytest.approx(150e-12)
    assert blocks.forward(1200e-12, 100e-12) == pytest.approx(1100e-12)


def synthetic_phases(ck_edge, ck_data, path_zero, line_range, duty):
    first = {"ck_edge": ck_edge, "xdata.ck_data": ck_data,
             "y_d": (ck_data + path_zero) % PERIOD_S, "yb_d": (ck_data + path_zero + duty * PERIOD_S) % PERIOD_S}
    second = dict(first, y_d=(ck_data + path_zero + line_range) % PERIOD_S,
                  yb_d=(ck_data + path_zero + line_range + duty * PERIOD_S) % PERIOD_S)
    return [first, second]


def test_clock_tables_known_answer():
    phases = synthetic_phases(ck_edge=500e-12, ck_data=810e-12, path_zero=530e-12, line_range=400e-12, duty=0.48)
    tables = blocks.clock_tables(phases)
    assert tables["deskew_s"][0] == 0.0
    assert tables["deskew_s"][-1] == pytest.approx(400e-12)
    assert tables["deskew_s"][16] == pytest.approx(400e-12 * 16 / 31)
    assert tables["data_phase_s"][0] == pytest.approx(810e-12 + 530e-12)
    assert tables["data_phase_s"][32] - tables["data_phase_s"][0] == pytest.approx(PERIOD_S / 2)
    assert tables["edge_phase_s"][0] == pytest.approx(500e-12 + 530e-12)
    assert tables["data_duty"] == pytest.approx(0.48)
    assert tables["edge_to_data_s"] == pytest.approx(310e-12 - PERIOD_S / 4)


def test_clock_tables_wrap_a_path_past_the_period():
    # at slow the line's far code takes the clock past a whole period from ck_data
    phases = synthetic_phases(ck_edge=100e-12, ck_data=412.5e-12, path_zero=900e-12, line_range=620e-12, duty=0.5)
    tables = blocks.clock_tables(phases)
    assert tables["deskew_s"][-1] == pytest.approx(620e-12)


def test_clock_tables_refuse_a_line_that_does_not_move():
    phases = synthetic_phases(ck_edge=100e-12, ck_data=412.5e-12, path_zero=900e-12, line_range=0.0, duty=0.5)
    with pytest.raises(SimulationError):
        blocks.clock_tables(phases)


def test_window_phases_read_each_window():
    time = np.arange(0.0, 8.2e-9, 1e-12)
    waves = {"time": time}
    for node, first in (("ck_edge", 0.5e-9), ("xdata.ck_data", 0.8125e-9), ("y_d", 1.3e-9), ("yb_d", 1.925e-9)):
        waves[f"v({node})"] = clock_wave(time, first)
    phases = blocks.window_phases(waves, 1.2)
    # the 0.6 V crossing lies 20 ps into each 40 ps edge
    assert phases[0]["ck_edge"] == pytest.approx((0.5e-9 + 20e-12 - blocks.PH0_DELAY_S) % PERIOD_S, abs=0.5e-12)
    assert phases[1]["y_d"] == pytest.approx((1.3e-9 + 20e-12 - blocks.PH0_DELAY_S) % PERIOD_S, abs=0.5e-12)


def test_window_phases_fail_without_edges():
    time = np.arange(0.0, 8.2e-9, 1e-12)
    waves = {"time": time, "v(ck_edge)": np.zeros(time.size), "v(xdata.ck_data)": np.zeros(time.size),
             "v(y_d)": np.zeros(time.size), "v(yb_d)": np.zeros(time.size)}
    with pytest.raises(ValueError):
        blocks.window_phases(waves, 1.2)


# PAD RESPONSES

def test_step_from_pulses_of_a_known_line():
    # a first-order pad: each bit's pulse is the difference of two exponential steps
    tau = 100e-12
    time = np.arange(0.0, blocks.PAD_STOP_S, 1e-12)
    def step(after):
        return np.where(after > 0, 1 - np.exp(-np.clip(after, 0, None) / tau), 0.0)
    pad = np.full(time.size, 0.25)
    gains = (0.7, -0.02, 0.01)
    for launch, gain in zip(blocks.PULSE_LAUNCH_S, gains):
        pad += gain * (step(time - launch - 0.8e-9) - step(time - launch - 0.8e-9 - UI_S))
    base, steps = blocks.step_responses({"time": time, f"v({blocks.PAD_NODE})": pad})
    assert base == pytest.approx(0.25)
    grid = np.arange(0.0, RESPONSE_LENGTH_S, RESPONSE_STEP_S)
    for found, gain in zip(steps, gains):
        assert np.allclose(found, gain * step(grid - 0.8e-9), atol=2e-3 * abs(gain) + 1e-6)


def test_step_responses_fail_on_a_short_run():
    time = np.arange(0.0, 20e-9, 1e-12)
    with pytest.raises(SimulationError):
        blocks.step_responses({"time": time, f"v({blocks.PAD_NODE})": np.zeros(time.size)})


# LEVELS

LOG = """
v(pad_low) = 2.3715462831e-01
v(pad_high) = 9.6366498100e-01
v(pad_off) = 5.9935625492e-01
v(vref_a) = 4.1714222874e-01
v(vref_b) = 7.7714160864e-01
v(vref_s) = 5.9999907337e-01
"""


def test_levels_are_read_from_the_log():
    values = blocks.parse_levels(LOG)
    assert values["pad_off"] == pytest.approx(0.59935625492)
    assert values["vref_b"] == pytest.approx(0.77714160864)


def test_levels_fail_on_a_missing_line():
    with pytest.raises(SimulationError):
        blocks.parse_levels(LOG.replace("v(vref_s)", "v(vref_x)"))


# DECKS

def test_decks_name_the_parts_they_need(tmp_path):
    corner = blocks.Corner(name="typ", vdd=1.2, header=tmp_path / "h.spice", netlist=tmp_path / "n.spice", folder=tmp_path)
    clocks = blocks.clock_deck(corner)
    assert "lane_clocks" in clocks and "phases" in clocks and "set num_threads" not in clocks
    assert clocks.count("vdd0_src") == 0 and clocks.count("rdd0 ") == 1
    pads = blocks.pad_deck(corner)
    assert "chan3" in pads and "dram_dq_read" in pads and "lane_pad" in pads
    levels = blocks.level_deck(corner)
    assert levels.count("lane_pad") == 3 and "vref_dac" in levels
