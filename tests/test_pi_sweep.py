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
LINE_DELAY_PS = 900.0  # deskew line and clk_buf, more than half a period
DELAY_PS = 250.0  # converter, mixer crossing to PI output
CHANGES = pi_sweep.change_times(4123.0, DELAY_PS)


# SYNTHETIC SWEEP
# An ideal interpolator: in each hold the edge mixer falls READ_AFTER_PS + SETTLE_PS after the change,
# ck_edge DELAY_PS later and rises half a period after, ck_data a quarter period later.

def sweep_clocks(shift_ps=None, duty=50.0, edge_to_data_ps=0.0, complement_ps=0.0):
    shift_ps = np.zeros(65) if shift_ps is None else np.asarray(shift_ps, dtype=float)
    low = (1.0 - duty / 100.0) * PERIOD
    fall_e = np.array(CHANGES) + DELAY_PS + pi_sweep.READ_AFTER_PS + pi_sweep.SETTLE_PS + shift_ps
    fall_d = fall_e + PERIOD / 4
    clocks = {
        "ck_edge": (fall_e + low, fall_e),
        "ck_data": (fall_d + low + edge_to_data_ps, fall_d + edge_to_data_ps),
    }
    for path, name in (("e", "ck_edge"), ("d", "ck_data")):
        rises, falls = clocks[name]
        clocks[f"y_{path}"] = (rises + LINE_DELAY_PS, falls + LINE_DELAY_PS)
        clocks[f"yb_{path}"] = (falls + LINE_DELAY_PS + complement_ps, rises + LINE_DELAY_PS + complement_ps)
    return clocks


def run_sweep(clocks):
    rows = pi_sweep.per_code(clocks, CHANGES, DELAY_PS)
    results = {pi_sweep.SEQUENCE[index]: rows[index] for index in range(64)}
    return rows, pi_sweep.figures(results)


def degrees(extra):
    """Edge shifts (ps) for phase errors in degrees, one for each entry."""
    return np.asarray(extra, dtype=float) / 360.0 * PERIOD


# REDUCTIONS

def test_ideal_interpolator():
    rows, figures = run_sweep(sweep_clocks())
    assert figures["min_step_deg"] == pytest.approx(STEP)
    assert figures["max_step_deg"] == pytest.approx(STEP)
    assert figures["inl_deg"] == pytest.approx(0.0, abs=1e-9)
    assert figures["edge_to_data_ps"] == pytest.approx(0.0, abs=1e-9)
    assert figures["duty_worst_pct"] == pytest.approx(50.0)
    assert figures["sampler_duty_worst_pct"] == pytest.approx(50.0)
    assert rows[64]["phase_d"] == pytest.approx(rows[0]["phase_d"])


def test_bump_gives_inl_and_both_step_extremes():
    extra = np.zeros(65)
    extra[20] = 3.0
    figures = run_sweep(sweep_clocks(degrees(extra)))[1]
    assert figures["inl_deg"] == pytest.approx(3.0)
    assert figures["max_step_deg"] == pytest.approx(STEP + 3.0)
    assert figures["min_step_deg"] == pytest.approx(STEP - 3.0)


def test_inl_of_a_bow_is_not_halved_or_doubled():
    extra = 4.0 * np.sin(np.pi * np.arange(65) / 64)
    assert run_sweep(sweep_clocks(degrees(extra)))[1]["inl_deg"] == pytest.approx(4.0, abs=0.02)


def test_step_back_is_negative():
    extra = np.zeros(65)
    extra[40] = -8.0
    assert run_sweep(sweep_clocks(degrees(extra)))[1]["min_step_deg"] == pytest.approx(STEP - 8.0)


def test_reversed_order_fails():
    backwards = -2 * np.arange(65) * PERIOD / 64
    with pytest.raises(SimulationError):
        run_sweep(sweep_clocks(backwards))


def test_edge_to_data_sign_and_size():
    for error in (20.0, -35.0):
        rows, figures = run_sweep(sweep_clocks(edge_to_data_ps=error))
        assert rows[10]["edge_to_data_ps"] == pytest.approx(error)
        assert figures["edge_to_data_ps"] == pytest.approx(abs(error))
        assert figures["edge_to_data_worst_ps"] == pytest.approx(error)


