import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from altstrobe.lane import with_klu
from altstrobe.sources import smooth_clock
from altstrobe.spice import SimulationError, read_wrdata, run_file

PERIOD_PS = 1250.0
CODES = 64
CODE_DEG = 360.0 / CODES
PH0_EDGE_PS = 20.0  # mid-rise of ph0 at its source
PHASE_EDGE_PS = 40.0
CODE_EDGE_PS = 50.0
CONTROL_OHM = 1000
SEQUENCE = list(range(CODES)) + [0]
ROOT = Path(__file__).resolve().parent.parent
PARTS = ROOT / "benches" / "parts" / "phases.spice"
PI_CELL = ROOT / "cells" / "pi.spice"
PHASES = [f"ph{k}" for k in range(8)]
OPTIONS = ".options method=trap reltol=1e-3"

# PI SWEEP TIMING
# The mixers take the bench's weights directly, one code for each two periods plus
# one code step, so that the changes walk with the output edges. An output edge
# follows its mixer crossing by the converter's delay, which a code-0 probe run
# measures. Each code is read one period after the change, from the edge-clock fall
# whose crossing comes READ_AFTER_PS + SETTLE_PS after the change to the data-clock
# rise 937 ps later. Crossings earlier than that less SETTLE_PS plus EARLIEST_PS, or
# within LATEST_PS of the next change, are refused, which leaves about 80 ps
# (23 degrees) for the PI's own INL.
# Read in the first period after a change, the extracted PI stepped back by 0.9 degree
# next to each pure phase while its held codes stepped forward by 4.8 degrees: the
# pair that has just lost or gained its last unit was still settling.
READ_AFTER_PS = PERIOD_PS
HOLD_PS = READ_AFTER_PS + PERIOD_PS + PERIOD_PS / CODES
SETTLE_PS = 200.0
EARLIEST_PS = 120.0
LATEST_PS = 40.0
OVERLAP_PS = 60.0  # a unit's rising line leads its falling one, as pi_dec's drivers do
START_PS = 7500.0  # code 0 from power-up while the bias settles
PROBE_STOP_PS = 4000.0
TAIL_PS = 2 * PERIOD_PS  # the deskew line's copies of the last edges
DESKEW_CODE = 16
# At typ on the extracted PI, the smooth phases moved every code by 0.87 degree, the same
# for all codes within 0.05 (10 ps cap, against pulse phases). A 20 ps cap then moved codes
# by up to 0.37 degree and the smallest step from 0.70 to 0.84, so the cap stays at 10 ps.
STEP_CAP_PS = 10
SWEEP_LINES = [f"le{k}" for k in range(8)] + [f"ld{k}" for k in range(8)]
SELECT_LINES = ["se1", "se1b", "se0", "se0b", "so1", "so1b", "so0", "so0b"]

# DECODER RUN
# pi_dec alone on a bench clock, one Gray code for each divided period. A change
# reaches the weights on the second divided-clock edge after it.
DEC_HOLD_PS = 2 * PERIOD_PS
DEC_RESET_PS = 1900.0  # between clock edges, so the divider's phase is known
DEC_FIRST_CHANGE_PS = 6675.0  # mid-way between divided-clock edges for 300 to 600 ps of clock delay
DEC_PIN_MARGIN_PS = 400.0
DEC_SAMPLE_PS = 1800.0  # after a window opens
DEC_QUIET_PS = 700.0  # no line may cross half supply later than this in a window
DEC_STEP_CAP_PS = 40  # logic only, no edge time is read


# DECODER TRUTH

def gray(code):
    return code ^ (code >> 1)


