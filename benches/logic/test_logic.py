import json
import os
from dataclasses import replace
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer

from altstrobe.train import (CODE_PS, EDGE, FOLDER_VARIABLE, FROZEN, LINE, LINES, LOCK, MODE, MODE_OVERRIDE, MONITOR,
                             PI, READ_LATENCY_UI, TRACK, VOTES, line_word, match_entry, pi_word, prbs7_at, signed,
                             start, step_cycles, wrapped)
from model.lane import ByteLane, Codes
from scenarios import case_lane_setup, load, sampler_index, scenario

UI_S = 625e-12
PERIOD_S = 2 * UI_S
SEED = 1
CENTRE_LIMIT_CODES = 1.0
SHIFT_STEP_S = 10e-12
SHIFT_STEPS = 69
STEP_TOLERANCE = 0.10
TIMEOUT_SLACK_CYCLES = 16
VOTE_FLOOR = 64                   # a one-sided update of at least 128 votes sums to far more
RECORDS = Path(os.environ.get(FOLDER_VARIABLE, ".")) / "cases"
STEP_TIMEOUTS = load("step_timeouts")


# RECORDS
def record(name, checks, figures):
    """Write one case's checks and figures for the runner; a failed check is a listed miss, not an error."""
    RECORDS.mkdir(parents=True, exist_ok=True)
    checks = [(text, bool(ok)) for text, ok in checks]
    entry = {"name": name, "passed": all(ok for _, ok in checks), "checks": checks, "figures": figures}
    (RECORDS / f"{name}.json").write_text(json.dumps(entry, indent=1, default=float) + "\n")


def record_missed(names, reason):
    """Cases that follow a training which did not end cleanly are recorded as misses with the reason."""
    for name in names:
        record(name, [(reason, False)], {})


def case(name):
    """Setup numbers, parameters and scenario of a case file."""
    setup = load(name)
    params, lane_scenario = case_lane_setup(setup)
    return setup, params, lane_scenario


# FLAGS AND TRAINING TIME
def clean(flags):
    return (not flags["timeout"] and flags["fail_step"] == "" and flags["locked"] and not flags["no_strobe"]
            and not flags["over_range"] and not flags["deskew_fail"] and not any(flags["vref_fail"])
            and not any(flags["align_fail"]))


def flag_names(flags):
    names = [name for name in ("no_strobe", "over_range", "deskew_fail") if flags[name]]
    names += [name for name in ("vref_fail", "align_fail", "range_fail") if any(flags[name])]
    if flags["timeout"]:
        names.append("timeout")
    if flags["fail_step"]:
        names.append(f"failed in {flags['fail_step']}")
    return names


def step_timeout(step):
    return STEP_TIMEOUTS["step_cycles"].get(step, STEP_TIMEOUTS["default_cycles"])


def training_time(harness):
    """Cycles of each step of the trainings so far, and the check that each ended within its time-out. A step
    that times out is seen to end a cycle or two after its limit."""
    spans = step_cycles(harness.trace, harness.busy_trace, harness.cycle, harness.failures)
    over = [(step, cycles) for step, cycles in spans
            if step != "track" and cycles > step_timeout(step) + TIMEOUT_SLACK_CYCLES]
    check = ("every step ended within its own time-out", not over)
    return [[step, cycles] for step, cycles in spans], check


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


async def centre_errors(harness, params, scenario, codes):
    """Every bit's eye centre error in PI codes at the loop's mean track code."""
    mean_code = await mean_track_code(harness)
    nearest = int(round(mean_code))
    errors = [value - (mean_code - nearest)
              for value in window_errors(params, scenario, replace(codes, pi=nearest % 64))]
    return mean_code, errors


# TRAINING CASE
async def train_and_check(dut, name, params, scenario, expect_clean=True, extra=None, seed=SEED):
    lane = ByteLane(params, scenario, seed=seed)
    harness = await start(dut, lane)
    cycles = await harness.wait_done()
    result = await harness.results()
    codes = Codes(**result["codes"])
    flags = result["flags"]
    figures = dict(result["figures"])
    figures["training_cycles"] = cycles
    figures["codes"] = result["codes"]
    figures["slips"] = result["slips"]
    figures["flags"] = flags
    figures["step_cycles"], time_check = training_time(harness)
    checks = [time_check]
    RECORDS.mkdir(parents=True, exist_ok=True)
    (RECORDS / f"{name}_trace.json").write_text(json.dumps(harness.trace) + "\n")
    if expect_clean:
        checks.append(("trained with no flag and no time-out", clean(flags)))
        mean_code, errors = await centre_errors(harness, params, scenario, codes)
        figures["mean_track_code"] = round(mean_code, 2)
        figures["true_centre_error_ps"] = [round(value * CODE_PS, 1) for value in errors]
        checks.append(("every bit within one PI code of its eye centre",
                       all(abs(value) <= CENTRE_LIMIT_CODES for value in errors)))
        dq_model, edge_model = model_steps_ps(params)
        figures["model_dq_step_ps"] = round(dq_model, 2)
        figures["model_edge_step_ps"] = round(edge_model, 2)
        worst = max(abs(figures["dq_step_ps"] / dq_model - 1), abs(figures["edge_step_ps"] / edge_model - 1))
        figures["step_error_pct"] = round(100 * worst, 1)
        checks.append(("measured deskew steps within 10% of the model's", worst <= STEP_TOLERANCE))
        residual = residual_offsets_mv(params, scenario, codes)
        figures["residual_offset_mv"] = round(float(np.max(np.abs(residual))), 2)
        # code span over the last 256 cycles of strobe lock (16 updates at least)
        lock = [(cycle, code) for cycle, code, step in harness.trace if step == 3]
        recent = [wrapped(code - lock[-1][1]) for cycle, code in lock if cycle >= lock[-1][0] - 256] if lock else [0]
        figures["lock_dither_codes"] = max(recent) - min(recent)
    if extra is not None:
        checks += extra(flags, figures, params)
    record(name, checks, figures)
    return harness, params, result