def test_edge_to_data_worst_in_both_orders():
    for late, early in ((0, 63), (63, 0)):
        clocks = sweep_clocks()
        rises, falls = clocks["ck_data"]
        rises = rises.copy()
        rises[late] += 12.0
        rises[early] -= 25.0
        clocks["ck_data"] = (rises, falls)
        figures = run_sweep(clocks)[1]
        assert figures["edge_to_data_worst_ps"] == pytest.approx(-25.0)
        assert figures["edge_to_data_ps"] == pytest.approx(25.0)


def test_duty_known_and_swapped_edges():
    rows, figures = run_sweep(sweep_clocks(duty=45.0))
    assert rows[5]["duty_d"] == pytest.approx(45.0)
    assert rows[5]["duty_e"] == pytest.approx(45.0)
    assert figures["duty_worst_pct"] == pytest.approx(45.0)
    # a falling edge later by 10 ps shortens the low time and raises the duty by 0.8%
    clocks = sweep_clocks()
    rises, falls = clocks["ck_edge"]
    clocks["ck_edge"] = (rises, falls + 10.0)
    assert pi_sweep.per_code(clocks, CHANGES, DELAY_PS)[7]["duty_e"] == pytest.approx(50.8)


def test_duty_worst_in_both_orders():
    for high, low in ((3, 50), (50, 3)):
        rows = run_sweep(sweep_clocks())[0]
        results = {pi_sweep.SEQUENCE[index]: dict(rows[index]) for index in range(64)}
        results[high]["duty_d"] = 58.0
        results[low]["duty_e"] = 44.0
        figures = pi_sweep.figures(results)
        assert figures["duty_worst_pct"] == pytest.approx(58.0)
        assert figures["duty_min_pct"] == pytest.approx(44.0)
        assert figures["duty_max_pct"] == pytest.approx(58.0)


def test_sampler_clocks_follow_the_line_and_the_complement():
    rows, figures = run_sweep(sweep_clocks(duty=48.0, complement_ps=10.0))
    assert rows[9]["duty_yd"] == pytest.approx(48.0)
    assert rows[9]["duty_ye"] == pytest.approx(48.0)
    # yb rising 10 ps late brings it 10 ps nearer the next y rise
    assert rows[9]["spacing_yd"] == pytest.approx(100.0 * (0.52 * PERIOD - 10.0) / PERIOD)
    rows = run_sweep(sweep_clocks(complement_ps=-10.0))[0]
    assert rows[9]["spacing_ye"] == pytest.approx(50.8)


def test_sampler_worst_in_both_orders():
    for high, low in ((3, 50), (50, 3)):
        rows = run_sweep(sweep_clocks())[0]
        results = {pi_sweep.SEQUENCE[index]: dict(rows[index]) for index in range(64)}
        results[high]["spacing_yd"] = 53.0
        results[low]["duty_ye"] = 46.0
        figures = pi_sweep.figures(results)
        assert figures["sampler_duty_worst_pct"] == pytest.approx(46.0)
        assert figures["sampler_duty_max_pct"] == pytest.approx(53.0)


# EDGES AND HOLDS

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
    clocks = sweep_clocks()
    rises, falls = clocks["ck_data"]
    clocks["ck_data"] = (np.delete(rises, 30), falls)
    with pytest.raises(SimulationError):
        pi_sweep.per_code(clocks, CHANGES, DELAY_PS)


def test_edge_outside_its_hold_fails():
    # 100 ps late puts the data rise's crossing within LATEST_PS of the next change
    late = np.zeros(65)
    late[12] = 100.0
    with pytest.raises(SimulationError):
        pi_sweep.per_code(sweep_clocks(late), CHANGES, DELAY_PS)
    # 100 ps early puts the edge fall's crossing before EARLIEST_PS, so the next period's pair is taken
    early = np.zeros(65)
    early[12] = -100.0
    with pytest.raises(SimulationError):
        pi_sweep.per_code(sweep_clocks(early), CHANGES, DELAY_PS)
    # the same edges pass when the converter is taken as 100 ps slower
    assert len(pi_sweep.per_code(sweep_clocks(late), CHANGES, DELAY_PS + 60.0)) == 65