def decode(code):
    """Line levels (0 or 1) that pi_dec's gates give for CODE, from the same equations."""
    high = [(gray(code) >> k) & 1 for k in range(6)]
    h1 = high[1] ^ high[2]
    h0 = high[0] ^ h1
    b4 = high[4] ^ high[5]
    b3 = high[3] ^ b4
    s2b, h1b, h0b = 1 - high[2], 1 - h1, 1 - h0
    weight = [1 - (s2b & h1b & h0b), 1 - (s2b & h1b), 1 - ((h1b | h0b) & s2b), high[2],
              1 - ((h1b & h0b) | s2b), 1 - (s2b | h1b), 1 - (s2b | h1b | h0b), b3]
    c1 = b3 & b4
    c0 = b3 & (1 - b4)
    levels = {f"ld{k}": weight[k] for k in range(8)}
    levels.update({f"le{k}": 1 - weight[k] for k in range(8)})
    selects = {"se1": high[5] ^ c1, "se0": high[4] ^ c0, "so1": high[5], "so0": high[4]}
    for name, level in selects.items():
        levels[name] = level
        levels[name + "b"] = 1 - level
    return levels


def pair_index(levels, prefix):
    """Binary pair index from a 2-bit Gray select."""
    upper = levels[prefix + "1"]
    return 2 * upper + (upper ^ levels[prefix + "0"])


def step_errors(words):
    """Faults of a sequence of line-level words that the mixers must never see.

    Between neighbours exactly one unit moves. A pair's select may move only in the
    step that leaves that pair with no unit, so the other pair is then at full weight."""
    errors = []
    for index in range(len(words) - 1):
        before, after = words[index], words[index + 1]
        moved = sum(before[f"le{k}"] != after[f"le{k}"] for k in range(8))
        even_weight = sum(after[f"le{k}"] for k in range(8))
        if moved != 1:
            errors.append(f"step {index}: {moved} units moved")
        if pair_index(before, "se") != pair_index(after, "se") and even_weight != 0:
            errors.append(f"step {index}: even pair handed over with {even_weight} units on it")
        if pair_index(before, "so") != pair_index(after, "so") and even_weight != 8:
            errors.append(f"step {index}: odd pair handed over with {8 - even_weight} units on it")
        if any(after[f"le{k}"] == after[f"ld{k}"] for k in range(8)):
            errors.append(f"step {index}: a unit's le and ld lines are equal")
        if any(after[f"{name}"] == after[f"{name}b"] for name in ("se1", "se0", "so1", "so0")):
            errors.append(f"step {index}: a select and its complement are equal")
    return errors


# SWEEP DECK

def change_times(first_fall_ps, delay_ps):
    """Times (ps) at which the lines move to each entry of SEQUENCE, entry 0 included.

    FIRST_FALL_PS is a falling edge of ck_edge at code 0, any period, and DELAY_PS
    its delay after the mixer's crossing."""
    phase = (first_fall_ps - delay_ps) % PERIOD_PS
    start = phase - SETTLE_PS
    start += PERIOD_PS * np.ceil((START_PS - HOLD_PS - start) / PERIOD_PS)
    return [start + index * HOLD_PS for index in range(len(SEQUENCE))]


def line_pwl(name, changes, vdd):
    levels = [decode(code)[name] for code in SEQUENCE]
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            lead = OVERLAP_PS / 2 if name[:2] in ("le", "ld") else 0.0
            middle = changes[index] + (lead if levels[index] < levels[index - 1] else -lead)
            points += [(middle - CODE_EDGE_PS / 2, levels[index - 1]), (middle + CODE_EDGE_PS / 2, levels[index])]
    return "pwl(" + " ".join(f"{time:.3f}p {level * vdd:.4g}" for time, level in points) + ")"


def unit_drains(netlist_text):
    """Probe names of the 16 unit-source drains, as the schematic or the extraction names them."""
    if re.search(r"\bxmix_d_xu0_src\b", netlist_text):
        return [f"xpi.xmix_{mixer}_xu{unit}_src" for mixer in ("d", "e") for unit in range(8)]
    if re.search(r"^xu0 te to l0 k0 nbias vss pi_unit", netlist_text, flags=re.MULTILINE):
        return [f"xpi.xmix_{mixer}.xu{unit}.src" for mixer in ("d", "e") for unit in range(8)]
    raise SimulationError("the netlist names no unit-source drain")


