import numpy as np
import pytest

from model.lane import ByteLane, Codes, Scenario
from model.params import PERIOD_S, UI_S, Parameters

FLIGHT_S = 1.0e-9
LOW_V = 0.24
SWING_V = 0.72


def ideal_parameters(**changes):
    """A lossless channel: the pad steps 1 ns after launch, no crosstalk, a linear PI and lines."""
    time = np.arange(0.0, 3e-9, 2e-12)
    step = np.where(time >= FLIGHT_S, SWING_V, 0.0)
    values = dict(
        corner="ideal", vdd_v=1.2, low_v=LOW_V, midpoint_v=LOW_V + SWING_V / 2, launch_s=0.0,
        victim_step_v=step.tolist(), left_step_v=[0.0] * time.size, right_step_v=[0.0] * time.size,
        data_phase_s=(np.arange(64) * PERIOD_S / 64).tolist(),
        edge_phase_s=(np.arange(64) * PERIOD_S / 64 - PERIOD_S / 4).tolist(),
        data_duty=0.5, edge_duty=0.5, deskew_s=(np.arange(32) * 10e-12).tolist(),
        edge_deskew_s=(np.arange(32) * 10e-12).tolist(),
        dac_v=(0.4 + 0.4 * np.arange(64) / 63).tolist(), strobe_reference_v=LOW_V + SWING_V / 2,
    )
    values.update(changes)
    return Parameters(**values)


def centre_code():
    """PI code whose data clock, with deskew at 0, sits at the centre of UI 0 after flight."""
    centre = (FLIGHT_S + UI_S / 2) % PERIOD_S
    return int(round(centre / (PERIOD_S / 64))) % 64


def run(lane, dq, dqs, words):
    """Feed words of 8 UIs and return the decisions in time order."""
    out_dq, out_dqs = [], []
    for word in range(words):
        part = slice(8 * word, 8 * word + 8)
        got_dq, got_dqs = lane.step(dq[:, part], dqs[part])
        out_dq.append(got_dq)
        out_dqs.append(got_dqs)
    return np.concatenate(out_dq, axis=1), np.concatenate(out_dqs)


def random_byte(words, seed=5):
    random = np.random.default_rng(seed)
    dq = random.integers(0, 2, (8, 8 * words))
    dqs = np.tile([1, 0], 4 * words)
    return dq, dqs


def quiet_scenario(**changes):
    return Scenario(noise=False, **changes)


def lag_of(sent, got):
    """The one lag at which got repeats sent exactly."""
    for lag in range(0, 8):
        if np.array_equal(got[lag:], sent[:sent.size - lag]):
            return lag
    raise AssertionError("no lag repeats the sent bits")


# IDEAL CHANNEL

def test_ideal_channel_returns_sent_bits_at_eye_centre():
    lane = ByteLane(ideal_parameters(), quiet_scenario())
    lane.set_codes(Codes(pi=centre_code(), dq_deskew=[0] * 8))
    dq, dqs = random_byte(20)
    got, _ = run(lane, dq, dqs, 20)
    # flight of 1 ns is 1.6 UI, so UI k is sampled in the period that holds k + 1.6 UI
    for line in range(8):
        assert lag_of(dq[line], got[line]) == 2


def test_pi_move_of_32_codes_swaps_samplers():
    dq, dqs = random_byte(20)
    first = ByteLane(ideal_parameters(), quiet_scenario())
    first.set_codes(Codes(pi=centre_code(), dq_deskew=[0] * 8))
    moved = ByteLane(ideal_parameters(), quiet_scenario())
    moved.set_codes(Codes(pi=(centre_code() + 32) % 64, dq_deskew=[0] * 8))
    got_first, _ = run(first, dq, dqs, 20)
    got_moved, _ = run(moved, dq, dqs, 20)
    # the rising sampler now takes the UIs that the falling one took, half a period apart
    for line in range(8):
        assert lag_of(dq[line, 0::2], got_first[line, 0::2]) == 1
        assert lag_of(dq[line, 1::2], got_first[line, 1::2]) == 1
        assert lag_of(dq[line, 1::2], got_moved[line, 0::2]) == 2
        assert lag_of(dq[line, 0::2], got_moved[line, 1::2]) == 1


def test_reference_above_high_reads_zeros_and_below_low_reads_ones():
    dq, dqs = random_byte(6)
    high = ideal_parameters(dac_v=(1.0 + 0.001 * np.arange(64)).tolist())
    lane = ByteLane(high, quiet_scenario())
    got, _ = run(lane, dq, dqs, 6)
    assert not got.any()
    low = ideal_parameters(dac_v=(0.1 + 0.001 * np.arange(64)).tolist())
    lane = ByteLane(low, quiet_scenario())
    got, _ = run(lane, dq, dqs, 6)
    assert got.all()