def test_changes_walk_with_the_code():
    fall = 4123.0
    changes = pi_sweep.change_times(fall, DELAY_PS)
    assert len(changes) == 65
    assert np.diff(changes) == pytest.approx(np.full(64, 2 * PERIOD + PERIOD / 64))
    assert (changes[0] + pi_sweep.SETTLE_PS + DELAY_PS - fall) % PERIOD == pytest.approx(0.0, abs=1e-6)
    assert changes[1] >= pi_sweep.START_PS
    assert changes[1] - pi_sweep.HOLD_PS < pi_sweep.START_PS + PERIOD


def test_probe_reads_the_converter_delay():
    time = np.linspace(0.0, pi_sweep.PROBE_STOP_PS, 40001)
    mixer = np.where((time % PERIOD) < 600.0, 0.2, -0.2)
    output = np.where(((time - 230.0) % PERIOD) < 600.0, 1.2, 0.0)
    waves = {"time": time * 1e-12, "ck_edge": output, "xpi.mep": 0.9 + mixer / 2, "xpi.men": 0.9 - mixer / 2}
    fall, delay = pi_sweep.probe_timing(waves, 1.2)
    assert fall % PERIOD == pytest.approx(830.0, abs=0.2)
    assert delay == pytest.approx(230.0, abs=0.2)
    assert fall > pi_sweep.PROBE_STOP_PS - PERIOD
    with pytest.raises(SimulationError):
        pi_sweep.probe_timing(dict(waves, ck_edge=np.zeros_like(time)), 1.2)
    with pytest.raises(SimulationError):
        pi_sweep.probe_timing(dict(waves, **{"xpi.mep": np.full_like(time, 0.9), "xpi.men": np.full_like(time, 0.8)}), 1.2)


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


def test_phase_wraps_against_ph0():
    assert pi_sweep.phase_deg(pi_sweep.PH0_EDGE_PS + 312.5) == pytest.approx(90.0)
    assert pi_sweep.phase_deg(pi_sweep.PH0_EDGE_PS - 312.5) == pytest.approx(270.0)


# DECODER TRUTH

def test_gray_code():
    assert [pi_sweep.gray(code) for code in (0, 1, 2, 3, 31, 32, 63)] == [0, 1, 3, 2, 16, 48, 32]


def test_decoder_known_codes():
    def even(levels):
        return sum(levels[f"le{k}"] for k in range(8))
    assert [even(pi_sweep.decode(code)) for code in (0, 1, 4, 7, 8, 9, 15, 16)] == [8, 7, 4, 1, 0, 1, 7, 8]
    assert [pi_sweep.decode(0)[f"le{k}"] for k in range(8)] == [1] * 8
    assert [pi_sweep.decode(1)[f"le{k}"] for k in range(8)] == [0] + [1] * 7
    # the even pair moves on at code 8, the odd pair at code 16
    assert pi_sweep.pair_index(pi_sweep.decode(7), "se") == 0
    assert pi_sweep.pair_index(pi_sweep.decode(8), "se") == 1
    assert pi_sweep.pair_index(pi_sweep.decode(15), "so") == 0
    assert pi_sweep.pair_index(pi_sweep.decode(16), "so") == 1
    assert pi_sweep.pair_index(pi_sweep.decode(63), "so") == 3
    for code in range(64):
        levels = pi_sweep.decode(code)
        assert all(levels[f"ld{k}"] == 1 - levels[f"le{k}"] for k in range(8))
        assert levels["se1b"] == 1 - levels["se1"]


def test_decoder_truth_keeps_the_step_rules():
    assert pi_sweep.step_errors([pi_sweep.decode(code) for code in pi_sweep.SEQUENCE]) == []


def test_step_rules_catch_each_fault():
    words = [pi_sweep.decode(code) for code in (2, 3)]
    two_units = dict(words[1], le0=1 - words[1]["le0"], ld0=1 - words[1]["ld0"])
    assert len(pi_sweep.step_errors([words[0], two_units])) == 1
    assert len(pi_sweep.step_errors([words[0], words[0]])) == 1
    early = dict(words[1], se0=1, se0b=0)
    assert len(pi_sweep.step_errors([words[0], early])) == 1
    early_odd = dict(words[1], so0=1, so0b=0)
    assert len(pi_sweep.step_errors([words[0], early_odd])) == 1
    equal = dict(words[1], ld5=words[1]["le5"])
    assert len(pi_sweep.step_errors([words[0], equal])) == 1


