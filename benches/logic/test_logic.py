import json
import os
from dataclasses import replace
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge

from altstrobe.train import (CODE_PS, CONTROL, EDGE, ERRORS, FOLDER_VARIABLE, LINES, READ_LATENCY_UI, STATUS,
                             prbs7_at, start)
from model.lane import ByteLane, Codes, Scenario
from model.params import Parameters

UI_S = 625e-12
SEED = 1
DQS_OFFSETS_V = (0.015, -0.015)    # opposite signs, so an idle strobe votes one way
CENTRE_LIMIT_CODES = 1.0
SHIFT_STEP_S = 10e-12
SHIFT_STEPS = 69
STEP_TOLERANCE = 0.10
RECORDS = Path(os.environ.get(FOLDER_VARIABLE, ".")) / "cases"


# RECORDS
def record(name, checks, figures):
    """Write one case's checks and figures for the runner; a failed check is a listed miss, not an error."""
    RECORDS.mkdir(parents=True, exist_ok=True)
    checks = [(text, bool(ok)) for text, ok in checks]
    entry = {"name": name, "passed": all(ok for _, ok in checks), "checks": checks, "figures": figures}
    (RECORDS / f"{name}.json").write_text(json.dumps(entry, indent=1, default=float) + "\n")


def scenario_with(**values):
    offsets = [0.0] * 16 + list(DQS_OFFSETS_V)
    base = Scenario(sampler_offset_v=offsets)
    return replace(base, **values)


def spread_skew(peak_to_peak_ui):
    """Per-bit skew spread evenly over peak_to_peak_ui, in a mixed order."""
    order = [3, 6, 0, 5, 2, 7, 1, 4]
    steps = np.linspace(-0.5, 0.5, LINES) * peak_to_peak_ui * UI_S
    return [float(steps[order[line]]) for line in range(LINES)]


# MODEL TRUTH
def window_errors(params, scenario, codes):
    """Each line's eye centre less its sampling instant, in PI codes, from a noiseless lane at the trained codes.

    The DQ data are moved against the clocks through the common offset, outwards from zero in 10 ps steps, and
    every decision is compared with the bit sent at the alignment found at zero. Inside the eye nothing differs;
    past either edge the samplers read the neighbouring UI, so the eye's edges are where differences start."""
    sent = prbs7_at(0, 320)
    dqs = (np.arange(64) % 2 == 0).astype(int)

    # Every lane is held at the latency of the earliest shift. A lane left to work out its own gains a
    # period part way out (near -265 ps at slow), and that jump reads as an eye edge.
    earliest = replace(scenario, noise=False, common_offset_s=scenario.common_offset_s - SHIFT_STEPS * SHIFT_STEP_S)
    latency = ByteLane(params, earliest, seed=SEED).latency_periods

    def decisions(shift):
        lane = ByteLane(params, replace(scenario, noise=False, common_offset_s=scenario.common_offset_s + shift),
                        seed=SEED, latency_periods=latency)
        lane.set_codes(codes)
        chunks = [lane.step(np.tile(sent[64 * chunk:64 * chunk + 64], (LINES, 1)), dqs)[0] for chunk in range(5)]
        return np.concatenate(chunks[1:], axis=1)   # decisions of UIs 64..319, less the lane's latency

    first = decisions(0.0)
    lags = []
    for line in range(LINES):
        mismatches = [np.count_nonzero(first[line, 16:] != sent[64 + 16 - lag:320 - lag]) for lag in range(16)]
        lags.append(int(np.argmin(mismatches)))

    def wrong(shift):
        stream = decisions(shift)
        return [np.count_nonzero(stream[line, 16:] != sent[64 + 16 - lags[line]:320 - lags[line]]) > 0
                for line in range(LINES)]

    edges = {}
    for side in (-1, 1):
        found = [None] * LINES
        for step in range(1, SHIFT_STEPS + 1):
            shift = side * step * SHIFT_STEP_S
            for line, bad in enumerate(wrong(shift)):
                if bad and found[line] is None:
                    found[line] = shift - side * SHIFT_STEP_S / 2
            if all(value is not None for value in found):
                break
        edges[side] = found
    result = []
    for line in range(LINES):
        low, high = edges[-1][line], edges[1][line]
        if low is None or high is None:
            result.append(float("nan"))
        else:
            result.append(float(-(low + high) / 2 / (CODE_PS * 1e-12)))
    return result


