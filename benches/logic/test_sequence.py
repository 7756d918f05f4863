from dataclasses import replace

import cocotb
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer

from altstrobe.train import (BITS, CODE_PS, CONTROL, EDGE, LINE, LINES, LOCK, PERIOD_PS, PI_CODES, STATUS,
                             TRAINING_CYCLES, start)
from model.lane import ByteLane
from model.params import Parameters
from test_logic import SEED, UI_S, error_counts, over_range_skew, record, scenario_with

LOCK_PHASES = 64                  # DQS launch steps over one period, 19.5 ps apart
LOCK_WINDOW = 16                  # loop updates that declare lock
LOCK_TIMEOUT = 4096               # the step's own time-out, clk cycles
DRIFT_S = 0.008e-12               # as in track_drift
DRIFT_CYCLES = 1500
SETTLE_CYCLES = 300
ERROR_CYCLES = 1000
RESET_DELAY_LIMIT = 64            # clk cycles into a step before the reset
FLAG_NO_STROBE, FLAG_LOCKED = 0, 7


# REGISTER ACCESS
async def command(harness, train=False, vref=False, align=False, clear=False, mode=None):
    """Write the control register; mode, when given, is written with the mode override bit."""
    value = int(train) | int(vref) << 1 | int(align) << 2 | int(clear) << 3
    if mode is not None:
        value |= 1 << 5 | mode << 6
    await harness.write(CONTROL, value)


async def codes_in_effect(harness):
    lines = [await harness.read(LINE + line) for line in range(LINES)]
    edge = await harness.read(EDGE)
    return {"dq_deskew": [value & 31 for value in lines], "edge_deskew": edge & 31,
            "vref_a": [(value >> 8) & 63 for value in lines], "vref_b": [(value >> 16) & 63 for value in lines]}


def port_flags(dut):
    return int(dut.flags.value)