async def train_case(dut, name, expect_clean=True, extra=None):
    setup, params, lane_scenario = case(name)
    return await train_and_check(dut, name, params, lane_scenario, expect_clean, extra, setup.get("seed", SEED))


# CORNERS
@cocotb.test()
async def corner_slow(dut):
    """Slow chip, a 0.3 UI byte, no table of the corner in the logic."""
    await train_case(dut, "corner_slow")


@cocotb.test()
async def corner_fast(dut):
    """Fast chip, a 0.3 UI byte, no table of the corner in the logic."""
    await train_case(dut, "corner_fast")


@cocotb.test()
async def stressed_byte(dut):
    """0.3 UI of skew and a 163 ps common offset at typ."""
    await train_case(dut, "stressed_byte")


@cocotb.test()
async def stressed_quiet_strobe(dut):
    """The model bench's stressed byte at typ: its DQS samplers' offsets are near zero, so the idle strobe
    between bursts reads noise that can match the burst pattern ahead of a burst."""
    await train_case(dut, "stressed_quiet_strobe")


# OUTLYING BIT
# Centring on the mean of the centres would push the one bit apart from the others past the end of its line.
@cocotb.test()
async def outlier_early_slow(dut):
    await train_case(dut, "outlier_early_slow")


@cocotb.test()
async def outlier_late_slow(dut):
    await train_case(dut, "outlier_late_slow")


@cocotb.test()
async def outlier_early_fast(dut):
    await train_case(dut, "outlier_early_fast")


@cocotb.test()
async def outlier_late_fast(dut):
    await train_case(dut, "outlier_late_fast")


# COMMON OFFSET AGAINST THE EDGE LINE
def flagged_over_range(flags, figures, params):
    return [("flagged over range", flags["over_range"] and any(flags["range_fail"])),
            ("training failed in the range check", flags["fail_step"] == "over_range"),
            ("no time-out flagged", not flags["timeout"])]


@cocotb.test()
async def common_offset_fast_8p0(dut):
    """163 ps of common offset at fast with lines of 8.0 ps a code: the edge line stops short and the DQ lines
    take the remainder."""
    await train_case(dut, "common_offset_fast_8p0")


@cocotb.test()
async def common_offset_fast_7p4(dut):
    """The same byte with lines of 7.4 ps a code, whose spread and remainder exceed the range."""
    await train_case(dut, "common_offset_fast_7p4", expect_clean=False, extra=flagged_over_range)


# TYPICAL CORNER AND WHAT FOLLOWS TRAINING
def set_offset(harness, offset, state):
    """Word offset in UIs: whole periods by the demux start rotation, the odd UI by the DRAM latency."""
    rotation = offset // 2
    change = 2 * (rotation - state["rotation"])
    if change > 0:
        harness.queue_dq = np.concatenate((np.zeros((LINES, change), dtype=np.int8), harness.queue_dq), axis=1)
        harness.queue_dqs = np.concatenate((np.zeros(change, dtype=np.int8), harness.queue_dqs))
        harness.queue_tag = np.concatenate((np.zeros(change, dtype=np.int32), harness.queue_tag))
    elif change < 0:
        harness.queue_dq = harness.queue_dq[:, -change:]
        harness.queue_dqs = harness.queue_dqs[-change:]
        harness.queue_tag = harness.queue_tag[-change:]
    state["rotation"] = rotation
    harness.rotation_ui = 2 * rotation
    harness.dram.latency = READ_LATENCY_UI + offset % 2


async def code_now(harness):
    return (await harness.status())["code"]


async def pulse(dut, name, gap):
    getattr(dut, name).value = 1
    await RisingEdge(dut.clk)
    getattr(dut, name).value = 0
    if gap > 1:
        await ClockCycles(dut.clk, gap - 1)