def residual_offsets_mv(params, scenario, codes):
    """Trip point of every DQ sampler at its trained code against the idle pad."""
    dac = np.asarray(params.dac_v)
    offsets = np.asarray(scenario.sampler_offset_v[:16]).reshape(LINES, 2)
    trips = np.stack((dac[codes.vref_a], dac[codes.vref_b]), axis=1) + offsets
    return ((trips - params.midpoint_v) * 1e3).ravel()


def model_steps_ps(params):
    return params.deskew_s[-1] / 31 * 1e12, params.edge_deskew_s[-1] / 31 * 1e12


async def mean_track_code(harness, samples=256):
    """The PI code in track mode toggles between neighbours; its mean is where the clocks sit."""
    first = harness.unwrapped
    total = 0
    for _ in range(samples):
        await ClockCycles(harness.dut.clk, 4)
        total += harness.unwrapped - first
    return (first + total / samples) % 64


# TRAINING CASE
async def train_and_check(dut, name, corner, scenario, expect_clean=True, extra=None):
    params = Parameters.nominal(corner)
    lane = ByteLane(params, scenario, seed=SEED)
    harness = await start(dut, lane)
    cycles = await harness.wait_done()
    result = await harness.results()
    codes = Codes(**result["codes"])
    flags = result["flags"]
    figures = dict(result["figures"])
    figures["logic_centre_error_ps"] = figures.pop("centre_error_ps")
    figures["training_cycles"] = cycles
    figures["codes"] = result["codes"]
    figures["slips"] = result["slips"]
    figures["flags"] = flags
    checks = []
    mean_code = await mean_track_code(harness) if not flags["timeout"] else float(codes.pi)
    figures["mean_track_code"] = round(mean_code, 2)
    RECORDS.mkdir(parents=True, exist_ok=True)
    (RECORDS / f"{name}_trace.json").write_text(json.dumps(harness.trace) + "\n")
    if expect_clean:
        clean = (flags["timeout"] == "" and flags["locked"] and not flags["no_strobe"] and not flags["over_range"]
                 and not flags["deskew_fail"] and not any(flags["vref_fail"]) and not any(flags["align_fail"]))
        checks.append(("trained with no flag and no time-out", clean))
        nearest = int(round(mean_code))
        errors = [value - (mean_code - nearest)
                  for value in window_errors(params, scenario, replace(codes, pi=nearest % 64))]
        figures["true_centre_error_ps"] = [round(value * CODE_PS, 1) for value in errors]
        checks.append(("every bit within one PI code of its eye centre",
                       all(abs(value) <= CENTRE_LIMIT_CODES for value in errors)))
        dq_model, edge_model = model_steps_ps(params)
        figures["model_dq_step_ps"] = round(dq_model, 2)
        figures["model_edge_step_ps"] = round(edge_model, 2)
        steps = figures["dq_step_ps"] + [figures["edge_step_ps"]]
        worst = max(abs(step / reference - 1) for step, reference in zip(steps, [dq_model] * LINES + [edge_model]))
        figures["step_error_pct"] = round(100 * worst, 1)
        checks.append(("measured deskew steps within 10% of the model's", worst <= STEP_TOLERANCE))
        residual = residual_offsets_mv(params, scenario, codes)
        figures["residual_offset_mv"] = round(float(np.max(np.abs(residual))), 2)
        # code span over the last 256 cycles of strobe lock (16 updates at least)
        lock = [(cycle, code) for cycle, code, step in harness.trace if step == 3]
        recent = [(code - lock[-1][1] + 32) % 64 - 32 for cycle, code in lock if cycle >= lock[-1][0] - 256] if lock else [0]
        figures["lock_dither_codes"] = max(recent) - min(recent)
    if extra is not None:
        checks += extra(flags, figures, params)
    record(name, checks, figures)
    return harness, params, result