def test_dram_off_rests_at_midpoint():
    midpoint = LOW_V + SWING_V / 2
    dac = midpoint + 0.001 * (np.arange(64) - 32)  # code 32 sits on the midpoint
    lane = ByteLane(ideal_parameters(dac_v=dac.tolist()), quiet_scenario())
    lane.set_codes(Codes(vref_a=[30] * 8, vref_b=[34] * 8))
    ones = np.ones((8, 8), dtype=int)
    for _ in range(4):
        got, strobe = lane.step(ones, np.ones(8, dtype=int), dram_on=False)
    assert got[:, 0::2].all() and not got[:, 1::2].any()


def test_dqs_rising_sampler_reads_one_when_late():
    dq, dqs = random_byte(10)
    code = centre_code()
    # edge clock a quarter period before the data clock: at the UI boundary after flight
    late = ByteLane(ideal_parameters(), quiet_scenario())
    late.set_codes(Codes(pi=(code + 4) % 64, edge_deskew=0))
    early = ByteLane(ideal_parameters(), quiet_scenario())
    early.set_codes(Codes(pi=(code - 4) % 64, edge_deskew=0))
    _, strobe_late = run(late, dq, dqs, 10)
    _, strobe_early = run(early, dq, dqs, 10)
    # DQS rises at even UI boundaries, and the rising edge clock sits on one of them
    rising_late = strobe_late[0::2][4:]
    rising_early = strobe_early[0::2][4:]
    assert rising_late.all() and not rising_early.any()
    assert not strobe_late[1::2][4:].any() and strobe_early[1::2][4:].all()


def test_sampler_offset_raises_the_trip_point():
    midpoint = LOW_V + SWING_V / 2
    dac = midpoint + 0.001 * (np.arange(64) - 32)
    offsets = [0.0] * 18
    offsets[0] = 0.010  # DQ0 rising sampler trips 10 mV higher
    lane = ByteLane(ideal_parameters(dac_v=dac.tolist()), quiet_scenario(sampler_offset_v=offsets))
    lane.set_codes(Codes(vref_a=[25] + [32] * 7, vref_b=[25] * 8))
    for _ in range(4):
        got, _ = lane.step(np.zeros((8, 8), dtype=int), np.zeros(8, dtype=int), dram_on=False)
    # 7 mV below the midpoint reads ones, unless the offset lifts it 3 mV above
    assert not got[0, 0::2].any()
    assert got[0, 1::2].all() and got[1, 1::2].all()


# TIMING TERMS

def test_skew_of_one_ui_delays_the_line_by_one_ui():
    skew = [0.0] * 8
    skew[3] = UI_S
    lane = ByteLane(ideal_parameters(), quiet_scenario(skew_s=skew))
    lane.set_codes(Codes(pi=centre_code(), dq_deskew=[0] * 8))
    dq, dqs = random_byte(20)
    got, _ = run(lane, dq, dqs, 20)
    assert lag_of(dq[3], got[3]) == 3
    assert lag_of(dq[2], got[2]) == 2


def test_dqs_offset_moves_the_strobe_alone():
    dq, dqs = random_byte(10)
    code = centre_code() + 1   # edge clock just after the strobe's edge
    shifted = ByteLane(ideal_parameters(), quiet_scenario(dqs_offset_s=3 * PERIOD_S / 64))
    shifted.set_codes(Codes(pi=code, edge_deskew=0, dq_deskew=[0] * 8))
    plain = ByteLane(ideal_parameters(), quiet_scenario())
    plain.set_codes(Codes(pi=code, edge_deskew=0, dq_deskew=[0] * 8))
    early = ByteLane(ideal_parameters(), quiet_scenario())
    early.set_codes(Codes(pi=code - 3, edge_deskew=0, dq_deskew=[0] * 8))
    data_shifted, strobe_shifted = run(shifted, dq, dqs, 10)
    data_plain, strobe_plain = run(plain, dq, dqs, 10)
    _, strobe_early = run(early, dq, dqs, 10)
    assert np.array_equal(data_shifted, data_plain)
    assert np.array_equal(strobe_shifted, strobe_early)
    assert not np.array_equal(strobe_shifted, strobe_plain)


