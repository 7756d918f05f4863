import numpy as np
import pytest
from scipy.special import ndtri

from model import eye
from model.lane import ByteLane, Codes, Scenario
from model.params import PERIOD_S, UI_S
from tests.test_model_lane import FLIGHT_S, LOW_V, SWING_V, ideal_parameters


def sharp_parameters(**changes):
    """The ideal lane with no noise and 2 ps rms jitter, a clean known answer for the eye."""
    return ideal_parameters(noise_rms_v=1e-6, **changes)


def centred_codes(params, instant=None):
    """PI code whose data clock sits at the middle of UI 0 after flight, deskew at 0."""
    instant = (FLIGHT_S + UI_S / 2) % PERIOD_S if instant is None else instant % PERIOD_S
    code = int(round(instant / (PERIOD_S / 64))) % 64
    return Codes(pi=code, dq_deskew=[0] * 8, edge_deskew=0, vref_a=[45] * 8, vref_b=[45] * 8)


# DISTRIBUTIONS

def test_isi_distribution_of_two_terms():
    grid, pdf = eye.isi_distribution(np.array([0.1, -0.05]))
    found = {round(value, 4): round(weight, 6) for value, weight in zip(grid, pdf) if weight > 1e-9}
    assert found == {-0.05: 0.25, 0.0: 0.25, 0.05: 0.25, 0.1: 0.25}


def test_isi_distribution_keeps_mass_and_spread():
    values = np.random.default_rng(1).normal(0.0, 0.01, 300)
    grid, pdf = eye.isi_distribution(values)
    assert pdf.sum() == pytest.approx(1.0, abs=1e-12)
    kept = values[np.abs(values) > eye.SMALLEST_CURSOR_V]
    assert np.sum(grid * pdf) == pytest.approx(kept.sum() / 2, abs=1e-9)
    spread = np.sqrt(np.sum(grid ** 2 * pdf) - np.sum(grid * pdf) ** 2)
    assert spread == pytest.approx(np.sqrt(np.sum(kept ** 2)) / 2, rel=1e-3)


def test_margins_in_both_orders():
    offsets = np.arange(-100, 101) * 1e-12
    rates = np.where((offsets > -30e-12) & (offsets < 60e-12), 1e-15, 1e-3)
    left, right, span = eye.margins(offsets, rates)
    assert 29e-12 < left < 31e-12 and 59e-12 < right < 61e-12
    left, right, _ = eye.margins(offsets, rates[::-1])
    assert 59e-12 < left < 61e-12 and 29e-12 < right < 31e-12
    assert eye.SamplerEye(0, "a", 60e-12, 30e-12, 90e-12).trained_width_s == pytest.approx(60e-12)
    assert eye.SamplerEye(0, "a", 30e-12, 60e-12, 90e-12).trained_width_s == pytest.approx(60e-12)


def test_margins_of_a_closed_eye_are_zero():
    offsets = np.arange(-10, 11) * 1e-12
    assert eye.margins(offsets, np.full(offsets.size, 1e-3)) == (0.0, 0.0, 0.0)


def test_margins_fail_when_the_sweep_is_too_short():
    offsets = np.arange(-10, 11) * 1e-12
    with pytest.raises(ValueError):
        eye.margins(offsets, np.full(offsets.size, 1e-20))


# STATISTICAL EYE

def test_ideal_channel_eye_is_a_ui_less_the_jitter():
    # a step over 2 ps: the rate is 0.5 beyond each UI boundary, so 2 ps rms of jitter takes
    # Q(1e-12 / 0.5) = 6.93 sigma off each side
    params = sharp_parameters()
    eyes = eye.sampler_eyes(params, Scenario(noise=False), centred_codes(params))
    expected = UI_S + 2 * ndtri(2e-12) * params.jitter_rms_s
    for found in eyes:
        assert found.span_s == pytest.approx(expected, abs=1.5e-12)


def test_duty_error_lengthens_even_uis_and_shortens_odd_ones():
    params = sharp_parameters()
    scenario = Scenario(duty_error=[0.1] * 8, noise=False)
    eyes = eye.sampler_eyes(params, scenario, centred_codes(params))
    jitter = -2 * ndtri(2e-12) * params.jitter_rms_s
    spans = sorted({round(found.span_s * 1e12) for found in eyes})
    assert spans[0] == pytest.approx((0.9 * UI_S - jitter) * 1e12, abs=2)
    assert spans[-1] == pytest.approx((1.1 * UI_S - jitter) * 1e12, abs=2)


def test_trained_width_reads_the_nearer_edge():
    # a clock 100 ps after the centre leaves 212 ps to the right edge, less the jitter
    params = sharp_parameters()
    codes = centred_codes(params, FLIGHT_S + UI_S / 2 + 100e-12)
    eyes = eye.sampler_eyes(params, Scenario(noise=False), codes)
    jitter = -ndtri(2e-12) * params.jitter_rms_s
    placed = (codes.pi * PERIOD_S / 64 - (FLIGHT_S + UI_S / 2)) % UI_S
    for found in eyes:
        assert found.right_s == pytest.approx(UI_S / 2 - placed - jitter, abs=1.5e-12)
        assert found.trained_width_s == pytest.approx(2 * found.right_s)