def test_a_moving_unit_rises_before_it_falls():
    # code 1 moves unit 0 from the even pair to the odd one
    rise = pi_sweep.line_pwl("ld0", CHANGES, 1.2)
    fall = pi_sweep.line_pwl("le0", CHANGES, 1.2)
    first = [float(value) for value in rise[4:-1].replace("p", "").split()][2]
    last = [float(value) for value in fall[4:-1].replace("p", "").split()][2]
    assert last - first == pytest.approx(pi_sweep.OVERLAP_PS)
    assert (first + last) / 2 + pi_sweep.CODE_EDGE_PS / 2 == pytest.approx(CHANGES[1])


def test_line_sources_follow_the_truth():
    for name in ("le3", "ld7", "se0", "so1b"):
        shape = pi_sweep.line_pwl(name, CHANGES, 1.2)
        numbers = [float(value) for value in shape[4:-1].replace("p", "").split()]
        levels = numbers[1::2]
        truth = [pi_sweep.decode(code)[name] for code in pi_sweep.SEQUENCE]
        assert levels[0] == truth[0] * 1.2
        assert levels[-1] == truth[-1] * 1.2
        assert len(levels) - 1 == 2 * sum(truth[index] != truth[index + 1] for index in range(64))


def test_unit_drains_in_either_netlist():
    schematic = "xu0 te to l0 k0 nbias vss pi_unit\n"
    extracted = "X1 vss nbias xmix_d_xu0_src vss sg13_lv_nmos w=4u l=0.5u\n"
    assert pi_sweep.unit_drains(schematic)[0] == "xpi.xmix_d.xu0.src"
    assert pi_sweep.unit_drains(extracted)[15] == "xpi.xmix_e_xu7_src"
    assert len(set(pi_sweep.unit_drains(extracted))) == 16
    with pytest.raises(SimulationError):
        pi_sweep.unit_drains(".subckt pi a b\n.ends pi\n")


def test_unit_source_size_from_the_schematic(tmp_path):
    width, length, fingers = pi_sweep.unit_source_size()
    assert width.endswith("u") and length.endswith("u") and fingers >= 1
    empty = tmp_path / "pi.spice"
    empty.write_text(".subckt pi a b\n.ends pi\n")
    with pytest.raises(SimulationError):
        pi_sweep.unit_source_size(empty)


def test_unit_source_size_needs_the_fingers(tmp_path):
    single = tmp_path / "pi.spice"
    single.write_text("xcs src nbias vss vss sg13_lv_nmos w=24u l=0.5u\n")
    with pytest.raises(SimulationError):
        pi_sweep.unit_source_size(single)
    drawn = tmp_path / "drawn.spice"
    drawn.write_text("xcs src nbias vss vss sg13_lv_nmos w=12u l=0.5u ng=3 ; three 4 um fingers\n")
    assert pi_sweep.unit_source_size(drawn) == ("12u", "0.5u", 3)


def test_knee_copy_takes_the_drawn_geometry(tmp_path):
    netlist = tmp_path / "pi.cir"
    netlist.write_text("xu0 te to l0 k0 nbias vss pi_unit\n")
    width, length, fingers = pi_sweep.unit_source_size()
    deck = pi_sweep.sweep_deck("header.lib", netlist, 1.2, changes=[1000.0 * k for k in range(len(pi_sweep.SEQUENCE))])
    assert f"xknee knee_drain knee_gate 0 0 sg13_lv_nmos w={width} l={length} ng={fingers}" in deck


# DECODER CHECK

def dec_clock_rises():
    # divided-clock edges 1250 ps from the code changes
    first = pi_sweep.DEC_FIRST_CHANGE_PS - 1250.0 - 3 * pi_sweep.DEC_HOLD_PS
    return first + pi_sweep.DEC_HOLD_PS * np.arange(72)