def test_deskew_code_moves_the_sampling_instant():
    # at 15 ps a code, code 31 moves the data clock 465 ps from the centre, into the next UI
    lines = ideal_parameters(deskew_s=(np.arange(32) * 15e-12).tolist())
    lane = ByteLane(lines, quiet_scenario())
    lane.set_codes(Codes(pi=centre_code(), dq_deskew=[0, 31, 16, 0, 0, 0, 0, 0]))
    dq, dqs = random_byte(20)
    got, _ = run(lane, dq, dqs, 20)
    lag = lag_of(dq[0], got[0])
    assert lag_of(dq[1], got[1]) == lag - 1
    assert lag_of(dq[2], got[2]) == lag


def test_duty_error_shortens_odd_uis():
    # with even UIs 1.2 UI long, a clock 0.1 UI into an odd UI reads the even bit before it
    dq, dqs = random_byte(20)
    instant = (FLIGHT_S + 1.1 * UI_S) % PERIOD_S
    code = int(round(instant / (PERIOD_S / 64))) % 64
    plain = ByteLane(ideal_parameters(), quiet_scenario())
    plain.set_codes(Codes(pi=code, dq_deskew=[0] * 8))
    stretched = ByteLane(ideal_parameters(), quiet_scenario(duty_error=[0.2] * 8))
    stretched.set_codes(Codes(pi=code, dq_deskew=[0] * 8))
    got_plain, _ = run(plain, dq, dqs, 20)
    got_stretched, _ = run(stretched, dq, dqs, 20)
    lag = lag_of(dq[0, 1::2], got_plain[0, 0::2])
    assert lag_of(dq[0, 0::2], got_stretched[0, 0::2]) == lag
    # the falling sampler sits in an even UI, whose start does not move
    assert np.array_equal(got_plain[0, 1::2], got_stretched[0, 1::2])


def test_dqs_duty_moves_the_falling_edge():
    code = centre_code()
    dq, dqs = random_byte(10)
    # edge clock 15 ps after the DQS falling crossing at 50%
    quarter = int(round((FLIGHT_S % PERIOD_S + UI_S + 15e-12 + PERIOD_S / 4) / (PERIOD_S / 64))) % 64
    results = {}
    for duty in (0.5, 0.54):
        lane = ByteLane(ideal_parameters(), quiet_scenario(dqs_duty=duty))
        lane.set_codes(Codes(pi=quarter, edge_deskew=0))
        _, strobe = run(lane, dq, dqs, 10)
        results[duty] = strobe[4:]
    # 0.54 holds DQS high 50 ps longer, so the sampler that saw it low sees it high
    assert not np.array_equal(results[0.5], results[0.54])


# SUPERPOSITION

def direct_pad(params, scenario, dq, dqs, instants, line):
    """Pad voltage of one line by summing its step over every sent UI, for a check of the lane."""
    time = np.arange(len(params.victim_step_v)) * params.response_step_s
    def step(table, delay):
        return np.interp(delay, time, table, left=0.0, right=table[-1])
    count = dq.shape[1]
    index = np.arange(count)
    shift = np.where(index % 2 == 1, scenario.duty_error[line] * UI_S, 0.0)
    starts = params.launch_s + index * UI_S + scenario.skew_s[line] + shift
    changes = np.diff(dq[line], prepend=dq[line][0])
    voltage = params.low_v + params.swing_v * dq[line][0] + np.zeros_like(instants)
    for start, change in zip(starts, changes):
        voltage += change * step(np.asarray(params.victim_step_v), instants - start)
    for neighbour, table in ((line - 1, params.left_step_v), (line + 1, params.right_step_v)):
        if 0 <= neighbour < 8:
            shift = np.where(index % 2 == 1, scenario.duty_error[neighbour] * UI_S, 0.0)
            starts = params.launch_s + index * UI_S + scenario.skew_s[neighbour] + shift
            changes = np.diff(dq[neighbour], prepend=dq[neighbour][0])
            voltage += table[-1] * dq[neighbour][0]
            for start, change in zip(starts, changes):
                voltage += change * step(np.asarray(table), instants - start)
    return voltage


def test_decisions_match_direct_superposition():
    params = Parameters.nominal("typ")
    random = np.random.default_rng(3)
    scenario = quiet_scenario(skew_s=list(random.uniform(-90e-12, 90e-12, 8)),
                              duty_error=[0.1, -0.1] * 4)
    lane = ByteLane(params, scenario)
    lane.set_codes(Codes(pi=21, dq_deskew=list(random.integers(0, 32, 8)), vref_a=[31] * 8, vref_b=[33] * 8))
    dq, dqs = random_byte(30, seed=9)
    got, _ = run(lane, dq, dqs, 30)
    line = 4
    clock = lane.clock[line]
    periods = (np.arange(120) - lane.latency_periods) * PERIOD_S
    instants = np.stack((periods + clock[0], periods + clock[1]), axis=1).reshape(-1)
    voltage = direct_pad(params, scenario, dq, dqs, instants, line)
    threshold = np.tile([params.dac_v[31], params.dac_v[33]], 120)
    expected = (voltage > threshold).astype(int)
    # lines 3 and 5 see outer random neighbours only through lines 2 and 6, so line 4 is exact
    margin = np.abs(voltage - threshold) > 2e-3
    assert np.array_equal(got[line][margin[:240]], expected[margin])