class TxWatch:
    """tx_dq and dq_oe at every ck200_tx rising edge while running."""

    def __init__(self, dut):
        self.dut = dut
        self.samples = []
        self.task = cocotb.start_soon(self.run())

    async def run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.ck200_tx)
            await ReadOnly()
            self.samples.append((int(dut.tx_dq.value), int(dut.dq_oe.value), int(dut.odt_on.value)))

    def stop(self):
        self.task.cancel()


def write_halves(word):
    """The two eight-bit words of every line that a 16-bit write word leaves as, on tx_dq's 64 bits."""
    low = sum(((word >> (16 * line)) & 0xFF) << (8 * line) for line in range(LINES))
    high = sum(((word >> (16 * line + 8)) & 0xFF) << (8 * line) for line in range(LINES))
    return low, high


async def write_words(dut, words):
    """Words written on consecutive clk cycles."""
    await RisingEdge(dut.clk)
    for word in words:
        dut.tx_word.value = word
        dut.user_write.value = 1
        await RisingEdge(dut.clk)
    dut.user_write.value = 0


def lane_at(params, scenario, offset_s, drift_s=0.0, seed=SEED):
    """A lane whose DQ and DQS are both offset_s later, so that a swap keeps the timing where drift left it."""
    moved = replace(scenario, common_offset_s=scenario.common_offset_s + offset_s,
                    dqs_offset_s=scenario.dqs_offset_s + offset_s, drift_s_per_period=drift_s)
    return ByteLane(params, moved, seed=seed)


async def stop_sequencer_stream(dut):
    """An idle sequencer drops its own read stream when the user side reads."""
    await pulse(dut, "user_read", 64)


async def bursts_after_training(dut, harness):
    """Isolated bursts right after the training, with the loop in the mode that the training left."""
    setup = load("bursts_after_training")
    lines = await harness.lines()
    slip_codes = [line["slip_code"] for line in lines]
    harness.tagging = True
    harness.recording = True
    await stop_sequencer_stream(dut)
    first_burst = len(harness.dram.burst_data)
    coverage = {}
    tally = {"matched": 0, "unmatched": 0, "idle_in_mask": 0}

    async def watch():
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            if not int(dut.rd_valid.value):
                continue
            kept = harness.handed_dq.shape[1]
            last = harness.handed_first + kept
            starts = range(max(harness.handed_first + 24, last - 192), last - 15, 8)
            data, window = int(dut.rd_data.value), int(dut.rd_window.value)
            entry = match_entry(harness.handed_dq, harness.handed_first, data, slip_codes, starts)
            if entry is None:
                tally["unmatched"] += 1
                continue
            tally["matched"] += 1
            tags = harness.handed_tag[entry - harness.handed_first:entry - harness.handed_first + 16]
            for sample, tag in enumerate(tags):
                inside = window >> sample & 1
                if tag > first_burst:
                    seen = coverage.setdefault(int(tag), [0, 0])
                    seen[0] += 1
                    seen[1] += inside
                elif inside and tag == 0:
                    tally["idle_in_mask"] += 1

    watcher = cocotb.start_soon(watch())
    start_code = harness.unwrapped
    largest = 0
    for _ in range(setup["bursts"]):
        await pulse(dut, "user_read", setup["cycles_between_bursts"])
        largest = max(largest, abs(harness.unwrapped - start_code))
    await ClockCycles(dut.clk, 64)
    watcher.cancel()
    harness.tagging = False
    harness.recording = False
    bursts = range(first_burst + 1, first_burst + setup["bursts"] + 1)
    covered = [coverage.get(number, [0, 0]) for number in bursts]
    whole = sum(1 for seen, inside in covered if seen == 8 and inside == 8)
    record("bursts_after_training", [
        ("every burst's eight strobe samples inside the read window", whole == len(bursts)),
        ("code within one code over the bursts", largest <= 1)],
        {"bursts": len(bursts), "bursts_covered_8_of_8": whole,
         "fewest_samples_covered": min(inside for _, inside in covered),
         "idle_samples_in_window": tally["idle_in_mask"], "entries_matched": tally["matched"],
         "entries_unmatched": tally["unmatched"], "largest_code_move": largest,
         "code_move": harness.unwrapped - start_code})