def test_reference_off_centre_narrows_a_slow_eye():
    # with a 100 ps ramp the eye at a reference near a level is narrower than at the middle
    time = np.arange(0.0, 3e-9, 2e-12)
    ramp = SWING_V * np.clip((time - FLIGHT_S) / 100e-12, 0.0, 1.0)
    params = sharp_parameters(victim_step_v=ramp.tolist())
    middle = LOW_V + SWING_V / 2
    dac = middle + 0.01 * (np.arange(64) - 32)
    params = sharp_parameters(victim_step_v=ramp.tolist(), dac_v=dac.tolist())
    spans = []
    for code in (32, 58):
        codes = centred_codes(params, FLIGHT_S + 50e-12 + UI_S / 2)
        codes.vref_a = [code] * 8
        spans.append(eye.sampler_eyes(params, Scenario(noise=False), codes)[0].span_s)
    assert spans[1] < spans[0] - 20e-12


def whole_sweep_margins(params, lane, line, phase, offsets):
    rates = eye.bit_error_rate(params, lane, line, phase, offsets)
    return eye.margins(offsets, eye.with_jitter(rates, eye.SWEEP_STEP_S, params.jitter_rms_s))


@pytest.mark.parametrize("late_s", [-150e-12, 0.0, 230e-12])
def test_outward_search_gives_the_whole_sweep_margins(late_s):
    # a slow ramp, a reference off the middle and a clock off the centre, so the two
    # sides close at different offsets and the search stops at a different block each side
    time = np.arange(0.0, 3e-9, 2e-12)
    ramp = SWING_V * np.clip((time - FLIGHT_S) / 150e-12, 0.0, 1.0)
    dac = LOW_V + SWING_V / 2 + 0.01 * (np.arange(64) - 32)
    params = ideal_parameters(victim_step_v=ramp.tolist(), dac_v=dac.tolist())
    codes = centred_codes(params, FLIGHT_S + UI_S / 2 + late_s)
    codes.vref_a = [40] * 8
    lane = ByteLane(params, Scenario(noise=False))
    lane.set_codes(codes)
    lane.apply_codes()
    offsets = np.arange(-UI_S, UI_S + eye.SWEEP_STEP_S / 2, eye.SWEEP_STEP_S)
    for phase in (0, 1):
        expected = whole_sweep_margins(params, lane, 3, phase, offsets)
        found = eye.sampler_margins(params, lane, 3, phase, offsets, block=16)
        assert found == expected
        assert found[2] > 0.2 * UI_S


def test_outward_search_of_a_closed_instant_is_zero():
    params = sharp_parameters()
    codes = centred_codes(params, FLIGHT_S)  # on the UI boundary
    lane = ByteLane(params, Scenario(noise=False))
    lane.set_codes(codes)
    lane.apply_codes()
    offsets = np.arange(-UI_S, UI_S + eye.SWEEP_STEP_S / 2, eye.SWEEP_STEP_S)
    assert eye.sampler_margins(params, lane, 0, 0, offsets) == (0.0, 0.0, 0.0)


# TRACK MODE

def test_track_shift_brings_the_edge_clock_onto_the_strobe():
    params = sharp_parameters()
    rising, falling = eye.strobe_crossings(params, Scenario(noise=False))
    # the step table rises over its 2 ps sample, so the crossing sits 1 ps early
    assert rising == pytest.approx(FLIGHT_S % PERIOD_S - 1e-12, abs=0.2e-12)
    assert (falling - rising) % PERIOD_S == pytest.approx(UI_S, abs=1e-12)
    # edge clock 30 ps late: the loop moves it 30 ps earlier
    late = Codes(pi=int(round((FLIGHT_S + 30e-12 + PERIOD_S / 4) % PERIOD_S / (PERIOD_S / 64))), edge_deskew=0)
    lane = ByteLane(params, Scenario(noise=False))
    lane.set_codes(late)
    lane.apply_codes()
    offset = (lane.clock[8, 0] - rising + PERIOD_S / 2) % PERIOD_S - PERIOD_S / 2
    assert eye.track_shift_s(params, Scenario(noise=False), late) == pytest.approx(-offset, abs=0.5e-12)


def test_track_shift_splits_a_strobe_duty_error():
    params = sharp_parameters()
    scenario = Scenario(dqs_duty=0.54, noise=False)
    rising, falling = eye.strobe_crossings(params, scenario)
    assert (falling - rising) % PERIOD_S == pytest.approx(0.54 * PERIOD_S, abs=1e-12)


# SCENARIOS

def test_stressed_scenario_has_the_stated_stress():
    scenario = eye.stressed_scenario()
    assert max(scenario.skew_s) - min(scenario.skew_s) == pytest.approx(0.3 * UI_S)
    assert sorted(set(scenario.duty_error)) == [-0.1, 0.1]
    assert scenario.dqs_duty == 0.52
    assert eye.stressed_scenario().skew_s == scenario.skew_s


def test_pad_waveform_of_the_ideal_channel_repeats_the_bits():
    params = sharp_parameters()
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1])
    instants = params.launch_s + FLIGHT_S + (np.arange(bits.size) + 0.5) * UI_S
    voltage = eye.pad_waveform(params, bits, np.zeros(8), np.zeros(8), instants)
    assert np.allclose(voltage, LOW_V + SWING_V * bits)