# CODE COMPARISONS
def wrapped(value):
    return (value + PI_CODES // 2) % PI_CODES - PI_CODES // 2


def largest_difference(first, second):
    """Largest difference of any code between two sets of codes, the PI code taken the short way round."""
    worst = abs(wrapped(first["pi"] - second["pi"])) if "pi" in first and "pi" in second else 0
    for name in ("dq_deskew", "vref_a", "vref_b"):
        worst = max([worst] + [abs(a - b) for a, b in zip(first[name], second[name])])
    return max(worst, abs(first["edge_deskew"] - second["edge_deskew"]))


def clean(flags):
    return (flags["timeout"] == "" and flags["locked"] and not flags["no_strobe"] and not flags["over_range"]
            and not flags["deskew_fail"] and not any(flags["vref_fail"]) and not any(flags["align_fail"]))


def flag_names(flags):
    names = [name for name in ("no_strobe", "over_range", "deskew_fail") if flags[name]]
    names += [name for name in ("vref_fail", "align_fail", "range_fail") if any(flags[name])]
    if flags["timeout"]:
        names.append(f"timeout in {flags['timeout']}")
    return names


async def stop(harness):
    """Stop a harness before the next one starts on the same testbench."""
    harness.running = False
    await ClockCycles(harness.dut.clk, 2)


# STROBE LOCK AT EVERY LAUNCH PHASE
def spread(codes):
    """Peak-to-peak of codes taken modulo 64, relative to the last."""
    if not codes:
        return None
    moves = [wrapped(code - codes[-1]) for code in codes]
    return max(moves) - min(moves)


async def lock_run(dut, params, offset_s):
    """Train from reset until lock is declared or the lock step times out; codes at every loop update."""
    harness = await start(dut, ByteLane(params, scenario_with(dqs_offset_s=offset_s), seed=SEED))
    update = dut.u_top.u_cdr_loop.update
    codes = []

    async def watch():
        while True:
            await RisingEdge(update)
            await ReadOnly()
            if int(dut.train_step.value) == 3:
                codes.append(int(dut.pi_code.value))

    watcher = cocotb.start_soon(watch())
    waited = 0
    while waited < 2 * LOCK_TIMEOUT:
        await ClockCycles(dut.clk, 16)
        waited += 16
        if int(dut.train_step.value) > 3 or int(dut.train_done.value):
            break
    watcher.cancel()
    flags = port_flags(dut)
    locked = bool(flags >> FLAG_LOCKED & 1)
    result = {"offset_ps": round(offset_s * 1e12, 1), "locked": locked,
              "code": (await harness.read(LOCK) >> 8) & 63 if locked else None,
              "peak_to_peak": spread(codes[-LOCK_WINDOW:]), "updates": len(codes),
              "no_strobe": bool(flags >> FLAG_NO_STROBE & 1), "window": codes[-LOCK_WINDOW:]}
    await stop(harness)
    return result


@cocotb.test()
async def lock_every_phase(dut):
    """DQS launch swept over one period in 19.5 ps steps at each corner, each phase trained from reset to lock."""
    checks = []
    figures = {}
    for corner in ("typ", "slow", "fast"):
        params = Parameters.nominal(corner)
        runs = []
        for phase in range(LOCK_PHASES):
            offset_s = (phase - LOCK_PHASES // 2) * PERIOD_PS / LOCK_PHASES * 1e-12
            runs.append(await lock_run(dut, params, offset_s))
        missed = [run["offset_ps"] for run in runs if not run["locked"]]
        at_wrap = [run for run in runs if run["window"] and {0, 63} <= set(run["window"])]
        checks.append((f"lock declared at all {LOCK_PHASES} phases at {corner}", not missed))
        checks.append((f"lock windows across the 63-to-0 wrap swept at {corner}", bool(at_wrap)))
        locked = [run["peak_to_peak"] for run in runs if run["locked"]]
        figures[f"{corner}_lock_codes"] = [run["code"] for run in runs]
        figures[f"{corner}_peak_to_peak_codes"] = [run["peak_to_peak"] for run in runs]
        figures[f"{corner}_worst_peak_to_peak_codes"] = max(locked) if locked else None
        figures[f"{corner}_missed_offsets_ps"] = missed
        figures[f"{corner}_missed_windows"] = [run["window"] for run in runs if not run["locked"]]
        figures[f"{corner}_wrap_phases"] = len(at_wrap)
    figures["offsets_ps"] = [round((phase - LOCK_PHASES // 2) * PERIOD_PS / LOCK_PHASES, 1)
                             for phase in range(LOCK_PHASES)]
    record("lock_every_phase", checks, figures)


# TRAINING
async def train(harness, limit=TRAINING_CYCLES):
    cycles = await harness.wait_done(limit)
    result = await harness.results()
    result["cycles"] = cycles
    return result


def step_entries(trace):
    """First cycle of every step in a harness trace."""
    entries = {}
    for cycle, _, step in trace:
        entries.setdefault(step, cycle)
    return entries


def lane_at(params, scenario, offset_s, drift_s=0.0, seed=SEED):
    """A lane whose DQ and DQS are both offset_s later, so that a swap keeps the timing where drift left it."""
    moved = replace(scenario, common_offset_s=scenario.common_offset_s + offset_s,
                    dqs_offset_s=scenario.dqs_offset_s + offset_s, drift_s_per_period=drift_s)
    return ByteLane(params, moved, seed=seed)


async def mean_code(harness, samples=32):
    """The loop's unwrapped code averaged over 128 cycles, as track mode toggles between neighbours."""
    total = 0
    for _ in range(samples):
        await harness.cycles(4)
        total += harness.unwrapped
    return total / samples


async def follow_drift(harness, params, scenario, offset_s, drift_s, mode):
    """Drift the lane from offset_s for a while; the loop's code move against the drift, and the errors.

    The lane is then left still where the loop has got to, so that a loop that failed to follow does not
    start the next step a few codes off."""
    harness.set_lane(lane_at(params, scenario, offset_s, drift_s, seed=SEED + 1))
    swapped = harness.unwrapped
    await harness.cycles(SETTLE_CYCLES)
    await command(harness, clear=True, mode=mode)
    first_period = harness.lane.period_count
    first = await mean_code(harness)
    await harness.cycles(DRIFT_CYCLES)
    last_period = harness.lane.period_count
    last = await mean_code(harness)
    errors = await error_counts(harness)
    bits = await harness.read(BITS)
    moved = last - first
    expected = drift_s * (last_period - first_period) / (CODE_PS * 1e-12)
    stream = harness.dram.stream_start is not None and harness.dram.stream_stop is None
    offset_s += (harness.unwrapped - swapped) * CODE_PS * 1e-12
    harness.set_lane(lane_at(params, scenario, offset_s, seed=SEED + 2))
    followed = sum(errors) == 0 and bits > 0 and abs(moved - expected) <= 2
    return followed, {"code_move": round(moved, 2), "drift_codes": round(expected, 2), "errors": sum(errors),
                      "bits": bits, "stream_running": stream}, offset_s


# PARTIAL STEPS, RETRAINING AND RESET, ON ONE TYPICAL BYTE
@cocotb.test()
async def mode_partial_steps(dut):
    """A typical training, then partial steps with and without the mode override, a failed training,
    a retraining with the override written back, and a reset in every step."""
    params = Parameters.nominal("typ")
    scenario = scenario_with()
    harness = await start(dut, ByteLane(params, scenario, seed=SEED))
    first = await train(harness)
    reference = dict(first["codes"])
    timeline = step_entries(harness.trace)
    mode_read = (await harness.read(STATUS) >> 22) & 3

    # PARTIAL STEPS
    # The testbench re-bases its lane where the PI code passes between 31 and 32, and a code toggling there
    # costs a few bit errors that are none of the logic's. Drift is therefore turned towards code 0.
    checks = [("first training clean", clean(first["flags"]))]
    figures = {"first_flags": flag_names(first["flags"]), "mode_after_training": mode_read}
    offset_s = 0.0
    for name, vref, align in (("vref", True, False), ("align", False, True)):
        for mode in (None, 2):
            label = f"{name}_{'track_override' if mode is not None else 'no_override'}"
            await command(harness, vref=vref, align=align, mode=mode)
            cycles = await harness.wait_done(8000)
            result = await harness.results()
            mode_after = (await harness.read(STATUS) >> 22) & 3
            flags = result["flags"]
            ended = not flags["timeout"] and not any(flags["vref_fail"]) and not any(flags["align_fail"])
            drift_s = DRIFT_S if harness.lane.unwrapped_pi < 0 else -DRIFT_S
            followed, drift, offset_s = await follow_drift(harness, params, scenario, offset_s, drift_s, mode)
            checks.append((f"{label}: step ended with no flag", ended))
            checks.append((f"{label}: loop tracked the drift after it with no bit error", followed))
            figures[label] = {"cycles": cycles, "flags": flag_names(flags), "mode_after_step": mode_after, **drift}
    record("mode_partial_steps", checks, figures)

    # FAILED TRAINING
    # An over-range byte fails in step 8, after centring and the Vref search have moved every line and
    # reference.
    harness.set_lane(lane_at(params, scenario, 0.0, seed=SEED + 3))
    await command(harness)
    await harness.cycles(SETTLE_CYCLES)
    before = await codes_in_effect(harness)
    harness.set_lane(ByteLane(params, replace(scenario, skew_s=over_range_skew(params, 1.25)), seed=SEED + 4))
    await command(harness, train=True)
    failed = await train(harness)
    after = await codes_in_effect(harness)
    moved = {name: [index for index, (a, b) in enumerate(zip(before[name], after[name])) if a != b]
             for name in ("dq_deskew", "vref_a", "vref_b")}

    # RETRAINING WITH THE OVERRIDE WRITTEN BACK
    harness.set_lane(lane_at(params, scenario, 0.0, seed=SEED + 5))
    await command(harness, mode=mode_read)
    await harness.cycles(SETTLE_CYCLES)
    await command(harness, train=True, mode=mode_read)
    second = await train(harness)
    difference = largest_difference(second["codes"], reference)
    record("retrain_with_override", [
        ("retraining with the track override trained with no flag", clean(second["flags"])),
        ("retrained codes within one code of the first training", difference <= 1),
        ("training of an over-range byte failed", not clean(failed["flags"])),
        ("failed training left the lines and references it found",
         before == after)],
        {"mode_written_back": mode_read, "retrain_flags": flag_names(second["flags"]),
         "retrain_codes": second["codes"], "first_codes": reference, "largest_code_difference": difference,
         "failed_flags": flag_names(failed["flags"]), "codes_before_failure": before,
         "codes_after_failure": after, "lines_moved": moved["dq_deskew"],
         "references_moved": sorted(set(moved["vref_a"]) | set(moved["vref_b"])),
         "edge_moved": before["edge_deskew"] != after["edge_deskew"]})
    await stop(harness)

    # RESET IN EVERY STEP
    await reset_every_step(dut, params, scenario, reference, timeline)


async def reset_pulse(dut):
    dut.rst_n.value = 0
    await Timer(20, unit="ns")
    dut.rst_n.value = 1


async def reset_every_step(dut, params, scenario, reference, timeline):
    """Reset with train_en held in step 1 of a training, in step 2 of the retraining that follows and so on,
    then a training from reset to the end."""
    harness = await start(dut, ByteLane(params, scenario, seed=SEED))
    strobe_flags = []

    async def watch():
        while True:
            await dut.flags.value_change
            await ReadOnly()
            if int(dut.flags.value) >> FLAG_NO_STROBE & 1:
                strobe_flags.append(harness.cycle)

    watcher = cocotb.start_soon(watch())
    # A training that ended early is started again by the next reset, so the chain goes on.
    resets = []
    for step in range(1, 9):
        length = timeline.get(step + 1, timeline.get(9, 0)) - timeline.get(step, 0)
        delay = max(1, min(RESET_DELAY_LIMIT, 3 * length // 4))
        waited = 0
        while int(dut.train_step.value) != step and not int(dut.train_done.value) and waited < TRAINING_CYCLES:
            await ClockCycles(dut.clk, 2)
            waited += 2
        reached = int(dut.train_step.value) == step and not int(dut.train_done.value)
        if reached:
            await ClockCycles(dut.clk, delay)
            reached = int(dut.train_step.value) == step
        entry = {"step": step, "reached": reached, "cycles_to_step": waited, "delay": delay,
                 "flags": port_flags(dut) & 0x7F}
        if not reached:
            entry["ended_in_step"] = int(dut.train_step.value)
        resets.append(entry)
        await reset_pulse(dut)
    last = await train(harness)
    watcher.cancel()
    difference = largest_difference(last["codes"], reference)
    checks = [(f"retraining after the reset in step {entry['step'] - 1} reached step {entry['step']} with no flag",
               entry["reached"] and entry["flags"] == 0) for entry in resets[1:]]
    checks.insert(0, ("first training reached step 1", resets[0]["reached"]))
    checks += [("training after the reset in step 8 ended with no flag", clean(last["flags"])),
               ("its codes within one code of the reference training", difference <= 1),
               ("no_strobe flag never set", not strobe_flags)]
    record("reset_every_step", checks,
           {"resets": resets, "final_flags": flag_names(last["flags"]), "final_codes": last["codes"],
            "largest_code_difference": difference, "final_cycles": last["cycles"],
            "no_strobe_at_cycles": strobe_flags[:8]})
    await stop(harness)


# LINE RANGE EDGE
def measured_reach_ps(steps_ps, line):
    """How late one line's bit can be against the others with the steps the logic measured: its line adds 15
    steps above the middle code and every other line takes 16 away."""
    return 15 * steps_ps[line] + 16 * min(step for index, step in enumerate(steps_ps) if index != line)


async def range_edge(dut, name, corner, line=4):
    """One bit skewed a line step inside the line range that the logic measures, then a step outside. The
    range is read from a first training with the bit skewed by the model's range, because the measured steps
    lie a few percent from the model's and at fast one step is 3% of the range."""
    params = Parameters.nominal(corner)
    checks = []
    figures = {"model_range_ps": round(params.deskew_s[-1] * 1e12, 1),
               "model_step_ps": round(params.deskew_s[-1] / 31 * 1e12, 2), "skewed_line": line}
    skew = [0.0] * LINES
    skew[line] = params.deskew_s[-1]
    harness = await start(dut, ByteLane(params, scenario_with(skew_s=skew), seed=SEED))
    result = await train(harness)
    await stop(harness)
    measured = result["figures"]["dq_step_ps"]
    reach_s = measured_reach_ps(measured, line) * 1e-12
    step_s = measured[line] * 1e-12
    figures["calibration"] = {"flags": flag_names(result["flags"]), "dq_step_ps": measured,
                              "logic_reach_ps": round(reach_s * 1e12, 1)}
    for label, skew_s in (("inside", reach_s - step_s), ("outside", reach_s + step_s)):
        skew = [0.0] * LINES
        skew[line] = skew_s
        harness = await start(dut, ByteLane(params, scenario_with(skew_s=skew), seed=SEED))
        centred = []

        async def watch():
            previous = int(dut.train_step.value)
            while True:
                await dut.train_step.value_change
                await ReadOnly()
                step = int(dut.train_step.value)
                if previous == 5 and step != 5:
                    word = int(dut.dq_deskew.value)
                    centred.append([(word >> (5 * index)) & 31 for index in range(LINES)])
                previous = step

        watcher = cocotb.start_soon(watch())
        result = await train(harness)
        watcher.cancel()
        flags = result["flags"]
        codes = result["codes"]
        slips = result["slips"]
        measured = result["figures"]["dq_step_ps"]
        row = {"skew_ps": round(skew_s * 1e12, 1), "flags": flag_names(flags), "cycles": result["cycles"],
               "range_fail_lines": [index for index, bad in enumerate(flags["range_fail"]) if bad],
               "logic_reach_ps": round(measured_reach_ps(measured, line), 1),
               "centred_codes": centred[-1] if centred else None, "dq_deskew": codes["dq_deskew"], "slips": slips}
        if label == "inside":
            await command(harness, clear=True)
            await harness.cycles(ERROR_CYCLES)
            errors = await error_counts(harness)
            bits = await harness.read(BITS)
            others = [slips[index] for index in range(LINES) if index != line]
            whole_ui = round(skew_s / UI_S)
            row.update({"errors": errors, "bits_line0": bits, "whole_ui": whole_ui})
            checks += [("one step inside: trained with no flag", clean(flags)),
                       ("one step inside: no bit error after training", sum(errors) == 0 and bits > 0),
                       ("one step inside: skewed line kept the code centring gave it",
                        bool(centred) and centred[-1][line] == codes["dq_deskew"][line]),
                       ("one step inside: skewed bit's slip takes its whole UIs of skew",
                        len(set(others)) == 1 and abs(slips[line] - others[0]) == whole_ui)]
        else:
            checks.append(("one step outside: flagged over range", flags["over_range"] and any(flags["range_fail"])))
        figures[label] = row
        await stop(harness)
    record(name, checks, figures)


@cocotb.test()
async def range_edge_slow(dut):
    await range_edge(dut, "range_edge_slow", "slow")


@cocotb.test()
async def range_edge_fast(dut):
    await range_edge(dut, "range_edge_fast", "fast")