async def word_offsets_and_bursts(dut, harness):
    offsets_setup = load("word_offsets")
    bursts_setup = load("bursts_every_alignment")
    state = {"rotation": 0}
    offsets = []
    burst_codes = []
    for offset in range(offsets_setup["word_offsets"]):
        await harness.set_mode(FROZEN)
        set_offset(harness, offset, state)
        await harness.command(align=True)
        await harness.wait_done(offsets_setup["step_limit_cycles"])
        status = await harness.status()
        slips = [line["slip"] for line in await harness.lines()]
        flags = (await harness.results())["flags"]
        await harness.command(clear=True)
        await harness.cycles(offsets_setup["count_cycles"])
        errors = await harness.error_counts()
        bits = await harness.bit_count(0)
        # no_strobe is left out: only a whole training clears it, so it would carry one offset's failure on
        aligned = (not status["fail_step"] and not status["timeout"] and not any(flags["align_fail"])
                   and len(set(slips)) == 1 and sum(errors) == 0 and bits > 0)
        lock = await harness.read(LOCK)
        offsets.append({"offset": offset, "slip": slips[0], "gate": lock & 0xFF, "aligned": aligned,
                        "errors": sum(errors), "bits_line0": bits, "code": status["code"],
                        "flags": flag_names(flags)})
        if offset % 2 == 0:
            await harness.set_mode(TRACK)
            first = await code_now(harness)
            codes_seen = [first]
            for _ in range(bursts_setup["bursts_per_alignment"]):
                await pulse(dut, "user_read", bursts_setup["cycles_between_bursts"])
                codes_seen.append(int(dut.pi_code.value))
            burst_codes.append(max(abs(wrapped(code - first)) for code in codes_seen))
            await harness.set_mode(FROZEN)
    set_offset(harness, 0, state)
    await harness.command(align=True)
    await harness.wait_done(offsets_setup["step_limit_cycles"])
    record("word_offsets", [("all 16 word offsets aligned with no error", all(item["aligned"] for item in offsets))],
           {"offsets": offsets})
    record("bursts_every_alignment",
           [("code within one code over 1000 bursts with idle strobe between", max(burst_codes) <= 1)],
           {"bursts": bursts_setup["bursts_per_alignment"] * len(burst_codes), "largest_code_move": max(burst_codes),
            "by_alignment": burst_codes})


async def write_idle_read(dut, harness):
    setup = load("write_idle_read")
    await harness.set_mode(TRACK)
    word = int.from_bytes(bytes(setup["write_bytes"]), "little")
    watch = TxWatch(dut)
    await write_words(dut, [word])
    await ClockCycles(dut.clk, 4)
    watch.stop()
    low, high = write_halves(word)
    seen = [sample[0] for sample in watch.samples]
    written = any(seen[index] == low and seen[index + 1] == high for index in range(len(seen) - 1))
    await RisingEdge(dut.clk)
    before_idle = int(dut.pi_code.value)
    await ClockCycles(dut.clk, setup["idle_cycles"])
    after_idle = int(dut.pi_code.value)
    for _ in range(setup["reads"]):
        await pulse(dut, "user_read", setup["cycles_between_reads"])
    after_read = int(dut.pi_code.value)
    idle_move = wrapped(after_idle - before_idle)
    read_move = wrapped(after_read - before_idle)
    record("write_idle_read", [("write word reached the serialiser words", written),
                               ("code held over 600 idle cycles", idle_move == 0),
                               ("code within one code after the reads", abs(read_move) <= 1)],
           {"idle_code_move": idle_move, "read_code_move": read_move})


