import importlib.util
from pathlib import Path

import numpy as np
import pytest

from altstrobe.spice import SimulationError

SPEC = importlib.util.spec_from_file_location("pi_sweep", Path(__file__).resolve().parent.parent / "benches" / "pi_sweep.py")
pi_sweep = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pi_sweep)

STEP = 360.0 / 64
PERIOD = pi_sweep.PERIOD_PS
CLOCK_OFFSET_PS = 1300.0  # divided clock against the code changes, mid-way between its edges


# SYNTHETIC SWEEP
# An ideal interpolator whose output walks one step a code, built as edge lists.

def clock_rises():
    return CLOCK_OFFSET_PS + pi_sweep.FIRST_CHANGE_PS % pi_sweep.HOLD_PS + pi_sweep.HOLD_PS * np.arange(-1, 70)


def clock_edges(rise_times, duty=50.0):
    """Rises and falls of a clock whose rising edges sit at RISE_TIMES, and one period before the first."""
    rises = np.concatenate([[rise_times[0] - PERIOD], rise_times])
    falls = rises[:-1] + duty / 100.0 * PERIOD
    return rises, falls


def window_clock(windows, phases_deg, offset_ps, duty):
    """Rises and falls of a clock at each window's phase (deg against ph0), every rise in its window."""
    rises = []
    for (start, end), phase in zip(windows, phases_deg):
        first = pi_sweep.PH0_EDGE_PS + phase / 360.0 * PERIOD + offset_ps
        first += PERIOD * np.ceil((start - first) / PERIOD)
        rises += [time for time in (first, first + PERIOD, first + 2 * PERIOD) if time < end]
    rises = np.array(rises)
    return rises, rises - (1.0 - duty / 100.0) * PERIOD


def sweep_edges(phases_deg, edge_offset_ps=-PERIOD / 4, duty=50.0):
    """ck_data and ck_edge edges for one phase (deg, against ph0) per entry of SEQUENCE."""
    windows = pi_sweep.code_windows(clock_rises(), pi_sweep.change_times())
    data = window_clock(windows, phases_deg, 0.0, duty)
    edge = window_clock(windows, phases_deg, edge_offset_ps, duty)
    return windows, data, edge


def ideal_phases():
    # ck_data rises 600 ps and 1850 ps into each window, ck_edge 312 ps before
    start = pi_sweep.code_windows(clock_rises(), pi_sweep.change_times())[0][0]
    offset = pi_sweep.phase_deg(start + 600.0)
    return [offset + index * STEP for index in range(len(pi_sweep.SEQUENCE))]


def run_sweep(phases, **keywords):
    windows, data, edge = sweep_edges(phases, **keywords)
    rows = pi_sweep.per_code(data, edge, windows)
    results = {pi_sweep.SEQUENCE[index]: rows[index] for index in range(64)}
    return rows, pi_sweep.figures(results)


# REDUCTIONS

def test_ideal_interpolator():
    rows, figures = run_sweep(ideal_phases())
    assert figures["min_step_deg"] == pytest.approx(STEP)
    assert figures["max_step_deg"] == pytest.approx(STEP)
    assert figures["inl_deg"] == pytest.approx(0.0, abs=1e-9)
    assert figures["edge_to_data_ps"] == pytest.approx(0.0, abs=1e-9)
    assert figures["duty_worst_pct"] == pytest.approx(50.0)
    assert rows[64]["phase_d"] == pytest.approx(rows[0]["phase_d"])


def test_bump_gives_inl_and_both_step_extremes():
    phases = ideal_phases()
    phases[20] += 3.0
    figures = run_sweep(phases)[1]
    assert figures["inl_deg"] == pytest.approx(3.0)
    assert figures["max_step_deg"] == pytest.approx(STEP + 3.0)
    assert figures["min_step_deg"] == pytest.approx(STEP - 3.0)


def test_inl_of_a_bow_is_not_halved_or_doubled():
    phases = ideal_phases()
    for index in range(64):
        phases[index] += 4.0 * np.sin(np.pi * index / 64)
    assert run_sweep(phases)[1]["inl_deg"] == pytest.approx(4.0, abs=0.02)


def test_step_back_is_negative():
    phases = ideal_phases()
    phases[40] -= 8.0
    assert run_sweep(phases)[1]["min_step_deg"] == pytest.approx(STEP - 8.0)


def test_reversed_order_fails():
    with pytest.raises(SimulationError):
        run_sweep([200.0 - index * STEP for index in range(65)])


def test_edge_to_data_sign_and_size():
    for error in (20.0, -35.0):
        rows, figures = run_sweep(ideal_phases(), edge_offset_ps=-PERIOD / 4 - error)
        assert rows[10]["edge_to_data_ps"] == pytest.approx(error)
        assert figures["edge_to_data_ps"] == pytest.approx(abs(error))
        assert figures["edge_to_data_worst_ps"] == pytest.approx(error)


def test_edge_to_data_worst_in_both_orders():
    for late, early in ((0, 63), (63, 0)):
        windows, data, edge = sweep_edges(ideal_phases())
        shift = np.zeros(len(edge[0]))
        for index, amount in ((late, 12.0), (early, -25.0)):
            start, end = windows[index]
            shift[(edge[0] >= start) & (edge[0] < end)] = amount
        rows = pi_sweep.per_code(data, (edge[0] + shift, edge[1] + shift), windows)
        results = {pi_sweep.SEQUENCE[index]: rows[index] for index in range(64)}
        figures = pi_sweep.figures(results)
        assert figures["edge_to_data_worst_ps"] == pytest.approx(25.0)
        assert figures["edge_to_data_ps"] == pytest.approx(25.0)


