import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from altstrobe import bench, measure, sources
from altstrobe.bench import Corner
from altstrobe.spice import SimulationError, read_wrdata, run
from model.params import DAC_CODES, DESKEW_CODES, PERIOD_S, PI_CODES, RESPONSE_LENGTH_S, RESPONSE_STEP_S, UI_S, Parameters

ROOT = Path(__file__).resolve().parent.parent

# BENCH TIMING, as the lane's read deck
PH0_DELAY_S = bench.PH0_DELAY
READ_DATA_START_S = bench.READ_DATA_START
CLOCK_EDGE_S = bench.CLOCK_EDGE
CONTROL_SOURCE_OHM = bench.CONTROL_SOURCE_OHM
DRAM_EDGE_S = bench.DRAM_EDGE
RESET_RELEASE_S = bench.RESET_RELEASE
# Pad run step capped at 20 ps: against 5 ps at typ the victim's step response moved
# by at most 3.5 mV (0.5 ps of its edge) and the run took 10 CPU s against 36.
MAX_STEP_S = 20e-12

# CLOCK RUN
# The clock path costs about 8 CPU seconds a simulated ns, so one run holds the PI
# at code 0, where it rests through reset and a code needs no trip through the PI's
# synchronisers (2.5 to 5 ns), and steps only the data line, whose code acts at once.
# The PI bias settles for about 5 ns, so the phases read at 4 ns are within 4 ps. The
# second window opens once every edge in it has crossed the line (up to 1.25 ns at
# slow) after the code change, and stays open 1.5 ns because the change stretches
# one period of the line's output by the line's range.
LINE_SCHEDULE = ((0, 4.0e-9, 5.4e-9), (31, 6.8e-9, 8.3e-9))  # code, window start and end
# Step capped at 20 ps and smooth phases, as in the lane decks. At typ the 20 ps cap moved
# the data clock at code 0 by 3.4 ps, the deskew step 0.09 ps and the duty 0.08% (pulse
# phases), and with the smooth phases the data clock reads 1663 ps against 1652.
CLOCK_MAX_STEP_S = 20e-12
# clock pins that the clock run stands in for: a sampler, two demux4 and a clk_div on
# y_d, the same less the divider on yb_d, the edge line's input on ck_edge
CLOCK_LOADS = {"y_d": "30f", "yb_d": "25f", "ck_edge": "6f"}

# PAD RUN
PULSE_LAUNCH_S = (1.0e-9, 14.0e-9, 27.0e-9)  # victim, left, right
PAD_STOP_S = 40.0e-9
PAD_NODE = "dq"


# DECKS

def deck_head(corner, title, parts=()):
    lines = [title, f".include {corner.header}", f".include {corner.netlist}",
             f".include {ROOT / 'cells' / 'lane.spice'}"]
    lines += [f".include {ROOT / 'benches' / 'parts' / part}" for part in parts]
    lines += [".options method=trap", "vsupply vdd 0 {vdd}"]
    return lines


def gray(code):
    return code ^ (code >> 1)


def code_source(name, node, values, times, vdd):
    """A control line that takes values[k] from times[k], with real edges, through 1 kohm."""
    points = [(0.0, vdd * values[0])]
    for value, start, before in zip(values[1:], times[1:], values[:-1]):
        if value != before:
            points += [(start, vdd * before), (start + CLOCK_EDGE_S, vdd * value)]
    return [f"v{name} {node}_src 0 {sources.pwl(points)}", f"r{name} {node}_src {node} {CONTROL_SOURCE_OHM}"]


