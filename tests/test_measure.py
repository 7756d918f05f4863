import numpy as np
import pytest

from altstrobe.measure import (
    align,
    align_with,
    average_power_w,
    clock_edges,
    crossings,
    duty_cycle,
    energy_pj_per_bit,
    eye,
    sample,
)

UI = 625e-12
RISE = 60e-12
VDD = 1.2
MID = VDD / 2


# SIGNAL BUILDERS

def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits)


def resample(corner_t, corner_v, extra=3000, seed=1):
    """Piecewise-linear corners plus random points between them, as a simulator grid."""
    rng = np.random.default_rng(seed)
    inner = rng.uniform(corner_t[0], corner_t[-1], extra)
    t = np.union1d(corner_t, inner)
    return t, np.interp(t, corner_t, corner_v)


def nrz(levels, shifts=None, rise=RISE):
    """Trapezoidal NRZ of one level a UI; shifts delays each edge (index of the bit it starts)."""
    shifts = np.zeros(len(levels)) if shifts is None else shifts
    corner_t, corner_v = [0.0], [levels[0]]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            start = k * UI + shifts[k]
            corner_t += [start, start + rise]
            corner_v += [levels[k - 1], levels[k]]
    corner_t.append(len(levels) * UI)
    corner_v.append(levels[-1])
    return resample(np.array(corner_t), np.array(corner_v))