# CORNERS
@cocotb.test()
async def corner_slow(dut):
    """Slow chip, a 0.3 UI byte, no table of the corner in the logic."""
    await train_and_check(dut, "corner_slow", "slow", scenario_with(skew_s=spread_skew(0.3)))


@cocotb.test()
async def corner_fast(dut):
    """Fast chip, a 0.3 UI byte, no table of the corner in the logic."""
    await train_and_check(dut, "corner_fast", "fast", scenario_with(skew_s=spread_skew(0.3)))


@cocotb.test()
async def stressed_byte(dut):
    """0.3 UI of skew and a 163 ps common offset at typ."""
    await train_and_check(dut, "stressed_byte", "typ",
                          scenario_with(skew_s=spread_skew(0.3), common_offset_s=163e-12))


# TYPICAL CORNER AND WHAT FOLLOWS TRAINING
async def control(harness, start_vref=False, start_align=False, clear=False, mode=None):
    value = int(start_vref) << 1 | int(start_align) << 2 | int(clear) << 3
    if mode is not None:
        value |= 1 << 5 | mode << 6
    await harness.write(CONTROL, value)


def set_offset(harness, offset, state):
    """Word offset in UIs: whole periods by the demux start rotation, the odd UI by the DRAM latency."""
    rotation = offset // 2
    change = 2 * (rotation - state["rotation"])
    if change > 0:
        harness.queue_dq = np.concatenate((np.zeros((LINES, change), dtype=np.int8), harness.queue_dq), axis=1)
        harness.queue_dqs = np.concatenate((np.zeros(change, dtype=np.int8), harness.queue_dqs))
    elif change < 0:
        harness.queue_dq = harness.queue_dq[:, -change:]
        harness.queue_dqs = harness.queue_dqs[-change:]
    state["rotation"] = rotation
    harness.rotation_ui = 2 * rotation
    harness.dram.latency = READ_LATENCY_UI + offset % 2


async def error_counts(harness):
    return [await harness.read(ERRORS + line) & 0xFFFF for line in range(LINES)]


async def code_now(harness):
    return (await harness.read(STATUS) >> 16) & 63