def clock_deck(corner):
    vdd = corner.vdd
    lines = deck_head(corner, "altstrobe clock path at PI code 0, data line stepped", ("phases.spice",))
    lines += [".options reltol=1e-3", "vam_pi vdd vdd_pi dc 0", "vam_dsk vdd vdd_dsk dc 0", "vam_ckb vdd vdd_ckb dc 0"]

    lines.append("* PHASES AND RESET")
    for phase in range(8):
        clock = sources.smooth_clock(PERIOD_S, CLOCK_EDGE_S, PH0_DELAY_S + phase * PERIOD_S / 8, 0.0, vdd)
        lines.append(f"bph{phase} ph{phase}_src 0 {clock}")
    lines.append("xphases " + " ".join(f"ph{phase}_src" for phase in range(8)) + " "
                 + " ".join(f"ph{phase}" for phase in range(8)) + " vdd 0 phases")
    ramp = sources.step_pwl(vdd, 0.0, RESET_RELEASE_S, CLOCK_EDGE_S)
    lines += [f"vrst rst_src 0 {ramp}", f"rrst rst_src rst {CONTROL_SOURCE_OHM}"]

    lines.append("* CODES")
    for bit in range(6):
        lines += [f"vg{bit} g{bit}_src 0 0", f"rg{bit} g{bit}_src g{bit} {CONTROL_SOURCE_OHM}"]
    # each line code takes over where the window before it closes
    codes = [code for code, _, _ in LINE_SCHEDULE]
    times = [0.0] + [end for _, _, end in LINE_SCHEDULE[:-1]]
    for bit in range(5):
        lines += code_source(f"dd{bit}", f"dd{bit}", [(code >> bit) & 1 for code in codes], times, vdd)

    lines.append("* CLOCK PATH")
    ports = [f"ph{index}" for index in range(8)] + [f"g{index}" for index in range(6)] + ["rst"]
    ports += [f"dd{index}" for index in range(5)] + ["ck_edge", "y_d", "yb_d", "vdd_pi", "vdd_dsk", "vdd_ckb", "0"]
    lines.append("xdata " + " ".join(ports) + " lane_clocks")
    for node, load in CLOCK_LOADS.items():
        lines.append(f"cl_{node} {node} 0 {load} ; next stage's clock pins")

    vectors = ["v(ck_edge)", "v(xdata.ck_data)", "v(y_d)", "v(yb_d)"]
    lines += control(vectors, LINE_SCHEDULE[-1][2] + 0.05e-9, "clocks.txt", CLOCK_MAX_STEP_S)
    return "\n".join(lines) + "\n"


def pad_deck(corner):
    """One-bit pulses on the victim and on each aggressor, through the coupled channel into the PHY pad."""
    vdd = corner.vdd
    lines = deck_head(corner, "altstrobe pad pulse responses", ("chan3.spice", "dram_dq.spice"))
    lines += ["vam_trm vdd vdd_trm dc 0", "vam_esd vdd vdd_esd dc 0"]

    lines.append("* DRAM END")
    victim, left, right = (sources.bits_pwl([0, 1, 0], UI_S, DRAM_EDGE_S, start - UI_S, 0.0, vdd)
                           for start in PULSE_LAUNCH_S)
    lines += [f"vdq dram_dq_src 0 {victim}", "xdram_dq dram_dq_src dram_dq vdd 0 dram_dq_read"]
    lines += [f"vagl agl_src 0 {left}", "ragl agl_src agl_far 40"]
    lines += [f"vagr agr_src 0 {right}", "ragr agr_src agr_far 40"]

    lines.append("* CHANNEL AND NEIGHBOURS' TERMINATION")
    lines.append("xch agl_near dq agr_near agl_far dram_dq agr_far 0 chan3")
    for node in ("agl_near", "agr_near"):
        lines += [f"r{node}_up {node} vdd 120", f"r{node}_dn {node} 0 120", f"c{node} {node} 0 200f"]

    lines.append("* PAD IN TERMINATION")
    lines += ["voe oe 0 0", "rodt odt_src odt 1k", "vodt odt_src 0 {vdd}", "vdin din 0 0"]
    lines.append("xpad din oe odt dq vdd_trm vdd_esd 0 lane_pad")

    # The secondary ESD stage (100 ohm into about 7 fF) delays the sampler input by about
    # 2 ps. Its stiff node cost four times the CPU of the whole run, so the responses are
    # taken at the pad with the stage and the samplers as their capacitance.
    lines.append("cl_dq dq 0 10f ; wire, secondary ESD stage and two sampler inputs")
    lines += control([f"v({PAD_NODE})"], PAD_STOP_S, "pads.txt")
    return "\n".join(lines) + "\n"