def unit_source_size(path=PI_CELL):
    """Total width, length and finger count of the PI's unit source, as the schematic gives the drawn device."""
    hit = re.search(r"^xcs src nbias vss vss sg13_lv_nmos w=(\S+) l=(\S+) ng=(\d+)", Path(path).read_text(), flags=re.MULTILINE)
    if not hit:
        raise SimulationError(f"no unit source line with its fingers in {path}")
    return hit.group(1), hit.group(2), int(hit.group(3))


def sweep_deck(header, netlist, vdd, changes=None, stop_ps=PROBE_STOP_PS):
    """The PI with its real loads. Without CHANGES every line holds code 0 and the
    deskew lines are left out, which moves ck_edge by a few ps."""
    width, length, fingers = unit_source_size()
    units = unit_drains(Path(netlist).read_text())
    lines = [
        "pi sweep, weights from the bench",
        f".include {header}",
        f".include {netlist}",
        f".include {PARTS}",
        OPTIONS,
        "",
        "* SUPPLIES",
        "vpi vdd_pi 0 {vdd}",
        "vdd vdd 0 {vdd}",
        "",
        "* PHASES, 800 MHz",
    ]
    for k in range(8):
        clock = smooth_clock(PERIOD_PS * 1e-12, PHASE_EDGE_PS * 1e-12, k * PERIOD_PS / 8 * 1e-12, 0.0, vdd)
        lines.append(f"bph{k} phs{k} 0 {clock}")
    lines.append(f"xphases {' '.join(f'phs{k}' for k in range(8))} {' '.join(PHASES)} vdd 0 phases")

    lines += ["", "* WEIGHTS AND SELECTS", "* pi_dec's drivers, its line wire included"]
    code_0 = decode(0)
    for name in SWEEP_LINES + SELECT_LINES:
        shape = line_pwl(name, changes, vdd) if changes else f"{code_0[name] * vdd:.4g}"
        lines += [f"v{name} {name}_src 0 {shape}", f"r{name} {name}_src {name} {CONTROL_OHM}",
                  f"cw_{name} {name} 0 4f ; est wire, 45 um to both mixers"]

    lines += [
        "",
        "* PI",
        "xpi " + " ".join(PHASES + SWEEP_LINES + SELECT_LINES) + " ck_edge ck_data vdd_pi 0 pi",
        "cdec_e ck_edge 0 1.5f ; equivalent load, pi_dec's divider input",
        "cdec_d ck_data 0 1.5f ; equivalent load, pi_dec's matching dummy",
        "",
    ]
    if not changes:
        lines += ["cload_e ck_edge 0 4.5f ; equivalent load, deskew input and wire",
                  "cload_d ck_data 0 4.5f ; equivalent load, deskew input and wire",
                  ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  f"tran 2p {stop_ps:.0f}p 0 {STEP_CAP_PS}p", "wrdata sweep.txt ck_edge xpi.mep xpi.men", "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"
    lines += ["* DESKEW LINES AND CLOCK BUFFERS"]
    for bit in range(5):
        level = "{vdd}" if (DESKEW_CODE >> bit) & 1 else "0"
        lines += [f"vdc{bit} dcs{bit} 0 {level}", f"rdc{bit} dcs{bit} dc{bit} 1k"]
    lines += [
        "xdsk_d ck_data dc0 dc1 dc2 dc3 dc4 ckd vdd 0 deskew",
        "xdsk_e ck_edge dc0 dc1 dc2 dc3 dc4 cke vdd 0 deskew",
        "xbuf_d ckd y_d yb_d vdd 0 clk_buf",
        "xbuf_e cke y_e yb_e vdd 0 clk_buf",
        "cy_d y_d 0 36f ; equivalent load, sampler, two demux4, clk_div and 60 um spine",
        "cyb_d yb_d 0 31f ; equivalent load, sampler, two demux4 and 60 um spine",
        "cy_e y_e 0 18f ; equivalent load, DQS sampler and wire",
        "cyb_e yb_e 0 18f ; equivalent load, DQS sampler and wire",
        "",
        "* UNIT SOURCE KNEE",
        "* A bench copy of the unit source on the PI's bias gives vgs - vth at the corner. It takes the",
        "* drawn fingers, since a narrow finger's threshold at slow is some 50 mV above a wide one's.",
        "eknee knee_gate 0 xpi.nbias 0 1",
        "vknee knee_drain 0 0.3",
        f"xknee knee_drain knee_gate 0 0 sg13_lv_nmos w={width} l={length} ng={fingers}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let knee = @n.xknee.nsg13_lv_nmos[vgt]",
        'echo "unit_knee_v = $&knee"',
        "save ck_data ck_edge y_d yb_d y_e yb_e i(vpi) " + " ".join(PHASES + units),
        f"tran 2p {stop_ps:.0f}p 0 {STEP_CAP_PS}p",
        "let supply = i(vpi)",
        "wrdata sweep.txt ck_data ck_edge y_d yb_d y_e yb_e supply " + " ".join(PHASES + units),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# EDGES

def crossings(time, volts, level):
    """Rising and falling crossing times of LEVEL, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.shape != volts.shape or time.size < 2:
        raise SimulationError("waveform has no samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise SimulationError("waveform is not finite")
    above = volts > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - volts[index]) / (volts[index + 1] - volts[index])
    when = time[index] + fraction * (time[index + 1] - time[index])
    rising = above[index + 1]
    return when[rising], when[~rising]


def first_after(edges, time, what):
    later = np.asarray(edges, dtype=float)
    later = later[later > time]
    if later.size == 0:
        raise SimulationError(f"no {what} after {time:.0f} ps")
    return later[0]


def nearest(edges, time, what):
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise SimulationError(f"no {what}")
    return edges[np.argmin(np.abs(edges - time))]


def phase_deg(t_ps):
    return ((t_ps - PH0_EDGE_PS) % PERIOD_PS) / PERIOD_PS * 360.0


def wrap_deg(angle):
    return (angle + 180.0) % 360.0 - 180.0


def wrap_ps(delay):
    return (delay + PERIOD_PS / 2) % PERIOD_PS - PERIOD_PS / 2


def held_pair(edges, change, delay, label):
    """Falling edge whose crossing comes at least READ_AFTER_PS + EARLIEST_PS after CHANGE, and the
    rising edge after it. DELAY is the output's delay after its crossing.

    Both crossings must come before the next change less LATEST_PS, so that the pair
    belongs to one code."""
    rises, falls = edges
    fall = first_after(falls, change + delay + READ_AFTER_PS + EARLIEST_PS, f"{label} fall")
    rise = first_after(rises, fall, f"{label} rise")
    if rise - delay > change + HOLD_PS - LATEST_PS:
        raise SimulationError(f"{label} edges at {fall:.0f} and {rise:.0f} ps leave the code held from {change:.0f} ps")
    return fall, rise


def copy_pair(edges, fall, label):
    """The falling and rising edges of a clock further down the line that copy FALL and its rise."""
    rises, falls = edges
    copy_fall = first_after(falls, fall, f"{label} fall")
    return copy_fall, first_after(rises, copy_fall, f"{label} rise")


def duty_pct(fall, rise):
    return 100.0 * (1.0 - (rise - fall) / PERIOD_PS)


def per_code(clocks, changes, delay):
    """Phase, duty and edge-to-data error of each entry of SEQUENCE.

    CLOCKS maps ck_data, ck_edge, y_d, yb_d, y_e and yb_e to (rises, falls), and
    DELAY is the PI outputs' delay after the mixers' crossings. The sampler clocks copy the PI's edges through the deskew line and clk_buf, whose
    delay does not depend on the code, so each copies one held pair."""
    rows = []
    for change in changes:
        fall_d, rise_d = held_pair(clocks["ck_data"], change, delay, "ck_data")
        fall_e, rise_e = held_pair(clocks["ck_edge"], change, delay, "ck_edge")
        row = {
            "phase_d": phase_deg(rise_d),
            "phase_e": phase_deg(rise_e),
            "duty_d": duty_pct(fall_d, rise_d),
            "duty_e": duty_pct(fall_e, rise_e),
            "edge_to_data_ps": wrap_ps(rise_d - rise_e - PERIOD_PS / 4),
        }
        for path, fall in (("d", fall_d), ("e", fall_e)):
            copy_fall, copy_rise = copy_pair(clocks[f"y_{path}"], fall, f"y_{path}")
            complement = nearest(clocks[f"yb_{path}"][0], copy_fall, f"yb_{path} rise")
            row[f"duty_y{path}"] = duty_pct(copy_fall, copy_rise)
            row[f"spacing_y{path}"] = 100.0 * (copy_rise - complement) / PERIOD_PS
        rows.append(row)
    return rows


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    return max(values, key=abs)


def figures(results):
    phases = [results[code]["phase_d"] for code in range(CODES)]
    steps = [wrap_deg(phases[(code + 1) % CODES] - phases[code]) for code in range(CODES)]
    total = sum(steps)
    if abs(total - 360.0) > 1.0:
        raise SimulationError(f"ck_data phase turns {total:.1f} degrees over the codes, not 360")
    inl = 0.0
    unwrapped = 0.0
    for code in range(CODES):
        inl = max(inl, abs(unwrapped - code * CODE_DEG))
        unwrapped += steps[code]
    edge_steps = [
        wrap_deg(results[(code + 1) % CODES]["phase_e"] - results[code]["phase_e"]) for code in range(CODES)
    ]
    duties = [results[code][key] for code in range(CODES) for key in ("duty_d", "duty_e")]
    sampler = [results[code][key] for code in range(CODES) for key in ("duty_yd", "spacing_yd", "duty_ye", "spacing_ye")]
    errors = [results[code]["edge_to_data_ps"] for code in range(CODES)]
    return {
        "min_step_deg": min(steps),
        "max_step_deg": max(steps),
        "inl_deg": inl,
        "min_step_edge_deg": min(edge_steps),
        "edge_to_data_ps": max(abs(error) for error in errors),
        "edge_to_data_worst_ps": worst(errors),
        "duty_min_pct": min(duties),
        "duty_max_pct": max(duties),
        "duty_worst_pct": 50.0 + worst(duty - 50.0 for duty in duties),
        "sampler_duty_min_pct": min(sampler),
        "sampler_duty_max_pct": max(sampler),
        "sampler_duty_worst_pct": 50.0 + worst(duty - 50.0 for duty in sampler),
    }


# PHASE INPUTS

def spacing_error_ps(phase_rises, after):
    """Largest departure of ph1..ph7 from k/8 of a period after ph0, first edges after AFTER."""
    first = []
    for rises in phase_rises:
        later = np.asarray(rises)[np.asarray(rises) > after]
        if later.size == 0:
            raise SimulationError("a phase input has no edge")
        first.append(later[0])
    errors = [wrap_ps(first[k] - first[0] - k * PERIOD_PS / 8) for k in range(1, 8)]
    return max(abs(error) for error in errors)


def edge_ps(time, volts, vdd, after):
    """20 to 80% rise time of the first rising edge after AFTER."""
    low, _ = crossings(time, volts, 0.2 * vdd)
    high, _ = crossings(time, volts, 0.8 * vdd)
    low = low[low > after]
    if low.size == 0:
        raise SimulationError("no rising edge for the edge rate")
    high = high[high > low[0]]
    if high.size == 0:
        raise SimulationError("no rising edge for the edge rate")
    return high[0] - low[0]


def probe_timing(waves, vdd):
    """A falling edge of ck_edge at the end of the code-0 probe run, and its delay
    after the falling crossing of the edge mixer's outputs."""
    time = waves["time"] * 1e12
    _, falls = crossings(time, waves["ck_edge"], vdd / 2)
    falls = falls[falls > PROBE_STOP_PS - 2 * PERIOD_PS]
    if falls.size == 0:
        raise SimulationError("ck_edge does not fall in the probe run")
    _, mixer = crossings(time, waves["xpi.mep"] - waves["xpi.men"], 0.0)
    mixer = mixer[mixer < falls[-1]]
    if mixer.size == 0:
        raise SimulationError("the edge mixer does not fall in the probe run")
    delay = falls[-1] - mixer[-1]
    if not 0.0 < delay < PERIOD_PS / 2:
        raise SimulationError(f"ck_edge falls {delay:.0f} ps after its mixer")
    return falls[-1], delay


def measure(waves, vdd, changes, delay, knee):
    time = waves["time"] * 1e12
    half = vdd / 2
    clocks = {name: crossings(time, waves[name], half) for name in ("ck_data", "ck_edge", "y_d", "yb_d", "y_e", "yb_e")}
    rows = per_code(clocks, changes, delay)
    results = {SEQUENCE[index]: rows[index] for index in range(CODES)}
    values = figures(results)
    values["wrap_drift_deg"] = wrap_deg(rows[CODES]["phase_d"] - rows[0]["phase_d"])

    # drains over the whole sweep, weight changes included
    span = (time >= changes[0]) & (time < changes[-1] + HOLD_PS)
    drains = np.array([waves[name] for name in waves if name.endswith("src")])
    if len(drains) != 16:
        raise SimulationError(f"{len(drains)} unit-source drains in the sweep, not 16")
    values["unit_drain_min_v"] = float(drains[:, span].min())
    values["unit_drain_mean_v"] = float(drains[:, span].mean())
    values["unit_knee_v"] = knee
    values["unit_margin_v"] = values["unit_drain_min_v"] - knee

    powers = []
    for change in changes:
        inside = (time >= change) & (time <= change + HOLD_PS)
        charge = np.trapezoid(waves["supply"][inside], time[inside])
        powers.append(-charge / (time[inside][-1] - time[inside][0]) * vdd * 1e6)
    values["power_uw"] = max(powers)

    after = changes[0]
    values["phase_spacing_error_ps"] = spacing_error_ps(
        [crossings(time, waves[name], half)[0] for name in PHASES], after)
    values["phase_rise_ps"] = max(edge_ps(time, waves[name], vdd, after) for name in PHASES)
    return rows, powers, values


# DECODER CHECK

def dec_change_times():
    return [DEC_FIRST_CHANGE_PS + index * DEC_HOLD_PS for index in range(len(SEQUENCE) - 1)]


def dec_pin_pwl(bit, vdd):
    level = 0
    points = [(0.0, 0)]
    for code, change in zip(SEQUENCE[1:], dec_change_times()):
        new = (gray(code) >> bit) & 1
        if new != level:
            points += [(change - CODE_EDGE_PS / 2, level), (change + CODE_EDGE_PS / 2, new)]
            level = new
    return "pwl(" + " ".join(f"{time:.3f}p {value * vdd:.4g}" for time, value in points) + ")"


def dec_stop_ps():
    return dec_change_times()[-1] + 3 * DEC_HOLD_PS


def dec_deck(header, netlist, vdd):
    outputs = SWEEP_LINES + SELECT_LINES
    lines = [
        "pi_dec through all codes",
        f".include {header}",
        f".include {netlist}",
        OPTIONS,
        "",
        "vdec vdd_dec 0 {vdd}",
        "",
        "* CLOCKS, as the PI's outputs",
        f"bcke cke_src 0 {smooth_clock(PERIOD_PS * 1e-12, PHASE_EDGE_PS * 1e-12, 0.0, 0.0, vdd)}",
        "rcke cke_src ck_edge 100",
        f"bckd ckd_src 0 {smooth_clock(PERIOD_PS * 1e-12, PHASE_EDGE_PS * 1e-12, PERIOD_PS / 4 * 1e-12, 0.0, vdd)}",
        "rckd ckd_src ck_data 100",
        "",
        "* CODE AND RESET",
    ]
    for bit in range(6):
        lines += [f"vg{bit} gs{bit} 0 {dec_pin_pwl(bit, vdd)}", f"rg{bit} gs{bit} g{bit} {CONTROL_OHM}"]
    lines += [f"vrst rsts 0 pwl(0 {{vdd}} {DEC_RESET_PS:.0f}p {{vdd}} {DEC_RESET_PS + 40:.0f}p 0)",
              f"rrst rsts rst {CONTROL_OHM}", "", "* DECODER AND THE PI'S GATES ON ITS LINES"]
    lines.append("xdec ck_edge ck_data g0 g1 g2 g3 g4 g5 rst " + " ".join(outputs) + " vdd_dec 0 pi_dec")
    for name in SWEEP_LINES:
        lines.append(f"cl_{name} {name} 0 130f ; equivalent load, 16 unit switches and the PI's line")
    for name in SELECT_LINES:
        lines.append(f"cl_{name} {name} 0 90f ; equivalent load, 16 mux gates and the PI's line")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save xdec.clkd i(vdec) " + " ".join(outputs),
        f"tran 5p {dec_stop_ps():.0f}p 0 {DEC_STEP_CAP_PS}p",
        "let supply = i(vdec)",
        "wrdata dec.txt xdec.clkd supply " + " ".join(outputs),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def dec_windows(clock_rises, changes):
    """Start and end (ps) of the time each entry of SEQUENCE is on the lines.

    A pin change is sampled on the next divided-clock edge and reaches the lines on
    the one after, so entry n starts on the second clock edge after change n-1.
    Entry 0 is the clock period before entry 1."""
    clock_rises = np.asarray(clock_rises, dtype=float)
    starts = []
    for change in changes:
        gaps = np.abs(clock_rises - change)
        if gaps.size == 0 or gaps.min() < DEC_PIN_MARGIN_PS:
            raise SimulationError(f"code change at {change:.0f} ps lies within {DEC_PIN_MARGIN_PS:.0f} ps of a clock edge")
        later = clock_rises[clock_rises > change]
        if later.size < 3:
            raise SimulationError(f"divided clock stops after the code change at {change:.0f} ps")
        starts.append(later[1])
    first = clock_rises[clock_rises < starts[0]]
    if first.size == 0:
        raise SimulationError("no divided-clock edge before the first code change")
    last = clock_rises[clock_rises > starts[-1]]
    if last.size == 0:
        raise SimulationError("no divided-clock edge after the last code")
    bounds = [first[-1]] + starts + [last[0]]
    windows = list(zip(bounds[:-1], bounds[1:]))
    for start, end in windows:
        if abs(end - start - DEC_HOLD_PS) > 0.1 * DEC_HOLD_PS:
            raise SimulationError(f"code held {end - start:.0f} ps from {start:.0f} ps, not one divided period")
    return windows


def dec_check(waves, vdd):
    """Words read from pi_dec against the truth, step rules, late moves and overlap gaps."""
    time = waves["time"] * 1e12
    half = vdd / 2
    clock_rises, _ = crossings(time, waves["xdec.clkd"], half)
    windows = dec_windows(clock_rises, dec_change_times())
    names = SWEEP_LINES + SELECT_LINES
    edges = {name: np.sort(np.concatenate(crossings(time, waves[name], half))) for name in names}
    words, problems = [], []
    for index, (start, end) in enumerate(windows):
        at = start + DEC_SAMPLE_PS
        word = {name: int(np.interp(at, time, waves[name]) > half) for name in names}
        words.append(word)
        wrong = [name for name in names if word[name] != decode(SEQUENCE[index])[name]]
        if wrong:
            problems.append(f"code {SEQUENCE[index]}: {', '.join(wrong)} wrong")
        for name in names:
            late = edges[name][(edges[name] > start + DEC_QUIET_PS) & (edges[name] < end)]
            if late.size:
                problems.append(f"code {SEQUENCE[index]}: {name} moves {late[0] - start:.0f} ps into its window")
    problems += step_errors(words)

    # make before break: one line of each unit stays above half supply
    span = time >= windows[0][0]
    overlap = min(float(np.maximum(waves[f"le{k}"], waves[f"ld{k}"])[span].min()) for k in range(8))
    if overlap < half:
        problems.append(f"a unit's two lines fall to {overlap:.3f} V together")
    inside = (time >= windows[0][0]) & (time <= windows[-1][1])
    power = -np.trapezoid(waves["supply"][inside], time[inside]) / (time[inside][-1] - time[inside][0]) * vdd * 1e6
    return problems, overlap, power


# RUNS

def run_deck(text, folder, name):
    """Write TEXT to FOLDER/NAME.sp and run it under KLU, or under Sparse where the solver
    fails under KLU. Returns the log and the CPU seconds of every attempt."""
    folder.mkdir(parents=True, exist_ok=True)

    def run_once(klu):
        (folder / f"{name}.sp").write_text(text.replace(OPTIONS, OPTIONS + " klu", 1) if klu else text)
        return run_file(folder / f"{name}.sp", folder, name, niceness=10)[0]

    return with_klu(run_once, folder, name)


def run_sweep(header, netlist, vdd, folder):
    probe = folder / "probe"
    _, probe_cpu = run_deck(sweep_deck(header, netlist, vdd), probe, "probe")
    fall, delay = probe_timing(read_wrdata(probe / "sweep.txt"), vdd)
    changes = change_times(fall, delay)

    work = folder / "sweep"
    log, sweep_cpu = run_deck(sweep_deck(header, netlist, vdd, changes, changes[-1] + HOLD_PS + TAIL_PS), work, "pi")
    hit = re.search(r"^unit_knee_v = (\S+)", log, flags=re.MULTILINE)
    if not hit:
        raise SimulationError("the sweep log holds no unit_knee_v")
    rows, powers, values = measure(read_wrdata(work / "sweep.txt"), vdd, changes, delay, float(hit.group(1)))
    values["converter_delay_ps"] = delay
    values["sweep_cpu_s"] = probe_cpu + sweep_cpu
    return rows, powers, values


def run_dec(header, netlist, vdd, folder):
    work = folder / "dec"
    _, cpu = run_deck(dec_deck(header, netlist, vdd), work, "dec")
    problems, overlap, power = dec_check(read_wrdata(work / "dec.txt"), vdd)
    return problems, {"dec_errors": float(len(problems)), "dec_overlap_min_v": overlap,
                      "dec_power_uw": power, "dec_cpu_s": cpu}


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # the analog sweep and the decoder run side by side
    with ProcessPoolExecutor(max_workers=2) as pool:
        sweep = pool.submit(run_sweep, header, netlist, vdd, folder)
        dec = pool.submit(run_dec, header, netlist, vdd, folder)
        rows, powers, values = sweep.result()
        problems, dec_values = dec.result()
    values.update(dec_values)

    for index, row in enumerate(rows):
        label = f"code {SEQUENCE[index]:2d}" if index < CODES else "code  0 after 63"
        print(f"{label}  data {row['phase_d']:7.2f} deg  edge {row['phase_e']:7.2f} deg  "
              f"duty {row['duty_d']:5.1f} {row['duty_e']:5.1f} %  sampler clocks {row['duty_yd']:5.1f} "
              f"{row['spacing_yd']:5.1f} {row['duty_ye']:5.1f} {row['spacing_ye']:5.1f} %  "
              f"edge to data {row['edge_to_data_ps']:6.1f} ps  {powers[index]:6.0f} uW")
    for problem in problems:
        print(f"pi_dec: {problem}")
    for name, value in values.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, ValueError) as error:
        print(f"pi sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