@cocotb.test()
async def corner_typ(dut):
    """Typical chip; then word offsets, bursts, write-idle-read, drift and frozen mode on the trained byte."""
    scenario = scenario_with()
    harness, params, result = await train_and_check(dut, "corner_typ", "typ", scenario)
    if result["flags"]["timeout"]:
        return

    # WORD OFFSETS AND BURSTS AT EVERY ALIGNMENT
    state = {"rotation": 0}
    offsets = []
    burst_codes = []
    for offset in range(16):
        await control(harness, mode=0)
        set_offset(harness, offset, state)
        await control(harness, start_align=True, mode=0)
        await harness.wait_done(6000)
        status = await harness.read(STATUS)
        slips = [(await harness.read(0x08 + line) >> 24) & 15 for line in range(LINES)]
        await control(harness, clear=True, mode=0)
        await harness.cycles(32)
        errors = await error_counts(harness)
        aligned = not (status >> 7 & 1) and (status >> 12 & 15) == 0 and len(set(slips)) == 1 and sum(errors) == 0
        lock = await harness.read(0x05)
        offsets.append({"offset": offset, "slip": slips[0], "gate": lock & 0xFF, "aligned": aligned,
                        "errors": sum(errors), "code": (status >> 16) & 63})
        if offset % 2 == 0:
            await control(harness, mode=2)
            first = await code_now(harness)
            codes_seen = [first]
            for _ in range(125):
                dut.user_read.value = 1
                await RisingEdge(dut.clk)
                dut.user_read.value = 0
                await RisingEdge(dut.clk)
                codes_seen.append(int(dut.pi_code.value))
            spread = [((code - first + 32) % 64) - 32 for code in codes_seen]
            burst_codes.append(max(abs(value) for value in spread))
            await control(harness, mode=0)
    await control(harness, mode=0)
    set_offset(harness, 0, state)
    await control(harness, start_align=True, mode=0)
    await harness.wait_done(6000)
    record("word_offsets", [("all 16 word offsets aligned with no error", all(item["aligned"] for item in offsets))],
           {"offsets": offsets})
    record("bursts_every_alignment",
           [("code within one code over 1000 bursts with idle strobe between", max(burst_codes) <= 1)],
           {"bursts": 125 * len(burst_codes), "largest_code_move": max(burst_codes), "by_alignment": burst_codes})

    # WRITE, IDLE, READ
    await control(harness, mode=2)
    word = int.from_bytes(bytes(range(1, 17)), "little")
    dut.tx_word.value = word
    dut.user_write.value = 1
    await RisingEdge(dut.clk)
    dut.user_write.value = 0
    seen = []
    for _ in range(6):
        await RisingEdge(dut.ck200_tx)
        await ReadOnly()
        seen.append(int(dut.tx_dq.value))
    low = sum(((word >> (16 * line)) & 0xFF) << (8 * line) for line in range(LINES))
    high = sum(((word >> (16 * line + 8)) & 0xFF) << (8 * line) for line in range(LINES))
    written = any(seen[index] == low and seen[index + 1] == high for index in range(len(seen) - 1))
    await RisingEdge(dut.clk)
    before_idle = int(dut.pi_code.value)
    await ClockCycles(dut.clk, 600)
    after_idle = int(dut.pi_code.value)
    for _ in range(32):
        dut.user_read.value = 1
        await RisingEdge(dut.clk)
        dut.user_read.value = 0
        await ClockCycles(dut.clk, 3)
    after_read = int(dut.pi_code.value)
    idle_move = ((after_idle - before_idle + 32) % 64) - 32
    read_move = ((after_read - before_idle + 32) % 64) - 32
    record("write_idle_read", [("write word reached the serialiser words", written),
                               ("code held over 600 idle cycles", idle_move == 0),
                               ("code within one code after the reads", abs(read_move) <= 1)],
           {"idle_code_move": idle_move, "read_code_move": read_move})

    # TRACK THROUGH SLOW DRIFT
    drift = 0.008e-12
    await control(harness, mode=0)
    harness.set_lane(ByteLane(params, replace(scenario, drift_s_per_period=drift), seed=SEED + 1))
    await control(harness, start_align=True, mode=0)
    await harness.wait_done(6000)
    await control(harness, mode=2)
    await harness.cycles(500)
    await control(harness, clear=True, mode=2)
    start_code = harness.unwrapped
    start_periods = harness.lane.period_count
    await harness.cycles(2000)
    errors = await error_counts(harness)
    bits = await harness.read(0x06)
    moved = harness.unwrapped - start_code
    expected = drift * (harness.lane.period_count - start_periods) / (CODE_PS * 1e-12)
    record("track_drift", [("no bit error while tracking", sum(errors) == 0 and bits > 0),
                           ("code followed the drift within two codes", abs(moved - expected) <= 2)],
           {"errors": errors, "bits_line0": bits, "code_move": moved, "drift_codes": round(expected, 2)})

    # FROZEN
    # a code step already under way when the loop freezes still completes
    await control(harness, mode=0)
    await harness.cycles(16)
    held = harness.unwrapped
    await harness.cycles(1000)
    record("frozen_hold", [("code unchanged for 1000 cycles of drift", harness.unwrapped == held)],
           {"code_move": harness.unwrapped - held})


# OVER RANGE
def over_range_skew(params, share):
    """Two bits skewed apart by `share` of the line's range, the rest centred."""
    reach = params.deskew_s[-1] * share / 2
    skew = [0.0] * LINES
    skew[2], skew[5] = -reach, reach
    return skew


def flagged_over_range(flags, figures, params):
    return [("flagged over range", flags["over_range"] and any(flags["range_fail"])),
            ("the range check timed out", flags["timeout"] == "over_range")]


@cocotb.test()
async def over_range_typ(dut):
    params = Parameters.nominal("typ")
    await train_and_check(dut, "over_range_typ", "typ", scenario_with(skew_s=over_range_skew(params, 1.25)),
                          expect_clean=False, extra=flagged_over_range)