def dec_waves(vdd=1.2, wrong=None, late=None, gap=None):
    """Lines that take each entry's truth 200 ps after its window opens."""
    rises = dec_clock_rises()
    windows = pi_sweep.dec_windows(rises, pi_sweep.dec_change_times())
    time = np.arange(0.0, windows[-1][1] + 3000.0, 5.0)
    names = pi_sweep.SWEEP_LINES + pi_sweep.SELECT_LINES
    waves = {name: np.zeros_like(time) for name in names}
    for index, (start, _) in enumerate(windows):
        truth = pi_sweep.decode(pi_sweep.SEQUENCE[index])
        for name in names:
            level = truth[name]
            if wrong == (index, name):
                level = 1 - level
            waves[name][time >= (start + 200.0 if index else 0.0)] = level * vdd
    if late is not None:
        index, name = late
        start = windows[index][0]
        waves[name][(time >= start + 1000.0) & (time < start + 1100.0)] = vdd - waves[name][time >= start + 1000.0][0]
    if gap is not None:
        start = windows[gap][0]
        for name in ("le0", "ld0"):
            waves[name][(time >= start + 150.0) & (time < start + 250.0)] = 0.1
    clock = np.zeros_like(time)
    for rise in rises:
        clock[(time >= rise) & (time < rise + pi_sweep.DEC_HOLD_PS / 2)] = vdd
    waves["xdec.clkd"] = clock
    waves["supply"] = np.full_like(time, -100e-6)
    waves["time"] = time * 1e-12
    return waves


def test_dec_check_passes_the_truth():
    problems, overlap, power = pi_sweep.dec_check(dec_waves(), 1.2)
    assert problems == []
    assert overlap == pytest.approx(1.2)
    assert power == pytest.approx(120.0)


def test_dec_check_counts_a_wrong_line():
    problems = pi_sweep.dec_check(dec_waves(wrong=(20, "le4")), 1.2)[0]
    assert any("code 20: le4 wrong" in problem for problem in problems)


def test_dec_check_counts_a_late_move_and_a_gap():
    problems = pi_sweep.dec_check(dec_waves(late=(30, "se1")), 1.2)[0]
    assert any("code 30: se1 moves" in problem for problem in problems)
    problems, overlap, _ = pi_sweep.dec_check(dec_waves(gap=12), 1.2)
    assert overlap == pytest.approx(0.1)
    assert len(problems) == 1


def test_missing_clock_edge_fails():
    rises = dec_clock_rises()
    with pytest.raises(SimulationError):
        pi_sweep.dec_windows(np.delete(rises, 20), pi_sweep.dec_change_times())
    with pytest.raises(SimulationError):
        pi_sweep.dec_windows(rises[:40], pi_sweep.dec_change_times())


def test_code_change_near_clock_edge_fails():
    with pytest.raises(SimulationError):
        pi_sweep.dec_windows(dec_clock_rises() + 1250.0 - 100.0, pi_sweep.dec_change_times())


def test_dec_windows_start_two_clock_edges_after_each_change():
    rises = dec_clock_rises()
    windows = pi_sweep.dec_windows(rises, pi_sweep.dec_change_times())
    assert len(windows) == 65
    change = pi_sweep.dec_change_times()[9]
    assert windows[10][0] == pytest.approx(rises[rises > change][1])
    assert windows[9][1] == pytest.approx(windows[10][0])


def test_dec_pins_walk_through_gray_codes():
    for bit in range(6):
        shape = pi_sweep.dec_pin_pwl(bit, 1.2)
        levels = [float(value) for value in shape[4:-1].replace("p", "").split()[1::2]]
        assert levels[-1] == 0.0
        assert len(levels) - 1 == 2 * sum(
            1 for index in range(64) if (pi_sweep.gray(pi_sweep.SEQUENCE[index]) ^ pi_sweep.gray(pi_sweep.SEQUENCE[index + 1])) >> bit & 1)


def test_code_is_read_a_period_after_its_change():
    clocks = sweep_clocks()
    # edges of the first period after each change, off by 0 and 20 degrees in turn, as settling pairs would be
    shift = degrees(20.0 * (np.arange(65) % 2))
    early = {}
    for name, (rises, falls) in clocks.items():
        early[name] = (np.sort(np.concatenate([rises, rises - PERIOD + shift])),
                       np.sort(np.concatenate([falls, falls - PERIOD + shift])))
    figures = run_sweep(early)[1]
    assert figures["min_step_deg"] == pytest.approx(STEP)
    assert figures["inl_deg"] == pytest.approx(0.0, abs=1e-9)