def edge_shifts(bits, pattern):
    """Delays cycled through pattern, over the bits that start an edge."""
    shifts = np.zeros(len(bits))
    edges = [k for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    for number, k in enumerate(edges):
        shifts[k] = pattern[number % len(pattern)]
    return shifts


def clock(period, high_share, cycles, rise=RISE):
    corner_t, corner_v = [0.0], [0.0]
    for k in range(cycles):
        start = k * period + 100e-12
        corner_t += [start, start + rise, start + high_share * period, start + high_share * period + rise]
        corner_v += [0.0, VDD, VDD, 0.0]
    corner_t.append(cycles * period + 100e-12)
    corner_v.append(0.0)
    return resample(np.array(corner_t), np.array(corner_v))


# CROSSINGS AND EDGES

CORNER_T = [0.0, 1.0, 3.0, 3.5, 6.0]
CORNER_V = [0.0, 2.0, 0.0, 2.0, 0.0]


def test_crossings_interpolate_each_direction():
    assert crossings(CORNER_T, CORNER_V, 0.5, 1) == pytest.approx([0.25, 3.125])
    assert crossings(CORNER_T, CORNER_V, 0.5, -1) == pytest.approx([2.5, 5.375])
    assert crossings(CORNER_T, CORNER_V, 0.5) == pytest.approx([0.25, 2.5, 3.125, 5.375])


def test_crossing_at_a_sample_is_counted_once():
    assert crossings([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], 0.5) == pytest.approx([1.0])


def test_crossings_reject_a_bad_direction():
    with pytest.raises(ValueError):
        crossings(CORNER_T, CORNER_V, 0.5, 2)


def test_clock_edges_in_window():
    t, v = clock(1250e-12, 0.5, 6)
    rising = clock_edges(t, v, MID, True, 1e-9, 5e-9)
    falling = clock_edges(t, v, MID, False, 1e-9, 5e-9)
    assert rising == pytest.approx(130e-12 + 1250e-12 * np.arange(1, 4), abs=1e-15)
    assert falling == pytest.approx(755e-12 + 1250e-12 * np.arange(1, 4), abs=1e-15)


def test_clock_edges_raise_without_an_edge():
    t, v = clock(1250e-12, 0.5, 6)
    with pytest.raises(ValueError):
        clock_edges(t, v, MID, True, 200e-12, 1300e-12)
    with pytest.raises(ValueError):
        clock_edges(t, v, 2 * VDD)
    with pytest.raises(ValueError):
        clock_edges(t, v, MID, True, 5e-9, 1e-9)


# EYE

@pytest.mark.parametrize("lag", [0.0, 100e-12, 1.7e-9])
def test_eye_width_is_ui_less_jitter_spread(lag):
    bits = prbs7(254)
    shifts = edge_shifts(bits, [0.0, 20e-12, 0.0, -10e-12, 5e-12])
    t, v = nrz(bits * VDD, shifts + lag)
    result = eye(t, v, UI, MID, bits, 0.0, 2 * UI, 240 * UI)

    assert result.is_open
    assert result.width_s == pytest.approx(UI - 30e-12, rel=0.005)
    assert result.width_ui == pytest.approx(1 - 30e-12 / UI, rel=0.005)
    assert result.centre_s == pytest.approx(lag + RISE / 2 + 5e-12 + UI / 2, abs=0.5e-12)
    assert result.height_v == pytest.approx(VDD)
    assert result.middle_v == pytest.approx(MID)


@pytest.mark.parametrize("delay_ui, centre_ui", [(0.3, 0.65), (0.7, 0.35)])
def test_eye_width_between_late_and_early_edges(delay_ui, centre_ui):
    # every other edge late by delay_ui: the eye runs from the late edges to the next on-time edge
    bits = prbs7(127)
    t, v = nrz(bits * VDD, edge_shifts(bits, [0.0, delay_ui * UI]))
    result = eye(t, v, UI, MID, bits, 0.0, 0.0, 127 * UI)

    assert result.width_ui == pytest.approx(1 - delay_ui, abs=0.002)
    assert result.height_v == pytest.approx(VDD)


@pytest.mark.parametrize("weak_first", [True, False])
def test_eye_height_takes_lowest_one_and_highest_zero(weak_first):
    bits = prbs7(127)
    levels = np.where(bits == 1, 1.1, 0.1)
    ones = np.flatnonzero(bits[8:110]) + 8
    zeros = np.flatnonzero(bits[8:110] == 0) + 8
    weak_one, strong_zero = (ones[0], zeros[-1]) if weak_first else (ones[-1], zeros[0])
    levels[weak_one] = 0.9
    levels[strong_zero] = 0.25
    t, v = nrz(levels)
    result = eye(t, v, UI, MID, bits, 0.0, 0.0, 127 * UI)

    assert result.height_v == pytest.approx(0.9 - 0.25, abs=1e-9)
    assert result.middle_v == pytest.approx((0.9 + 0.25) / 2, abs=1e-9)


def test_eye_height_scales_with_swing():
    bits = prbs7(127)
    t, v = nrz(MID + (bits - 0.5) * 0.5)
    assert eye(t, v, UI, MID, bits, 0.0, 0.0, 127 * UI).height_v == pytest.approx(0.5)


def test_isolated_ones_under_the_reference_close_the_eye():
    # 160 PRBS7 bits whose isolated ones peak at 0.5 V against a 0.6 V reference
    bits = prbs7(160)
    levels = np.where(bits == 1, VDD, 0.0)
    isolated = [k for k in range(1, 159) if bits[k] == 1 and bits[k - 1] == 0 and bits[k + 1] == 0]
    assert len(isolated) == 20
    levels[isolated] = 0.5
    t, v = nrz(levels)
    result = eye(t, v, UI, 0.6, bits, 0.0, 0.0, 160 * UI)

    assert not result.is_open
    assert result.width_ui == 0.0
    assert result.height_v == pytest.approx(2 * (0.5 - 0.6), abs=1e-9)


def test_eye_against_the_wrong_bits_is_closed():
    bits = prbs7(160)
    t, v = nrz(bits * VDD)
    other = np.roll(bits, 40)
    assert eye(t, v, UI, MID, other, 0.0, 0.0, 160 * UI, max_delay_ui=4).width_ui == 0.0


def test_inverted_data_is_closed():
    bits = prbs7(160)
    t, v = nrz((1 - bits) * VDD)
    result = eye(t, v, UI, MID, bits, 0.0, 0.0, 160 * UI)
    assert not result.is_open and result.height_v < 0


def test_eye_raises_without_enough_bits_or_levels():
    bits = prbs7(127)
    t, v = nrz(bits * VDD)
    with pytest.raises(ValueError):
        eye(t, v, UI, MID, bits, 0.0, 0.0, 12 * UI)
    with pytest.raises(ValueError):
        eye(t, v, UI, MID, bits, 0.0, 0.0, 130 * UI)
    with pytest.raises(ValueError):
        eye(t, v, 0.0, MID, bits, 0.0, 0.0, 127 * UI)
    with pytest.raises(ValueError):
        eye(t, v, UI, MID, np.zeros(127, dtype=int), 0.0, 0.0, 127 * UI)
    with pytest.raises(ValueError):
        eye(t, v, UI, MID, bits[:10], 0.0, 0.0, 127 * UI)
    with pytest.raises(ValueError):
        eye(t, v, UI, MID, [2] * 127, 0.0, 0.0, 127 * UI)


# SAMPLING

def test_sample_interpolates_between_points():
    bits = sample([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], [0.4, 0.6, 1.0, 1.7], 0.5)
    assert bits.tolist() == [0, 1, 1, 0]
    assert bits.dtype.kind == "i"


def test_sample_recovers_prbs_at_bit_centres():
    bits = prbs7(127)
    t, v = nrz(bits * VDD)
    assert sample(t, v, (np.arange(127) + 0.5) * UI, MID).tolist() == bits.tolist()


def test_sample_raises_outside_the_waveform():
    with pytest.raises(ValueError):
        sample([0.0, 1.0], [0.0, 1.0], [0.5, 1.5], 0.5)
    with pytest.raises(ValueError):
        sample([0.0, 1.0], [0.0, 1.0], [], 0.5)
    with pytest.raises(ValueError):
        sample([0.0, 1.0], [0.0, 1.0], [np.nan], 0.5)


# ALIGNMENT

@pytest.mark.parametrize("offset", [0, 37, 126])
def test_align_finds_offset_and_errors(offset):
    reference = prbs7(127)
    received = np.resize(np.roll(reference, -offset), 300)
    received[[10, 150, 299]] ^= 1
    assert align(reference, received) == (offset, 3, 300)


def test_align_raises_on_short_stream_or_tie():
    reference = prbs7(127)
    with pytest.raises(ValueError):
        align(reference, reference[:126])

    # every offset misses the single one
    with pytest.raises(ValueError):
        align([0, 0, 0, 1], [0, 0, 0, 0])

    # a reference of shorter true period matches at two offsets
    with pytest.raises(ValueError):
        align([0, 1, 0, 1], [0, 1, 0, 1, 0, 1])


def test_align_margin_rejects_a_close_second():
    reference = [0, 0, 1, 1, 0, 1, 1, 1]
    received = [0, 0, 1, 1, 0, 1, 1, 1]
    assert align(reference, received) == (0, 0, 8)
    with pytest.raises(ValueError):
        align(reference, received, margin=8)


@pytest.mark.parametrize("shift", [0, 5, 10])
def test_align_with_finds_shift(shift):
    sent = np.random.default_rng(7).integers(0, 2, 300)
    received = sent[shift:shift + 200].copy()
    received[[3, 120]] ^= 1
    assert align_with(sent, received, 10) == (shift, 2, 200)


def test_align_with_counts_the_whole_overlap():
    sent = np.random.default_rng(7).integers(0, 2, 300)
    assert align_with(sent, sent[5:], 10) == (5, 0, 295)


def test_align_with_judges_every_shift_on_the_same_bits():
    # shift 8 compares only 8 bits and would win on its own overlap
    word = [0, 1, 1, 0, 1, 0, 0, 0]
    sent = np.array(word + word)
    sent[11] ^= 1
    received = sent.copy()
    received[[9, 12]] ^= 1
    assert align_with(sent, received, 8) == (0, 2, 16)


def test_align_with_raises():
    sent = np.random.default_rng(7).integers(0, 2, 300)
    with pytest.raises(ValueError):
        align_with(sent, sent[:100], -1)
    with pytest.raises(ValueError):
        align_with(sent, [], 4)
    with pytest.raises(ValueError):
        align_with(sent[:4], sent[:4], 4)
    with pytest.raises(ValueError):
        align_with(sent, [0, 1, 2], 4)
    with pytest.raises(ValueError):
        align_with([0, 1, 0, 1, 0, 1], [0, 1, 0, 1], 2)
    with pytest.raises(ValueError):
        align_with(sent, sent[:100], None)
    with pytest.raises(ValueError):
        align_with(sent, sent[:100], 4, margin=-1)


# ENERGY

def test_energy_of_constant_current_and_its_sign():
    t = np.sort(np.random.default_rng(3).uniform(0.0, 10e-9, 500))
    t = np.concatenate(([0.0], t, [10e-9]))
    current = np.full(t.size, 2e-3)
    assert energy_pj_per_bit(t, current, VDD, 1e-9, 9e-9, 16) == pytest.approx(1.2, rel=1e-12)
    assert energy_pj_per_bit(t, -current, VDD, 1e-9, 9e-9, 16) == pytest.approx(-1.2, rel=1e-12)
    assert average_power_w(t, current, VDD, 1e-9, 9e-9) == pytest.approx(2.4e-3, rel=1e-12)


def test_energy_interpolates_at_window_ends_and_skips_outside():
    # ramp of 1 mA/ns, with a spike just outside the window
    t = np.array([0.0, 1.0, 2.4, 2.45, 2.49, 3.3, 6.0, 7.51, 7.55, 10.0]) * 1e-9
    current = t * 1e6
    current[[3, 8]] = 1.0
    assert energy_pj_per_bit(t, current, VDD, 2.5e-9, 7.5e-9, 10) == pytest.approx(3.0, rel=1e-9)
    assert average_power_w(t, current, VDD, 2.5e-9, 7.5e-9) == pytest.approx(6e-3, rel=1e-9)


def test_energy_takes_a_supply_waveform():
    t = np.linspace(0.0, 4e-9, 9)
    vdd = np.where(t < 2e-9, 1.0, 2.0)
    vdd[4] = 1.0
    assert energy_pj_per_bit(t, np.full(9, 1e-3), vdd, 0.0, 4e-9, 1) == pytest.approx(5.75, rel=1e-12)


def test_energy_raises_on_bad_bits_or_window():
    t, current = [0.0, 1e-9, 2e-9], [1e-3, 1e-3, 1e-3]
    for bits in (0, -4, 2.5, None):
        with pytest.raises(ValueError):
            energy_pj_per_bit(t, current, VDD, 0.0, 2e-9, bits)
    with pytest.raises(ValueError):
        average_power_w(t, current, VDD, 1e-9, 1e-9)
    with pytest.raises(ValueError):
        average_power_w(t, current, VDD, 0.0, 3e-9)
    with pytest.raises(ValueError):
        average_power_w(t, current, np.nan, 0.0, 2e-9)
    with pytest.raises(ValueError):
        average_power_w(t, current, [1.2, 1.2], 0.0, 2e-9)


# DUTY CYCLE

@pytest.mark.parametrize("inverted", [False, True])
def test_duty_cycle_reads_high_share(inverted):
    t, v = clock(1250e-12, 0.3, 12)
    if inverted:
        v = VDD - v
    expected = 70.0 if inverted else 30.0
    assert duty_cycle(t, v, MID, 0.77e-9, 14.2e-9) == pytest.approx(expected, rel=1e-9)


def test_duty_cycle_needs_a_whole_period():
    t, v = clock(1250e-12, 0.3, 12)
    with pytest.raises(ValueError):
        duty_cycle(t, v, MID, 0.0, 1.3e-9)
    with pytest.raises(ValueError):
        duty_cycle(t, v, 2 * VDD, 0.0, 14e-9)


# GARBLED WAVEFORMS

CALLS = {
    "crossings": lambda t, v: crossings(t, v, MID),
    "clock_edges": lambda t, v: clock_edges(t, v, MID),
    "eye": lambda t, v: eye(t, v, UI, MID, prbs7(64), 0.0, 0.0, 60 * UI),
    "sample": lambda t, v: sample(t, v, [UI / 2, 1.5 * UI], MID),
    "energy": lambda t, v: energy_pj_per_bit(t, v, VDD, 0.0, 60 * UI, 60),
    "power": lambda t, v: average_power_w(t, v, VDD, 0.0, 60 * UI),
    "duty_cycle": lambda t, v: duty_cycle(t, v, MID, 0.0, 60 * UI),
}


def garble(kind, t, v):
    t, v = t.copy(), v.copy()
    if kind == "empty":
        return np.array([]), np.array([])
    if kind == "missing":
        return None, v
    if kind == "single":
        return t[:1], v[:1]
    if kind == "nan value":
        v[len(v) // 2] = np.nan
    if kind == "infinite time":
        t[-1] = np.inf
    if kind == "unsorted":
        t[[10, 11]] = t[[11, 10]]
    if kind == "lengths":
        v = v[:-1]
    if kind == "two dimensional":
        return t[None, :], v[None, :]
    return t, v


GARBLES = ["empty", "missing", "single", "nan value", "infinite time", "unsorted", "lengths", "two dimensional"]


@pytest.mark.parametrize("name", CALLS)
def test_clean_waveform_is_accepted(name):
    bits = prbs7(64)
    CALLS[name](*nrz(bits * VDD))


@pytest.mark.parametrize("kind", GARBLES)
@pytest.mark.parametrize("name", CALLS)
def test_garbled_waveform_raises(name, kind):
    bits = prbs7(64)
    t, v = garble(kind, *nrz(bits * VDD))
    with pytest.raises(ValueError):
        CALLS[name](t, v)