async def write_oe(dut, harness):
    """dq_oe over exactly the ck200_tx periods that carry a write's words, for one write and for two in a row."""
    setup = load("write_oe")
    words = [int.from_bytes(bytes(values), "little") for values in setup["write_bytes"]]
    checks, figures = [], {}
    for label, chosen in (("one_write", words[:1]), ("two_writes", words)):
        watch = TxWatch(dut)
        await ClockCycles(dut.clk, 2)
        await write_words(dut, chosen)
        await ClockCycles(dut.clk, setup["watch_ck200_cycles"] // 2)
        watch.stop()
        expected = [half for word in chosen for half in write_halves(word)]
        seen = [sample[0] for sample in watch.samples]
        enabled = [index for index, sample in enumerate(watch.samples) if sample[1]]
        starts = [index for index in range(len(seen) - len(expected) + 1)
                  if seen[index:index + len(expected)] == expected]
        carried = list(range(starts[0], starts[0] + len(expected))) if len(starts) == 1 else []
        odt = all(sample[2] == 1 - sample[1] for sample in watch.samples)
        checks += [(f"{label}: words on tx_dq in order", bool(carried)),
                   (f"{label}: dq_oe high over exactly the periods that carry them", bool(carried) and enabled == carried),
                   (f"{label}: odt_on the inverse of dq_oe", odt)]
        figures[label] = {"word_periods": carried, "oe_periods": enabled, "samples": len(seen)}
    record("write_oe", checks, figures)


async def monitor_mode(dut, harness, params, scenario):
    """Mode 3: the code holds while vote_sum follows the strobe, moved one way and then the other."""
    setup = load("monitor_mode")
    await harness.set_mode(MONITOR)
    mode_register = await harness.read(MODE)
    in_effect = (await harness.status())["mode"]
    shift_s = setup["strobe_shift_codes"] * CODE_PS * 1e-12
    held = harness.unwrapped
    votes = {}
    dut.user_stream.value = 1
    for label, offset_s in (("strobe_late", shift_s), ("strobe_early", -shift_s)):
        harness.set_lane(lane_at(params, scenario, offset_s, seed=SEED + 6))
        await harness.cycles(setup["stream_cycles"])
        votes[label] = [signed(await harness.read(VOTES), 32) for _ in range(4)]
    dut.user_stream.value = 0
    moved = harness.unwrapped - held
    harness.set_lane(lane_at(params, scenario, 0.0, seed=SEED + 7))
    await harness.set_mode(None)
    released = (await harness.status())["mode"]
    late, early = votes["strobe_late"], votes["strobe_early"]
    record("monitor_mode", [
        ("MODE reads back override and mode 3", mode_register & 7 == MODE_OVERRIDE | MONITOR),
        ("mode 3 in effect", in_effect == MONITOR),
        ("code held in mode 3 with the strobe moved", moved == 0),
        ("vote_sum one-sided with the strobe moved late", all(abs(value) >= VOTE_FLOOR for value in late)
         and len({np.sign(value) for value in late}) == 1),
        ("vote_sum one-sided the other way with the strobe moved early",
         all(abs(value) >= VOTE_FLOOR for value in early) and {np.sign(value) for value in early}
         == {-np.sign(late[0])})],
        {"mode_register": mode_register, "mode_in_effect": in_effect, "code_move": moved, "votes": votes,
         "mode_after_release": released})


async def counts_in_windows(dut, harness):
    """Error and bit counts stay still outside read windows and grow inside a read stream."""
    setup = load("counts_in_windows")
    await stop_sequencer_stream(dut)
    await harness.command(clear=True)
    await harness.cycles(setup["idle_cycles"])
    idle_errors = await harness.error_counts()
    idle_bits = [await harness.bit_count(line) for line in range(LINES)]
    dut.user_stream.value = 1
    await harness.cycles(setup["stream_cycles"])
    dut.user_stream.value = 0
    await harness.cycles(64)
    stream_bits = [await harness.bit_count(line) for line in range(LINES)]
    stream_errors = await harness.error_counts()
    await harness.cycles(setup["after_stream_cycles"])
    after_bits = [await harness.bit_count(line) for line in range(LINES)]
    after_errors = await harness.error_counts()
    record("counts_in_windows", [
        ("no bit counted while idle", not any(idle_bits)),
        ("no error counted while idle", not any(idle_errors)),
        ("bits counted inside the read stream", all(stream_bits)),
        ("counts still after the stream", after_bits == stream_bits and after_errors == stream_errors)],
        {"idle_bits": idle_bits, "idle_errors": idle_errors, "stream_bits": stream_bits,
         "stream_errors": stream_errors, "after_bits": after_bits})


async def track_drift(dut, harness, params, scenario):
    setup = load("track_drift")
    drift = setup["drift_ps_per_period"] * 1e-12
    await harness.set_mode(FROZEN)
    harness.set_lane(ByteLane(params, replace(scenario, drift_s_per_period=drift), seed=setup["seed"]))
    await harness.command(align=True)
    await harness.wait_done(6000)
    await harness.set_mode(TRACK)
    await harness.cycles(setup["settle_cycles"])
    await harness.command(clear=True)
    start_code = harness.unwrapped
    start_periods = harness.lane.period_count
    await harness.cycles(setup["count_cycles"])
    errors = await harness.error_counts()
    bits = await harness.bit_count(0)
    moved = harness.unwrapped - start_code
    expected = drift * (harness.lane.period_count - start_periods) / (CODE_PS * 1e-12)
    record("track_drift", [("no bit error while tracking", sum(errors) == 0 and bits > 0),
                           ("code followed the drift within two codes", abs(moved - expected) <= 2)],
           {"errors": errors, "bits_line0": bits, "code_move": moved, "drift_codes": round(expected, 2)})


async def frozen_hold(dut, harness):
    # a code step already under way when the loop freezes still completes
    setup = load("frozen_hold")
    await harness.set_mode(FROZEN)
    await harness.cycles(setup["freeze_cycles"])
    held = harness.unwrapped
    await harness.cycles(setup["hold_cycles"])
    record("frozen_hold", [("code unchanged for 1000 cycles of drift", harness.unwrapped == held)],
           {"code_move": harness.unwrapped - held})


TYPICAL_CHAIN = ("bursts_after_training", "word_offsets", "bursts_every_alignment", "write_idle_read", "write_oe",
                 "monitor_mode", "counts_in_windows", "track_drift", "frozen_hold")


@cocotb.test()
async def corner_typ(dut):
    """Typical chip; then bursts, word offsets, writes, monitor mode, counts, drift and frozen mode on it."""
    _, params, lane_scenario = case("corner_typ")
    harness, params, result = await train_and_check(dut, "corner_typ", params, lane_scenario)
    flags = result["flags"]
    if flags["timeout"] or flags["fail_step"]:
        record_missed(TYPICAL_CHAIN, "the corner_typ training ended")
        return
    await bursts_after_training(dut, harness)
    await word_offsets_and_bursts(dut, harness)
    await write_idle_read(dut, harness)
    await write_oe(dut, harness)
    await monitor_mode(dut, harness, params, lane_scenario)
    await counts_in_windows(dut, harness)
    await track_drift(dut, harness, params, lane_scenario)
    await frozen_hold(dut, harness)


# OVER RANGE
@cocotb.test()
async def over_range_typ(dut):
    await train_case(dut, "over_range_typ", expect_clean=False, extra=flagged_over_range)


@cocotb.test()
async def over_range_fast(dut):
    await train_case(dut, "over_range_fast", expect_clean=False, extra=flagged_over_range)


@cocotb.test()
async def over_range_slow(dut):
    """At slow the line spans about one UI, so the over-range byte is a bit skewed past one UI."""
    await train_case(dut, "over_range_slow", expect_clean=False, extra=flagged_over_range)


# STROBE FAULTS
async def no_strobe_case(dut, name):
    setup, params, lane_scenario = case(name)
    harness = await start(dut, ByteLane(params, lane_scenario, seed=setup["seed"]))
    cycles = await harness.wait_done(setup["limit_cycles"])
    result = await harness.results()
    spans, time_check = training_time(harness)
    record(name, [("flagged no strobe", result["flags"]["no_strobe"]), time_check],
           {"cycles": cycles, "fail_step": result["flags"]["fail_step"], "timeout": result["flags"]["timeout"],
            "step_cycles": spans})


@cocotb.test()
async def strobe_high(dut):
    await no_strobe_case(dut, "strobe_high")


@cocotb.test()
async def strobe_low(dut):
    await no_strobe_case(dut, "strobe_low")


@cocotb.test()
async def strobe_midpoint(dut):
    await no_strobe_case(dut, "strobe_midpoint")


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
    """PI code, and a DQS launch offset, that put the edge clock at line code 16 in the middle of the
    half-period zone.

    Both samplers read high in that zone, as they do in the dead zone at lock; the two are told apart a quarter
    period later, where the rising sampler reads low only half a period off. The zone is found over PI codes
    and edge line codes; the strobe is then launched later by the edge clock's distance from the zone's middle,
    so that a training, which starts with the edge line at 16, starts there. Returns the code, the offset in
    seconds and the zone's span in ps, or None."""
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
                inside.append(params.edge_phase_s[code] + params.edge_deskew_s[line])
    if not inside:
        return None
    middle = (min(inside) + max(inside)) / 2
    at_line = [params.edge_phase_s[code] + params.edge_deskew_s[16] for code in range(64)]
    code = min(range(64), key=lambda index: abs(at_line[index] - middle))
    return code, at_line[code] - middle, round((max(inside) - min(inside)) * 1e12, 1)


@cocotb.test()
async def strobe_half_period(dut):
    """A 52% strobe with the loop started in the zone half a period off, where the votes cancel."""
    setup, params, lane_scenario = case("strobe_half_period")
    start_point = zone_start(params, lane_scenario)
    checks = [("a half-period zone exists at 52% duty", start_point is not None)]
    figures = {"zone_start": start_point}
    if start_point is not None:
        code, offset_s, _ = start_point
        # The edge line sits at 16 from the start of training until centring, where the case ends, so the
        # strobe is launched where that line and the start code fall in the zone. Both samplers read high
        # there, so the read gate would find no burst and leave the zone by its quarter-period escape: the
        # gate runs with the strobe a quarter period later, and the zone's strobe is swapped in as lock starts.
        moved = replace(lane_scenario, dqs_offset_s=lane_scenario.dqs_offset_s + offset_s)
        gate_lane = replace(moved, dqs_offset_s=moved.dqs_offset_s + PERIOD_S / 4)
        zone = strobe_levels(params, moved, code)
        figures["start_levels"] = zone
        figures["strobe_offset_ps"] = round(offset_s * 1e12, 1)
        harness = await start(dut, ByteLane(params, gate_lane, seed=setup["seed"]), train=False, pi_start=code)
        dut.train_en.value = 1
        waited = 0
        while int(dut.train_step.value) < 3 and not int(dut.train_done.value) and waited < setup["limit_cycles"]:
            await harness.cycles(2)
            waited += 2
        harness.set_lane(ByteLane(params, moved, seed=setup["seed"]))
        lock_start = int(dut.pi_code.value)
        while int(dut.train_step.value) < 5 and not int(dut.train_done.value) and waited < setup["limit_cycles"]:
            await harness.cycles(64)
            waited += 64
        status = await harness.status()
        lock = await harness.read(LOCK)
        lock_code = (lock >> 8) & 63
        figures.update({"lock_start_code": lock_start, "lock_code": lock_code, "step_reached": status["step"],
                        "gate_samples": lock & 0xFF,
                        "codes_in_lock_and_check": [[cycle, code, step] for cycle, code, step in harness.trace
                                                    if step in (3, 4)][:48]})
        late = strobe_levels(params, moved, lock_code + 16)
        checks += [("the start code sits in the zone", zone == (1.0, 1.0)),
                   ("lock started at the start code", lock_start == code),
                   ("strobe check found the inverse and retried", status["retried"]),
                   ("locked on the rising strobe edge", late[0] == 1.0 and late[1] == 0.0),
                   ("no strobe flag", not status["no_strobe"]),
                   ("sequence went on to centring", status["step"] >= 5)]
    record("strobe_half_period", checks, figures)


# VREF SEARCH AND REGISTER WRITES
async def vref_flags_cleared(dut, harness, params, first_fail):
    """A search alone clears the sampler flags of the search before it."""
    setup = load("vref_flags_cleared")
    harness.set_lane(ByteLane(params, scenario(setup["scenario"]), seed=SEED + 1))
    await harness.command(vref=True)
    await harness.wait_done(setup["step_limit_cycles"])
    result = await harness.results()
    fail = result["flags"]["vref_fail"]
    record("vref_flags_cleared", [("the search before flagged a sampler", any(first_fail)),
                                  ("no sampler flagged after a clean search alone", not any(fail)),
                                  ("the search alone ended with no failure", not result["flags"]["fail_step"])],
           {"flagged_before": [index for index, bad in enumerate(first_fail) if bad],
            "flagged_after": [index for index, bad in enumerate(fail) if bad]})


async def writes_refused(dut, harness):
    """LINE, EDGE, PI and MODE writes while a search runs change nothing and set the refused flag, which a
    clear-counts write takes down; the same writes while idle take effect."""
    setup = load("writes_refused")
    line = setup["line"]
    before = await harness.committed_codes()
    status = await harness.status()
    mode_before = await harness.read(MODE)
    await harness.command(vref=True)
    await harness.cycles(64)
    busy = (await harness.status())["busy"]
    lane_before = int(dut.dq_deskew.value) >> (5 * line) & 31, int(dut.edge_deskew.value), int(dut.pi_code.value)
    await harness.write(LINE + line, line_word(**setup["line_codes"]))
    await harness.write(EDGE, setup["edge_code"])
    await harness.write(PI, pi_word(code=setup["pi_code"]))
    await harness.write(MODE, MODE_OVERRIDE | setup["mode"])
    await harness.cycles(16)
    lane_after = int(dut.dq_deskew.value) >> (5 * line) & 31, int(dut.edge_deskew.value), int(dut.pi_code.value)
    during = await harness.status()
    await harness.wait_done(setup["step_limit_cycles"])
    after = await harness.committed_codes()
    ended = await harness.status()
    mode_register = await harness.read(MODE)
    await harness.command(clear=True)
    cleared = await harness.status()

    # the same writes while idle
    idle_codes = setup["idle_line_codes"]
    await harness.write(LINE + line, line_word(**idle_codes))
    await harness.cycles(4)
    taken = await harness.committed_codes()
    lane_line = int(dut.dq_deskew.value) >> (5 * line) & 31
    idle = await harness.status()
    await harness.write(LINE + line, line_word(after["dq_deskew"][line], after["vref_a"][line], after["vref_b"][line],
                                               after["slips"][line]))
    unchanged = {name: before[name] for name in ("dq_deskew", "edge_deskew", "slips")}
    record("writes_refused", [
        ("the search was running", busy),
        ("lane codes and PI code unchanged by the writes", lane_before == lane_after),
        ("mode in effect unchanged", during["mode"] == status["mode"] and ended["mode"] == status["mode"]),
        ("MODE register unchanged", mode_register & 7 == mode_before & 7),
        ("refused flag set", during["refused"] and ended["refused"]),
        ("committed line, edge and slip codes as before the search",
         all(after[name] == value for name, value in unchanged.items())),
        ("a clear-counts write takes the refused flag down", not cleared["refused"]),
        ("a line write while idle takes effect and is not refused",
         taken["dq_deskew"][line] == idle_codes["deskew"] and taken["slips"][line] == idle_codes["slip"]
         and lane_line == idle_codes["deskew"] and not idle["refused"])],
        {"lane_before": lane_before, "lane_after": lane_after, "mode_before": status["mode"],
         "mode_during": during["mode"], "committed_after": after, "idle_write": taken["dq_deskew"][line]})


@cocotb.test()
async def vref_offsets(dut):
    """A 30 mV sampler offset trained within half a DAC step, and one beyond the DAC span flagged."""
    setup, params, lane_scenario = case("vref_offsets")
    trained, beyond = sampler_index(setup["trained_sampler"]), sampler_index(setup["out_of_span_sampler"])
    step_mv = params.dac_step_v * 1e3
    harness = await start(dut, ByteLane(params, lane_scenario, seed=setup["seed"]), train=False)
    await harness.command(vref=True)
    await harness.wait_done(setup["step_limit_cycles"])
    result = await harness.results()
    codes = Codes(**result["codes"])
    residual = residual_offsets_mv(params, lane_scenario, codes)
    others = [abs(value) for index, value in enumerate(residual) if index not in (trained, beyond)]
    record("vref_offsets", [
        ("30 mV offset trained within half a step", abs(residual[trained]) <= step_mv / 2),
        ("offset beyond the span flagged", result["flags"]["vref_fail"][beyond]),
        ("no other sampler flagged", sum(result["flags"]["vref_fail"]) == 1),
        ("other samplers within half a step", max(others) <= step_mv / 2)],
        {"residual_30mv_mv": round(float(residual[trained]), 2), "half_step_mv": round(step_mv / 2, 2),
         "largest_other_mv": round(max(others), 2), "vref_a": codes.vref_a, "vref_b": codes.vref_b})
    await vref_flags_cleared(dut, harness, params, result["flags"]["vref_fail"])
    await writes_refused(dut, harness)


# RECEIVE FIFO
async def fifo_sweep(dut, offsets_ps, settle_entries):
    """Words counted through the receive FIFO while the rx clock takes the given offset (ps) each cycle; the
    entries after the first few, and the FIFO error flag at the end."""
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
    # slip 0 on every line, so each line shows one entry whole
    for line in range(LINES):
        await harness.write(LINE + line, line_word(slip=0))
    entries = []
    for offset in offsets_ps:
        harness.rx_sweep_ps = offset
        await RisingEdge(dut.clk)
        await ReadOnly()
        if int(dut.rd_valid.value):
            data = int(dut.rd_data.value)
            entries.append(data & 0xFF | ((data >> 8) & 0xFF) << 8)
    pairs = [(value & 0xFF, value >> 8) for value in entries[settle_entries:]]
    steady = all(second == (first + 1) & 0xFF for first, second in pairs)
    steps = [(pairs[index + 1][0] - pairs[index][0]) & 0xFF for index in range(len(pairs) - 1)]
    await Timer(1, unit="ps")
    status = await harness.status()
    harness.running = False
    return pairs, steady and all(step == 2 for step in steps), status["fifo_error"]


@cocotb.test()
async def fifo_phase_sweep(dut):
    """Counting words through the receive FIFO while the rx clock phase sweeps two clk periods and back."""
    setup = load("fifo_phase_sweep")
    total, rate = setup["cycles"], setup["sweep_ps_per_cycle"]
    offsets = [rate * (cycle if cycle < total // 2 else total - cycle) for cycle in range(total)]
    pairs, in_order, error = await fifo_sweep(dut, offsets, setup["settle_entries"])
    record("fifo_phase_sweep", [("every entry two words on from the last", in_order),
                                ("no FIFO error", not error),
                                ("at least 4000 entries", len(pairs) >= 4000)],
           {"entries": len(pairs), "sweep_ps": rate * total / 2})


def ramp(first_ps, last_ps, rate_ps):
    steps = max(1, int(round(abs(last_ps - first_ps) / rate_ps)))
    return [first_ps + (last_ps - first_ps) * index / steps for index in range(steps)]


@cocotb.test()
async def fifo_phase_range(dut):
    """The receive clock moved later by the FIFO's designed range and back, and, from a fresh start, earlier by
    it and back, from each start phase. The 4-entry FIFO takes any later move and an earlier one of up to 5 ns
    below the latest phase since its reset, so each direction starts from reset."""
    setup = load("fifo_phase_range")
    rate, hold, move = setup["sweep_ps_per_cycle"], setup["hold_cycles"], setup["move_ns"] * 1e3
    checks, runs = [], []
    for direction, sign in (("later", 1), ("earlier", -1)):
        for phase_ns in setup["start_phases_ns"]:
            # The start phase is reached by a later move at the sweep's rate, so the FIFO's latest phase is the
            # start phase when the earlier sweep begins.
            first = phase_ns * 1e3
            offsets = ramp(0.0, first, rate) + [first] * hold + ramp(first, first + sign * move, rate)
            offsets += ramp(first + sign * move, first, rate) + [first] * hold
            pairs, in_order, error = await fifo_sweep(dut, offsets, setup["settle_entries"])
            label = f"{direction} from {phase_ns} ns"
            checks += [(f"{label}: every entry two words on from the last", in_order),
                       (f"{label}: no FIFO error", not error),
                       (f"{label}: an entry every cycle but a few", len(pairs) >= len(offsets) - 64)]
            runs.append({"direction": direction, "start_ns": phase_ns, "entries": len(pairs), "cycles": len(offsets),
                         "in_order": in_order, "fifo_error": error})
    record("fifo_phase_range", checks, {"move_ns": setup["move_ns"], "runs": runs})
