from dataclasses import replace

import cocotb
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer

from altstrobe.train import (CODE_PS, LINES, LOCK, PERIOD_PS, READ_LATENCY_UI, STEP_NAMES, TRAINING_CYCLES, start,
                             wrapped)
from model.lane import ByteLane, Codes
from model.params import Parameters
from scenarios import load, over_range_skew, scenario
from test_logic import (CENTRE_LIMIT_CODES, SEED, UI_S, case, centre_errors, clean, flag_names, lane_at, record,
                        record_missed, training_time)

LINE_CODES_SPAN = 31             # line codes from one end of a line to the other
LOCK_WINDOW = 16                  # loop updates that declare lock
LOCK_TIMEOUT = 4096               # the step's own time-out, clk cycles
FLAG_NO_STROBE, FLAG_LOCKED = 0, 7
STEP_NUMBERS = {name: number for number, name in STEP_NAMES.items() if name}


def port_flags(dut):
    return int(dut.flags.value)


def largest_difference(first, second):
    """Largest difference of any code between two sets of codes, the PI code taken the short way round."""
    worst = abs(wrapped(first["pi"] - second["pi"])) if "pi" in first and "pi" in second else 0
    for name in ("dq_deskew", "vref_a", "vref_b"):
        worst = max([worst] + [abs(a - b) for a, b in zip(first[name], second[name])])
    return max(worst, abs(first["edge_deskew"] - second["edge_deskew"]))


async def stop(harness):
    """Stop a harness before the next one starts on the same testbench."""
    harness.running = False
    await ClockCycles(harness.dut.clk, 2)


async def command(harness, train=False, vref=False, align=False, clear=False, mode=None):
    """The mode override (None releases it) written while idle, then the control pulses."""
    await harness.set_mode(mode)
    if train or vref or align or clear:
        await harness.command(train=train, vref=vref, align=align, clear=clear)


# STROBE LOCK AT EVERY LAUNCH PHASE
def spread(codes):
    """Peak-to-peak of codes taken modulo 64, relative to the last."""
    if not codes:
        return None
    moves = [wrapped(code - codes[-1]) for code in codes]
    return max(moves) - min(moves)