@cocotb.test()
async def over_range_fast(dut):
    params = Parameters.nominal("fast")
    await train_and_check(dut, "over_range_fast", "fast", scenario_with(skew_s=over_range_skew(params, 1.25)),
                          expect_clean=False, extra=flagged_over_range)


@cocotb.test()
async def over_range_slow(dut):
    """At slow the line spans about one UI, so the over-range byte is a bit skewed past one UI."""
    skew = [0.0] * LINES
    skew[4] = 1.1 * UI_S
    await train_and_check(dut, "over_range_slow", "slow", scenario_with(skew_s=skew),
                          expect_clean=False, extra=flagged_over_range)


# STROBE FAULTS
async def no_strobe_case(dut, name, mode, offsets):
    params = Parameters.nominal("typ")
    scenario = Scenario(dqs_mode=mode, sampler_offset_v=[0.0] * 16 + list(offsets))
    harness = await start(dut, ByteLane(params, scenario, seed=SEED))
    cycles = await harness.wait_done(8000)
    result = await harness.results()
    record(name, [("flagged no strobe", result["flags"]["no_strobe"])],
           {"cycles": cycles, "timeout": result["flags"]["timeout"]})


@cocotb.test()
async def strobe_high(dut):
    await no_strobe_case(dut, "strobe_high", "high", (0.0, 0.0))


@cocotb.test()
async def strobe_low(dut):
    await no_strobe_case(dut, "strobe_low", "low", (0.0, 0.0))


@cocotb.test()
async def strobe_midpoint(dut):
    await no_strobe_case(dut, "strobe_midpoint", "mid", (0.02, -0.02))


# HALF-PERIOD ZONE
def strobe_levels(params, scenario, code, edge_line=16):
    """Share of ones at the rising and the falling strobe sampler, noiseless, at one PI code and edge line."""
    lane = ByteLane(params, replace(scenario, noise=False), seed=SEED)
    lane.set_codes(Codes(pi=code % 64, edge_deskew=edge_line))
    dqs = (np.arange(64) % 2 == 0).astype(int)
    lane.step(np.zeros((LINES, 64), dtype=int), dqs)
    _, strobe = lane.step(np.zeros((LINES, 64), dtype=int), dqs)
    return strobe[0::2].mean(), strobe[1::2].mean()


def zone_start(params, scenario):
    """PI code and edge line code that put the edge clock in the middle of the half-period zone.

    Both samplers read high in that zone, as they do in the dead zone at lock; the two are told apart a quarter
    period later, where the rising sampler reads low only half a period off. Returns the code, the line code and
    the span in ps of the noiseless points found inside the zone, or None."""
    levels = [strobe_levels(params, scenario, code) for code in range(64)]
    candidates = set()
    for code in range(64):
        rising, falling = levels[code]
        if rising == 1.0 and falling < 1.0 and levels[(code + 1) % 64][1] == 1.0:
            candidates.update({(code - 1) % 64, code, (code + 1) % 64})
    inside = []
    for code in sorted(candidates):
        for line in range(32):
            if (strobe_levels(params, scenario, code, line) == (1.0, 1.0)
                    and strobe_levels(params, scenario, code + 16, line)[0] == 0.0):
                inside.append((params.edge_phase_s[code] + params.edge_deskew_s[line], code, line))
    if not inside:
        return None
    low = min(item[0] for item in inside)
    high = max(item[0] for item in inside)
    best = min(inside, key=lambda item: abs(item[0] - (low + high) / 2))
    return best[1], best[2], round((high - low) * 1e12, 1)