# NOISE AND SEEDS

def test_same_seed_same_decisions_and_noise_changes_them():
    # the idle pad sits within a millivolt of the reference, so noise sets the decisions
    params = Parameters.nominal("typ")
    runs = []
    for seed in (1, 1, 2):
        lane = ByteLane(params, Scenario(noise=True), seed=seed)
        lane.set_codes(Codes(vref_a=[32] * 8, vref_b=[32] * 8))
        decisions = [lane.step(np.zeros((8, 8), dtype=int), np.zeros(8, dtype=int), dram_on=False)[0]
                     for _ in range(20)]
        runs.append(np.concatenate(decisions, axis=1))
    assert np.array_equal(runs[0], runs[1])
    assert not np.array_equal(runs[0], runs[2])
    assert 0.05 < runs[0].mean() < 0.95


# INPUT CHECKS

@pytest.mark.parametrize("bits", [np.full((8, 8), 2), np.zeros((7, 8)), np.zeros((8, 7)), np.zeros((8, 0))])
def test_garbled_bits_fail(bits):
    lane = ByteLane(ideal_parameters(), quiet_scenario())
    with pytest.raises(ValueError):
        lane.step(bits, np.zeros(bits.shape[1] if bits.ndim == 2 else 8, dtype=int))


@pytest.mark.parametrize("codes", [Codes(pi=64), Codes(pi=-1), Codes(dq_deskew=[32] * 8), Codes(vref_a=[0] * 7),
                                   Codes(edge_deskew=1.5)])
def test_codes_out_of_range_fail(codes):
    lane = ByteLane(ideal_parameters(), quiet_scenario())
    with pytest.raises(ValueError):
        lane.set_codes(codes)


def test_bad_scenario_fails():
    with pytest.raises(ValueError):
        ByteLane(ideal_parameters(), Scenario(dqs_mode="stuck"))
    with pytest.raises(ValueError):
        ByteLane(ideal_parameters(), Scenario(sampler_offset_v=[0.0] * 16))


def test_parameters_round_trip(tmp_path):
    params = Parameters.nominal("slow")
    path = tmp_path / "slow.json"
    params.to_json(path)
    again = Parameters.from_json(path)
    assert again == params
    path.write_text(path.read_text().replace('"dac_v"', '"dac_volts"'))
    with pytest.raises(ValueError):
        Parameters.from_json(path)


def test_nominal_corners_follow_the_datasheet():
    typ, slow, fast = (Parameters.nominal(name) for name in ("typ", "slow", "fast"))
    assert typ.low_v == pytest.approx(0.2365, abs=2e-3) and typ.high_v == pytest.approx(0.963, abs=2e-3)
    assert slow.deskew_step_s > typ.deskew_step_s > fast.deskew_step_s
    assert typ.dac_step_v == pytest.approx(5.71e-3)
    with pytest.raises(ValueError):
        Parameters.nominal("nokit")


def test_late_clocks_wait_for_their_data():
    # data clock tables 1.4 ns after ph0, as the schematic's: the latest code must still
    # see only launched UIs, so the lane adds whole periods of latency
    late = (1.4e-9 + np.arange(64) * PERIOD_S / 64).tolist()
    params = ideal_parameters(data_phase_s=late, edge_phase_s=late)
    lane = ByteLane(params, quiet_scenario())
    assert lane.latency_periods >= 1
    lane.set_codes(Codes(pi=63, dq_deskew=[31] * 8))
    dq, dqs = random_byte(20)
    got, _ = run(lane, dq, dqs, 20)
    clock = lane.clock[0]
    periods = (np.arange(80) - lane.latency_periods) * PERIOD_S
    instants = np.stack((periods + clock[0], periods + clock[1]), axis=1).reshape(-1)
    sent = np.arange(dq.shape[1])
    # UI k holds the pad from launch + flight + k UI, so each instant names its UI
    index = np.floor((instants - params.launch_s - FLIGHT_S) / UI_S).astype(int)
    valid = (index >= 0) & (index < sent.size)
    assert np.array_equal(got[0][valid], dq[0][index[valid]])