async def lock_run(dut, params, lane_scenario, offset_s, seed):
    """Train from reset until lock is declared or the lock step times out; codes at every loop update."""
    lane = ByteLane(params, replace(lane_scenario, dqs_offset_s=offset_s), seed=seed)
    harness = await start(dut, lane)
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
    setup = load("lock_every_phase")
    phases = setup["launch_phases"]
    checks = []
    figures = {}
    for corner in setup["corners"]:
        params = Parameters.nominal(corner)
        lane_scenario = scenario(setup["scenario"])
        runs = []
        for phase in range(phases):
            offset_s = (phase - phases // 2) * PERIOD_PS / phases * 1e-12
            runs.append(await lock_run(dut, params, lane_scenario, offset_s, setup["seed"]))
        missed = [run["offset_ps"] for run in runs if not run["locked"]]
        at_wrap = [run for run in runs if run["window"] and {0, 63} <= set(run["window"])]
        checks.append((f"lock declared at all {phases} phases at {corner}", not missed))
        checks.append((f"lock windows across the 63-to-0 wrap swept at {corner}", bool(at_wrap)))
        locked = [run["peak_to_peak"] for run in runs if run["locked"]]
        figures[f"{corner}_lock_codes"] = [run["code"] for run in runs]
        figures[f"{corner}_peak_to_peak_codes"] = [run["peak_to_peak"] for run in runs]
        figures[f"{corner}_worst_peak_to_peak_codes"] = max(locked) if locked else None
        figures[f"{corner}_missed_offsets_ps"] = missed
        figures[f"{corner}_missed_windows"] = [run["window"] for run in runs if not run["locked"]]
        figures[f"{corner}_wrap_phases"] = len(at_wrap)
    figures["offsets_ps"] = [round((phase - phases // 2) * PERIOD_PS / phases, 1) for phase in range(phases)]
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


async def mean_code(harness, samples=32):
    """The loop's unwrapped code averaged over 128 cycles, as track mode toggles between neighbours."""
    total = 0
    for _ in range(samples):
        await harness.cycles(4)
        total += harness.unwrapped
    return total / samples


async def follow_drift(harness, params, lane_scenario, offset_s, drift_s, mode, setup):
    """Drift the lane from offset_s for a while; the loop's code move against the drift, and the errors.

    The lane is then left still where the loop has got to, so that a loop that failed to follow does not
    start the next step a few codes off."""
    harness.set_lane(lane_at(params, lane_scenario, offset_s, drift_s, seed=SEED + 1))
    swapped = harness.unwrapped
    await harness.cycles(setup["settle_cycles"])
    await command(harness, clear=True, mode=mode)
    first_period = harness.lane.period_count
    first = await mean_code(harness)
    await harness.cycles(setup["drift_cycles"])
    last_period = harness.lane.period_count
    last = await mean_code(harness)
    errors = await harness.error_counts()
    bits = await harness.bit_count(0)
    moved = last - first
    expected = drift_s * (last_period - first_period) / (CODE_PS * 1e-12)
    stream = harness.dram.stream_start is not None and harness.dram.stream_stop is None
    offset_s += (harness.unwrapped - swapped) * CODE_PS * 1e-12
    harness.set_lane(lane_at(params, lane_scenario, offset_s, seed=SEED + 2))
    followed = sum(errors) == 0 and bits > 0 and abs(moved - expected) <= 2
    return followed, {"code_move": round(moved, 2), "drift_codes": round(expected, 2), "errors": sum(errors),
                      "bits": bits, "stream_running": stream}, offset_s


# PARTIAL STEPS, RETRAINING AND RESET, ON ONE TYPICAL BYTE
@cocotb.test()
async def mode_partial_steps(dut):
    """A typical training, then partial steps with and without the mode override, a failed training,
    a retraining with the override written back, and a reset in every step."""
    setup, params, lane_scenario = case("mode_partial_steps")
    drift_setup = {"settle_cycles": setup["settle_cycles"], "drift_cycles": setup["drift_cycles"]}
    drift = setup["drift_ps_per_period"] * 1e-12
    harness = await start(dut, ByteLane(params, lane_scenario, seed=setup["seed"]))
    first = await train(harness)
    reference = dict(first["codes"])
    timeline = step_entries(harness.trace)
    mode_read = (await harness.status())["mode"]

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
            mode_after = (await harness.status())["mode"]
            flags = result["flags"]
            ended = (not flags["timeout"] and not flags["fail_step"] and not any(flags["vref_fail"])
                     and not any(flags["align_fail"]))
            drift_s = drift if harness.lane.unwrapped_pi < 0 else -drift
            followed, moved, offset_s = await follow_drift(harness, params, lane_scenario, offset_s, drift_s, mode,
                                                           drift_setup)
            checks.append((f"{label}: step ended with no flag", ended))
            checks.append((f"{label}: loop tracked the drift after it with no bit error", followed))
            figures[label] = {"cycles": cycles, "flags": flag_names(flags), "mode_after_step": mode_after, **moved}
    record("mode_partial_steps", checks, figures)

    # FAILED TRAINING
    # An over-range byte fails in step 8, after centring and the Vref search have moved every line and
    # reference.
    retrain = load("retrain_with_override")
    harness.set_lane(lane_at(params, lane_scenario, 0.0, seed=SEED + 3))
    await command(harness)
    await harness.cycles(retrain["settle_cycles"])
    before = await harness.committed_codes()
    harness.set_lane(ByteLane(params, replace(lane_scenario, skew_s=over_range_skew(params, retrain["over_range"])),
                              seed=SEED + 4))
    await command(harness, train=True)
    failed = await train(harness)
    after = await harness.committed_codes()
    moved = {name: [index for index, (a, b) in enumerate(zip(before[name], after[name])) if a != b]
             for name in ("dq_deskew", "vref_a", "vref_b")}

    # RETRAINING WITH THE OVERRIDE WRITTEN BACK
    harness.set_lane(lane_at(params, lane_scenario, 0.0, seed=SEED + 5))
    await command(harness, mode=mode_read)
    await harness.cycles(retrain["settle_cycles"])
    await command(harness, train=True, mode=mode_read)
    second = await train(harness)
    difference = largest_difference(second["codes"], reference)
    spans, time_check = training_time(harness)
    record("retrain_with_override", [
        ("retraining with the track override trained with no flag", clean(second["flags"])),
        ("retrained codes within one code of the first training", difference <= 1),
        ("training of an over-range byte failed", not clean(failed["flags"])),
        ("failed training left the lines and references it found", before == after),
        time_check],
        {"mode_written_back": mode_read, "retrain_flags": flag_names(second["flags"]),
         "retrain_codes": second["codes"], "first_codes": reference, "largest_code_difference": difference,
         "failed_flags": flag_names(failed["flags"]), "codes_before_failure": before,
         "codes_after_failure": after, "lines_moved": moved["dq_deskew"],
         "references_moved": sorted(set(moved["vref_a"]) | set(moved["vref_b"])),
         "edge_moved": before["edge_deskew"] != after["edge_deskew"], "step_cycles": spans})
    await stop(harness)

    # RESET IN EVERY STEP
    await reset_every_step(dut, params, lane_scenario, reference, timeline)


async def reset_pulse(dut):
    dut.rst_n.value = 0
    await Timer(20, unit="ns")
    dut.rst_n.value = 1


async def reset_every_step(dut, params, lane_scenario, reference, timeline):
    """Reset with train_en held in step 1 of a training, in step 2 of the retraining that follows and so on,
    then a training from reset to the end."""
    setup = load("reset_every_step")
    harness = await start(dut, ByteLane(params, lane_scenario, seed=SEED))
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
        delay = max(1, min(setup["delay_limit_cycles"], 3 * length // 4))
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
def measured_reach_ps(step_ps):
    """How far one bit can sit from the others with the line step the logic measured: its line at one end of
    the range and every other line at the other."""
    return LINE_CODES_SPAN * step_ps


async def calibrate_reach(dut, params, lane_scenario, line, seed):
    """The line range that the logic measures, from a training with the bit skewed by the model's range,
    because the measured step lies a few percent from the model's and at fast one step is 3% of the range."""
    skew = [0.0] * LINES
    skew[line] = params.deskew_s[-1]
    harness = await start(dut, ByteLane(params, replace(lane_scenario, skew_s=skew), seed=seed))
    result = await train(harness)
    await stop(harness)
    step_ps = result["figures"]["dq_step_ps"]
    return measured_reach_ps(step_ps) * 1e-12, step_ps * 1e-12, {
        "flags": flag_names(result["flags"]), "dq_step_ps": step_ps,
        "logic_reach_ps": round(measured_reach_ps(step_ps), 1)}


async def edge_training(dut, params, lane_scenario, line, skew_s, seed, rotation=0, latency_ui=READ_LATENCY_UI):
    """A training with one bit skewed by skew_s; the flags, codes, slips and the codes that centring gave."""
    skew = [0.0] * LINES
    skew[line] = skew_s
    harness = await start(dut, ByteLane(params, replace(lane_scenario, skew_s=skew), seed=seed), rotation=rotation,
                          latency_ui=latency_ui)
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
    spans, time_check = training_time(harness)
    row = {"skew_ps": round(skew_s * 1e12, 1), "flags": flag_names(flags), "cycles": result["cycles"],
           "range_fail_lines": [index for index, bad in enumerate(flags["range_fail"]) if bad],
           "logic_reach_ps": round(measured_reach_ps(result["figures"]["dq_step_ps"]), 1),
           "centred_codes": centred[-1] if centred else None, "dq_deskew": result["codes"]["dq_deskew"],
           "slips": result["slips"], "step_cycles": spans}
    return harness, result, centred, row, time_check


async def range_edge(dut, name):
    """One bit skewed a line step inside the line range that the logic measures, then a step outside."""
    setup, params, lane_scenario = case(name)
    line = setup["skewed_line"]
    checks = []
    figures = {"model_range_ps": round(params.deskew_s[-1] * 1e12, 1),
               "model_step_ps": round(params.deskew_s[-1] / 31 * 1e12, 2), "skewed_line": line}
    reach_s, step_s, figures["calibration"] = await calibrate_reach(dut, params, lane_scenario, line, setup["seed"])
    for label, skew_s in (("inside", reach_s - step_s), ("outside", reach_s + step_s)):
        harness, result, centred, row, time_check = await edge_training(dut, params, lane_scenario, line, skew_s,
                                                                        setup["seed"])
        flags, codes, slips = result["flags"], result["codes"], result["slips"]
        checks.append((f"one step {label}: {time_check[0]}", time_check[1]))
        if label == "inside":
            await harness.command(clear=True)
            await harness.cycles(setup["error_cycles"])
            errors = await harness.error_counts()
            bits = await harness.bit_count(0)
            others = [slips[index] for index in range(LINES) if index != line]
            whole_ui = round(skew_s / UI_S)
            skewed = replace(lane_scenario, skew_s=[skew_s if index == line else 0.0 for index in range(LINES)])
            _, centre = await centre_errors(harness, params, skewed, Codes(**codes))
            row.update({"errors": errors, "bits_line0": bits, "whole_ui": whole_ui,
                        "true_centre_error_ps": [round(value * CODE_PS, 1) for value in centre]})
            checks += [("one step inside: trained with no flag", clean(flags)),
                       ("one step inside: no bit error after training", sum(errors) == 0 and bits > 0),
                       ("one step inside: skewed line kept the code centring gave it",
                        bool(centred) and centred[-1][line] == codes["dq_deskew"][line]),
                       ("one step inside: skewed bit's slip takes its whole UIs of skew",
                        len(set(others)) == 1 and abs(slips[line] - others[0]) == whole_ui)]
            if setup["corner"] == "fast":
                checks.append(("one step inside: every bit within one PI code of its eye centre",
                               all(abs(value) <= CENTRE_LIMIT_CODES for value in centre)))
        else:
            checks += [("one step outside: flagged over range", flags["over_range"] and any(flags["range_fail"])),
                       ("one step outside: failed in the range check with no time-out",
                        flags["fail_step"] == "over_range" and not flags["timeout"])]
        figures[label] = row
        await stop(harness)
    record(name, checks, figures)


@cocotb.test()
async def range_edge_slow(dut):
    await range_edge(dut, "range_edge_slow")


@cocotb.test()
async def range_edge_fast(dut):
    await range_edge(dut, "range_edge_fast")


# LINE RANGE EDGE AT EVERY DIVIDER START
async def range_edge_starts(dut, name, sign):
    """range_edge_slow's bit one step inside the range, late or early, trained at each of the 16 word offsets
    that the receive dividers' start and the DRAM's odd UI give, from reset each time."""
    edge_setup, params, lane_scenario = case("range_edge_slow")
    setup = load("range_edge_slow_starts")
    line = edge_setup["skewed_line"]
    reach_s, step_s, calibration = await calibrate_reach(dut, params, lane_scenario, line, edge_setup["seed"])
    skew_s = sign * (reach_s - step_s)
    runs = []
    checks = []
    for offset in range(setup["word_offsets"]):
        harness, result, _, row, time_check = await edge_training(
            dut, params, lane_scenario, line, skew_s, edge_setup["seed"], rotation=offset // 2,
            latency_ui=READ_LATENCY_UI + offset % 2)
        slips = result["slips"]
        others = [slips[index] for index in range(LINES) if index != line]
        row.update({"offset": offset, "byte_slip": others[0] if len(set(others)) == 1 else None,
                    "skewed_slip": slips[line]})
        del row["dq_deskew"], row["centred_codes"]
        runs.append(row)
        checks.append((f"offset {offset}: trained with no flag", clean(result["flags"])))
        checks.append((f"offset {offset}: {time_check[0]}", time_check[1]))
        await stop(harness)
    record(name, checks, {"skew_ps": round(skew_s * 1e12, 1), "calibration": calibration,
                          "byte_slips": [run["byte_slip"] for run in runs],
                          "skewed_slips": [run["skewed_slip"] for run in runs], "runs": runs})


@cocotb.test()
async def range_edge_slow_late_starts(dut):
    await range_edge_starts(dut, "range_edge_slow_late_starts", 1)


@cocotb.test()
async def range_edge_slow_early_starts(dut):
    await range_edge_starts(dut, "range_edge_slow_early_starts", -1)


# FAILED TRAININGS AND WHAT THEY LEAVE
def read_check(label, reads, reference):
    return [(f"{label}: reads match the sender", reads["latency_bits"] is not None and not any(reads["errors"])),
            (f"{label}: reads at the first training's word alignment",
             reads["latency_bits"] == reference["latency_bits"])]


def position(status):
    return 64 * status["turns"] + status["code"]


async def failed_training(dut, harness, params, good_scenario, fault, seed):
    """A retraining that a fault makes fail in one step: from its start, or swapped in as that step starts."""
    faulty = scenario(fault["scenario"])
    if "over_range" in fault:
        faulty = replace(faulty, skew_s=over_range_skew(params, fault["over_range"]))
    before = await harness.committed_codes()
    status_before = await harness.status()
    if fault.get("from_start"):
        harness.set_lane(ByteLane(params, faulty, seed=seed))
    await harness.command(train=True)
    reached = True
    if not fault.get("from_start"):
        waited = 0
        while int(dut.train_step.value) != STEP_NUMBERS[fault["step"]] and waited < TRAINING_CYCLES:
            await ClockCycles(dut.clk, 2)
            waited += 2
        reached = waited < TRAINING_CYCLES
        harness.set_lane(ByteLane(params, faulty, seed=seed))
    result = await train(harness)
    harness.set_lane(ByteLane(params, good_scenario, seed=seed + 100))
    after = await harness.committed_codes()
    status_after = await harness.status()
    return {"step": fault["step"], "reached": reached, "flags": result["flags"], "cycles": result["cycles"],
            "codes_restored": after == before, "code_before": status_before["code"],
            "turns_before": status_before["turns"], "code_after": status_after["code"],
            "turns_after": status_after["turns"],
            "position_moved": wrapped(position(status_after) - position(status_before))}


@cocotb.test()
async def failed_training_restores(dut):
    """A good training, then a retraining failed in each step in turn (the Vref search only flags), each
    followed by reads checked against the sender; then centring alone followed by reads. The failures also
    show which end with a time-out."""
    setup, params, lane_scenario = case("failed_training_restores")
    entries = setup["stream_entries"]
    harness = await start(dut, ByteLane(params, lane_scenario, seed=setup["seed"]))
    first = await train(harness)
    if not clean(first["flags"]):
        record_missed(("failed_training_restores", "timeout_flag", "centring_alone"),
                      f"the first training ended with {', '.join(flag_names(first['flags']))}")
        return
    reference = await harness.read_stream(compared=entries)
    checks = [("reads after the first training match the sender",
               reference["latency_bits"] is not None and not any(reference["errors"]))]
    runs = []
    for index, fault in enumerate(setup["faults"]):
        run = await failed_training(dut, harness, params, lane_scenario, fault, setup["seed"] + 10 * (index + 1))
        run["reads"] = await harness.read_stream(compared=entries)
        flags = run["flags"]
        if fault.get("expect") == "flagged":
            # The Vref search has no failure of its own: it takes a fixed time, and a sampler whose trip lies
            # outside the span is flagged while the training goes on and commits.
            label = f"flagged in {fault['step']}"
            checks += [(f"{label}: the fault reached its step", run["reached"]),
                       (f"{label}: the sampler flagged", any(flags["vref_fail"])),
                       (f"{label}: the training ended with no failure", not flags["fail_step"] and not flags["timeout"])]
        else:
            label = f"failed in {fault['step']}"
            checks += [(f"{label}: the fault reached its step", run["reached"]),
                       (f"{label}: the training failed there", flags["fail_step"] == fault["step"]),
                       (f"{label}: committed codes restored", run["codes_restored"]),
                       (f"{label}: PI code and turns restored", abs(run["position_moved"]) <= 1)]
        checks += read_check(label, run["reads"], reference)
        run["flags"] = flag_names(flags)
        run["timeout"], run["fail_step"], run["over_range"] = flags["timeout"], flags["fail_step"], flags["over_range"]
        runs.append(run)
    spans, time_check = training_time(harness)
    checks.append(time_check)
    record("failed_training_restores", checks, {"reference_reads": reference, "runs": runs, "step_cycles": spans})

    # TIME-OUT FLAG
    by_step = {run["step"]: run for run in runs}
    lock, over = by_step["strobe_lock"], by_step["over_range"]
    record("timeout_flag", [
        ("a lock that never settles sets the time-out flag", lock["timeout"] and lock["fail_step"] == "strobe_lock"),
        ("an over-range byte is flagged over range and fails in the range check with no time-out",
         over["over_range"] and over["fail_step"] == "over_range" and not over["timeout"])],
        {"timeout_by_failed_step": {run["step"]: run["timeout"] for run in runs},
         "fail_step_by_fault": {run["step"]: run["fail_step"] for run in runs}})

    # CENTRING ALONE
    before = await harness.status()
    await harness.command(centre=True)
    cycles = await harness.wait_done()
    result = await harness.results()
    after = await harness.status()
    reads = await harness.read_stream(compared=entries)
    flags = result["flags"]
    moved = wrapped(position(after) - position(before))
    record("centring_alone", [
        ("centring alone ended with no failure", not flags["fail_step"] and not flags["timeout"]
         and not flags["deskew_fail"]),
        ("PI code and turns as centring found them", abs(moved) <= 1)] + read_check("after centring", reads, reference),
        {"cycles": cycles, "flags": flag_names(flags), "code_before": before["code"], "turns_before": before["turns"],
         "code_after": after["code"], "turns_after": after["turns"], "reads": reads})
    await stop(harness)