@cocotb.test()
async def strobe_half_period(dut):
    """A 52% strobe with the loop started in the zone half a period off, where the votes cancel."""
    params = Parameters.nominal("typ")
    scenario = scenario_with(dqs_duty=0.52)
    start_point = zone_start(params, scenario)
    checks = [("a half-period zone exists at 52% duty", start_point is not None)]
    figures = {"zone_start": start_point}
    if start_point is not None:
        code, line, _ = start_point
        harness = await start(dut, ByteLane(params, scenario, seed=SEED), train=False, pi_start=code)
        # the edge line is held by its override register until centring, where the case ends
        await harness.write(EDGE, line)
        await harness.write(CONTROL, 1 << 4)
        dut.train_en.value = 1
        waited = 0
        while int(dut.train_step.value) < 5 and not int(dut.train_done.value) and waited < 12000:
            await harness.cycles(64)
            waited += 64
        status = await harness.read(STATUS)
        lock = await harness.read(0x05)
        lock_code = (lock >> 8) & 63
        figures.update({"lock_code": lock_code, "step_reached": status & 15})
        late = strobe_levels(params, scenario, lock_code + 16, line)
        checks += [("strobe check found the inverse and retried", bool(status >> 11 & 1)),
                   ("locked on the rising strobe edge", late[0] == 1.0 and late[1] == 0.0),
                   ("no strobe flag", not (status >> 7 & 1)),
                   ("sequence went on to centring", (status & 15) >= 5)]
    record("strobe_half_period", checks, figures)


# VREF SEARCH
@cocotb.test()
async def vref_offsets(dut):
    """A 30 mV sampler offset trained within half a DAC step, and one beyond the DAC span flagged."""
    params = Parameters.nominal("typ")
    step_mv = params.dac_step_v * 1e3
    offsets = [0.0] * 18
    offsets[4] = 0.030
    offsets[9] = 0.250
    scenario = Scenario(sampler_offset_v=offsets)
    harness = await start(dut, ByteLane(params, scenario, seed=SEED), train=False)
    await control(harness, start_vref=True)
    await harness.wait_done(6000)
    result = await harness.results()
    codes = Codes(**result["codes"])
    residual = residual_offsets_mv(params, scenario, codes)
    others = [abs(value) for index, value in enumerate(residual) if index not in (4, 9)]
    record("vref_offsets", [
        ("30 mV offset trained within half a step", abs(residual[4]) <= step_mv / 2),
        ("offset beyond the span flagged", result["flags"]["vref_fail"][9]),
        ("no other sampler flagged", sum(result["flags"]["vref_fail"]) == 1),
        ("other samplers within half a step", max(others) <= step_mv / 2)],
        {"residual_30mv_mv": round(float(residual[4]), 2), "half_step_mv": round(step_mv / 2, 2),
         "largest_other_mv": round(max(others), 2), "vref_a": codes.vref_a, "vref_b": codes.vref_b})


# RECEIVE FIFO
@cocotb.test()
async def fifo_phase_sweep(dut):
    """Counting words through the receive FIFO while the rx clock phase sweeps two clk periods and back."""
    count = {"word": 0}

    def words():
        value = 0
        for half in range(2):
            index = count["word"] & 0xFFFF
            word = sum((index & 0xFF) << (8 * line) for line in range(LINES)) | ((index >> 8) << 64)
            value |= word << (72 * half)
            count["word"] += 1
        return value

    harness = await start(dut, None, train=False, bypass=words)
    entries = []
    total = 4200
    sweep_rate = 10.0   # ps a cycle
    for cycle in range(total):
        harness.rx_sweep_ps = sweep_rate * (cycle if cycle < total // 2 else total - cycle)
        await RisingEdge(dut.clk)
        await ReadOnly()
        if int(dut.rd_valid.value):
            data = int(dut.rd_data.value)
            entries.append(data & 0xFF | ((data >> 8) & 0xFF) << 8)
    pairs = [(value & 0xFF, value >> 8) for value in entries[16:]]
    steady = all(second == (first + 1) & 0xFF for first, second in pairs)
    steps = [(pairs[index + 1][0] - pairs[index][0]) & 0xFF for index in range(len(pairs) - 1)]
    status = await harness.read(STATUS)
    record("fifo_phase_sweep", [("every entry two words on from the last", steady and all(step == 2 for step in steps)),
                                ("no FIFO error", not (status >> 10 & 1)),
                                ("at least 4000 entries", len(pairs) >= 4000)],
           {"entries": len(pairs), "sweep_ps": sweep_rate * total / 2})