def level_deck(corner):
    """Pad levels with the DRAM low, high and off, and the reference DAC's end codes."""
    vdd = corner.vdd
    lines = deck_head(corner, "altstrobe pad levels and reference end points", ("dram_dq.spice",))
    lines += ["voe oe 0 0", "vodt odt 0 {vdd}", "vdin din 0 0"]
    for name, level in (("low", "0"), ("high", "{vdd}"), ("off", None)):
        lines.append(f"xpad_{name} din oe odt pad_{name} vdd vdd 0 lane_pad")
        if level is not None:
            lines += [f"vsrc_{name} src_{name} 0 {level}", f"xdram_{name} src_{name} pad_{name} vdd 0 dram_dq_read"]
    for bit in range(6):
        lines += [f"va{bit} va{bit} 0 0", f"vb{bit} vb{bit} 0 {{vdd}}"]
    ports = [f"va{index}" for index in range(6)] + [f"vb{index}" for index in range(6)]
    lines.append("xref " + " ".join(ports) + " vref_a vref_b vref_s vdd 0 vref_dac")
    names = ["pad_low", "pad_high", "pad_off", "vref_a", "vref_b", "vref_s"]
    lines += [".control", "op", "print " + " ".join(f"v({name})" for name in names), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def control(vectors, stop, output, max_step=MAX_STEP_S):
    return [
        ".control",
        "save " + " ".join(vectors),
        f"tran 1p {stop:.6g} 0 {max_step:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {output} " + " ".join(vectors),
        ".endc",
        ".end",
    ]


# CLOCK TABLES

def phase(edges):
    """Mean position of clock edges after the rising edge of ph0, in [0, period)."""
    turns = np.exp(2j * np.pi * (np.asarray(edges) - PH0_DELAY_S) / PERIOD_S)
    return float(np.angle(np.mean(turns)) % (2 * np.pi) / (2 * np.pi) * PERIOD_S)


def forward(later, earlier):
    return (later - earlier) % PERIOD_S


def window_phases(waves, vdd):
    """Rising-edge phases of the four clocks in each window of the line schedule."""
    time = waves["time"]
    result = []
    for _, start, end in LINE_SCHEDULE:
        result.append({node: phase(measure.clock_edges(time, waves[f"v({node})"], vdd / 2, True, start, end))
                       for node in ("ck_edge", "xdata.ck_data", "y_d", "yb_d")})
    return result


def clock_tables(phases):
    """PI phase of both clocks by code, the data clock's duty, and the line's delay by code.

    The PI is read at code 0 alone and given its nominal step, so its INL is left out.
    The edge line and its buffer are the data line's cells, so the edge clock takes the
    data path's delay and the edge line the data line's table."""
    path = [forward(window["y_d"], window["xdata.ck_data"]) for window in phases]
    # the line's whole range stays under a period, so its delay is taken forward
    line_range = forward(path[-1], path[0])
    if not 0 < line_range < 0.9 * PERIOD_S:
        raise SimulationError(f"the data line moved the clock {line_range * 1e12:.0f} ps over its codes")
    codes = [code for code, _, _ in LINE_SCHEDULE]
    deskew = np.interp(np.arange(DESKEW_CODES), codes, [0.0, line_range])

    step = PERIOD_S / PI_CODES
    tables = {"deskew_s": deskew, "edge_deskew_s": deskew.copy()}
    for node, name in (("xdata.ck_data", "data_phase_s"), ("ck_edge", "edge_phase_s")):
        tables[name] = phases[0][node] + path[0] + step * np.arange(PI_CODES)

    tables["data_duty"] = tables["edge_duty"] = forward(phases[0]["yb_d"], phases[0]["y_d"]) / PERIOD_S
    tables["edge_to_data_s"] = forward(phases[0]["xdata.ck_data"], phases[0]["ck_edge"]) - PERIOD_S / 4
    return tables


# PAD RESPONSES

def step_responses(waves):
    """Victim pad response to one line rising, from the pulse responses, by superposition."""
    time = waves["time"]
    pad = waves[f"v({PAD_NODE})"]
    grid = np.arange(0.0, RESPONSE_LENGTH_S, RESPONSE_STEP_S)
    base = float(np.interp(PULSE_LAUNCH_S[0] - 0.2e-9, time, pad))
    steps = []
    for launch in PULSE_LAUNCH_S:
        if launch + RESPONSE_LENGTH_S > time[-1]:
            raise SimulationError("the pad run ends before a pulse response has settled")
        # a step is the sum of the pulse repeated every UI
        step = np.zeros(grid.size)
        for shift in np.arange(0.0, RESPONSE_LENGTH_S, UI_S):
            after = grid - shift
            step += np.where(after >= 0, np.interp(launch + after, time, pad) - base, 0.0)
        steps.append(step)
    return base, steps


def parse_levels(log):
    values = {}
    for name in ("pad_low", "pad_high", "pad_off", "vref_a", "vref_b", "vref_s"):
        hit = re.search(rf"^v\({name}\)\s*=\s*([-+0-9.eE]+)", log, flags=re.MULTILINE)
        if not hit:
            raise SimulationError(f"levels: {name} missing from the log")
        values[name] = float(hit.group(1))
    return values


# RUNS

def run_transient(deck, folder, name):
    """run() with KLU, or with Sparse where the solver fails under KLU (bench.with_klu)."""
    def run_once(klu):
        run(deck.replace(".options method=trap\n", ".options method=trap klu\n", 1) if klu else deck, folder, name)

    bench.with_klu(run_once, folder, name)


def run_clocks(corner):
    folder = corner.folder / "blocks_clocks"
    run_transient(clock_deck(corner), folder, "clocks")
    return window_phases(read_wrdata(folder / "clocks.txt"), corner.vdd)


def run_pads(corner):
    folder = corner.folder / "blocks_pads"
    run_transient(pad_deck(corner), folder, "pads")
    return step_responses(read_wrdata(folder / "pads.txt"))


def run_levels(corner):
    folder = corner.folder / "blocks_levels"
    return parse_levels(run(level_deck(corner), folder, "levels"))


def measure_blocks(corner, workers=2):
    """Parameters of the model from block runs at the corner, each in its own folder."""
    with ProcessPoolExecutor(max_workers=workers) as pool:
        clocks = pool.submit(run_clocks, corner)
        pads = pool.submit(run_pads, corner)
        levels = pool.submit(run_levels, corner)
        phases, (base, steps), values = clocks.result(), pads.result(), levels.result()

    tables = clock_tables(phases)
    victim, left, right = steps
    dac_step = (values["vref_b"] - values["vref_a"]) / (DAC_CODES - 1)
    dac = values["vref_a"] + dac_step * np.arange(DAC_CODES)
    figures = {
        "pad_low_mv": values["pad_low"] * 1e3,
        "pad_high_mv": values["pad_high"] * 1e3,
        "pad_midpoint_mv": values["pad_off"] * 1e3,
        "dac_low_mv": values["vref_a"] * 1e3,
        "dac_step_mv": dac_step * 1e3,
        "data_clock_at_code_0_ps": tables["data_phase_s"][0] * 1e12,
        "deskew_step_ps": tables["deskew_s"][-1] / (DESKEW_CODES - 1) * 1e12,
        "data_clock_duty_pct": tables["data_duty"] * 100,
        "edge_to_data_ps": tables["edge_to_data_s"] * 1e12,
    }
    return Parameters(
        corner=corner.name, vdd_v=corner.vdd, low_v=base, midpoint_v=values["pad_off"],
        launch_s=(READ_DATA_START_S - PH0_DELAY_S) % PERIOD_S,
        victim_step_v=victim.tolist(), left_step_v=left.tolist(), right_step_v=right.tolist(),
        data_phase_s=tables["data_phase_s"].tolist(), edge_phase_s=tables["edge_phase_s"].tolist(),
        data_duty=tables["data_duty"], edge_duty=tables["edge_duty"],
        deskew_s=tables["deskew_s"].tolist(), edge_deskew_s=tables["edge_deskew_s"].tolist(),
        dac_v=dac.tolist(), strobe_reference_v=values["vref_s"], figures=figures,
    )