def test_duty_known_and_swapped_edges():
    rows, figures = run_sweep(ideal_phases(), duty=45.0)
    assert rows[5]["duty_d"] == pytest.approx(45.0)
    assert figures["duty_worst_pct"] == pytest.approx(45.0)
    # rises and falls exchanged read as the complement, not as the same duty
    windows, data, edge = sweep_edges(ideal_phases(), duty=45.0)
    swapped = (data[1] + PERIOD, data[0])
    rows = pi_sweep.per_code(swapped, edge, windows)
    assert rows[5]["duty_d"] == pytest.approx(55.0)


def test_duty_worst_in_both_orders():
    for high, low in ((3, 50), (50, 3)):
        rows = run_sweep(ideal_phases())[0]
        results = {pi_sweep.SEQUENCE[index]: dict(rows[index]) for index in range(64)}
        results[high]["duty_d"] = 58.0
        results[low]["duty_e"] = 44.0
        figures = pi_sweep.figures(results)
        assert figures["duty_worst_pct"] == pytest.approx(58.0)
        assert figures["duty_min_pct"] == pytest.approx(44.0)
        assert figures["duty_max_pct"] == pytest.approx(58.0)


# EDGES AND WINDOWS

def test_crossings_interpolate_and_keep_direction():
    time = np.array([0.0, 10.0, 20.0, 30.0, 40.0])
    volts = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    rises, falls = pi_sweep.crossings(time, volts, 0.25)
    assert rises == pytest.approx([2.5])
    assert falls == pytest.approx([27.5])


def test_crossings_garbled_input_fails():
    with pytest.raises(SimulationError):
        pi_sweep.crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5)
    with pytest.raises(SimulationError):
        pi_sweep.crossings([0.0], [0.0], 0.5)


def test_missing_edge_fails():
    windows, data, edge = sweep_edges(ideal_phases())
    start, end = windows[30]
    keep = (data[0] < start) | (data[0] >= end)
    with pytest.raises(SimulationError):
        pi_sweep.per_code((data[0][keep], data[1]), edge, windows)


def test_missing_clock_edge_fails():
    rises = clock_rises()
    with pytest.raises(SimulationError):
        pi_sweep.code_windows(np.delete(rises, 20), pi_sweep.change_times())
    with pytest.raises(SimulationError):
        pi_sweep.code_windows(rises[:40], pi_sweep.change_times())


def test_code_change_near_clock_edge_fails():
    with pytest.raises(SimulationError):
        pi_sweep.code_windows(clock_rises() - CLOCK_OFFSET_PS + 100.0, pi_sweep.change_times())


def test_windows_start_two_clock_edges_after_each_change():
    rises = clock_rises()
    windows = pi_sweep.code_windows(rises, pi_sweep.change_times())
    assert len(windows) == 65
    change = pi_sweep.change_times()[9]
    assert windows[10][0] == pytest.approx(rises[rises > change][1])
    assert windows[9][1] == pytest.approx(windows[10][0])


def test_spacing_error_either_sign():
    base = 1000.0 + PERIOD / 8 * np.arange(8)
    for error in (3.0, -4.0):
        moved = base.copy()
        moved[5] += error
        assert pi_sweep.spacing_error_ps([[time] for time in moved], 0.0) == pytest.approx(abs(error))


def test_edge_rate_is_twenty_to_eighty():
    time = np.linspace(0.0, 200.0, 2001)
    volts = np.clip((time - 50.0) / 100.0, 0.0, 1.0) * 1.2
    assert pi_sweep.edge_ps(time, volts, 1.2, 0.0) == pytest.approx(60.0, abs=0.1)


# SOURCES

def test_code_pins_walk_through_gray_codes():
    changes = pi_sweep.change_times()
    assert len(changes) == 64
    assert changes[1] - changes[0] == pytest.approx(2 * PERIOD + PERIOD / 64)
    for bit in range(6):
        shape = pi_sweep.code_pwl(bit, 1.2)
        numbers = shape[4:-1].replace("p", "").split()
        levels = [float(value) for value in numbers[1::2]]
        # one change a code at most, and the level after the last change is code 0
        assert levels[-1] == 0.0
        assert len(levels) - 1 == 2 * sum(
            1 for index in range(64) if (pi_sweep.gray(pi_sweep.SEQUENCE[index]) ^ pi_sweep.gray(pi_sweep.SEQUENCE[index + 1])) >> bit & 1)


def test_phase_wraps_against_ph0():
    assert pi_sweep.phase_deg(pi_sweep.PH0_EDGE_PS + 312.5) == pytest.approx(90.0)
    assert pi_sweep.phase_deg(pi_sweep.PH0_EDGE_PS - 312.5) == pytest.approx(270.0)


def test_gray_code():
    assert [pi_sweep.gray(code) for code in (0, 1, 2, 3, 31, 32, 63)] == [0, 1, 3, 2, 16, 48, 32]
