import os
import sys
from pathlib import Path

import numpy as np

from altstrobe.spice import SimulationError, read_wrdata, run_file

PERIOD_PS = 1250.0
CODES = 64
CODE_DEG = 360.0 / CODES
PH0_EDGE_PS = 20.0  # mid-rise of ph0 at its source, edges 40 ps
CODE_EDGE_PS = 50.0

# The mixers take a new code on each rising edge of the divided clock, so each
# code is held for one divided period. The hold also grows by one code step so
# that the pin changes walk with the clock and stay mid-way between its edges.
HOLD_PS = 2 * PERIOD_PS + PERIOD_PS / CODES
FIRST_CHANGE_PS = 4765.0  # mid-way between divided-clock edges at typ
PIN_MARGIN_PS = 400.0
SETTLE_PS = 600.0
SEQUENCE = list(range(CODES)) + [0]

DESKEW_CODE = 16
STEP_CAP_PS = 10
PARTS = Path(__file__).resolve().parent / "parts" / "phases.spice"
UNITS = [f"xpi.xmix_{mixer}.xu{unit}.src" for mixer in ("d", "e") for unit in range(8)]
PHASES = [f"ph{k}" for k in range(8)]


def gray(code):
    return code ^ (code >> 1)


def change_times():
    """Mid-edge times (ps) at which the code pins move to SEQUENCE[1:]."""
    return [FIRST_CHANGE_PS + index * HOLD_PS for index in range(len(SEQUENCE) - 1)]


def code_pwl(bit, vdd):
    level = 0.0
    points = [(0.0, level)]
    for code, change in zip(SEQUENCE[1:], change_times()):
        new = vdd if (gray(code) >> bit) & 1 else 0.0
        if new != level:
            points += [(change - CODE_EDGE_PS / 2, level), (change + CODE_EDGE_PS / 2, new)]
            level = new
    return "pwl(" + " ".join(f"{time:.3f}p {volts:.4g}" for time, volts in points) + ")"


def stop_ps():
    return change_times()[-1] + 3 * HOLD_PS


def deck(header, netlist, vdd):
    lines = [
        "pi sweep through all codes in one run",
        f".include {header}",
        f".include {netlist}",
        f".include {PARTS}",
        "",
        "* SUPPLIES",
        "vpi vdd_pi 0 {vdd}",
        "vdd vdd 0 {vdd}",
        "",
        "* PHASES, 800 MHz",
    ]
    for k in range(8):
        lines.append(f"vph{k} phs{k} 0 pulse(0 {{vdd}} {k * PERIOD_PS / 8}p 40p 40p 585p {PERIOD_PS}p)")
    sources = " ".join(f"phs{k}" for k in range(8))
    lines.append(f"xphases {sources} {' '.join(PHASES)} vdd 0 phases")
    lines += ["", "* CODE AND RESET"]
    for bit in range(6):
        lines.append(f"vg{bit} gs{bit} 0 {code_pwl(bit, vdd)}")
        lines.append(f"rg{bit} gs{bit} g{bit} 1k")
    lines += [
        "vrst rsts 0 pwl(0 {vdd} 100p {vdd} 140p 0)",
        "rrst rsts rst 1k",
        "",
        "* PI AND DESKEW LINES",
        "xpi ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 g0 g1 g2 g3 g4 g5 rst ck_edge ck_data vdd_pi 0 pi",
    ]
    for bit in range(5):
        level = "{vdd}" if (DESKEW_CODE >> bit) & 1 else "0"
        lines.append(f"vdc{bit} dcs{bit} 0 {level}")
        lines.append(f"rdc{bit} dcs{bit} dc{bit} 1k")
    lines += [
        "xdsk_d ck_data dc0 dc1 dc2 dc3 dc4 ckd vdd 0 deskew",
        "xdsk_e ck_edge dc0 dc1 dc2 dc3 dc4 cke vdd 0 deskew",
        "cbuf_d ckd 0 4f ; equivalent load, clk_buf input",
        "cbuf_e cke 0 4f ; equivalent load, clk_buf input",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save ck_data ck_edge xpi.clkd i(vpi) " + " ".join(PHASES + UNITS),
        f"tran 2p {stop_ps():.0f}p 0 {STEP_CAP_PS}p",
        "let supply = i(vpi)",
        "wrdata sweep.txt ck_data ck_edge xpi.clkd supply " + " ".join(PHASES + UNITS),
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


def code_windows(clock_rises, changes):
    """Start and end (ps) of the time each entry of SEQUENCE is on the mixers.

    A pin change is sampled on the next divided-clock edge and reaches the
    mixers on the one after, so entry n starts on the second clock edge after
    change n-1. Entry 0 is the clock period before entry 1."""
    clock_rises = np.asarray(clock_rises, dtype=float)
    starts = []
    for change in changes:
        gaps = np.abs(clock_rises - change)
        if gaps.size == 0 or gaps.min() < PIN_MARGIN_PS:
            raise SimulationError(f"code change at {change:.0f} ps lies within {PIN_MARGIN_PS:.0f} ps of a clock edge")
        later = clock_rises[clock_rises > change]
        if later.size < 3:
            raise SimulationError(f"divided clock stops after the code change at {change:.0f} ps")
        starts.append(later[1])
    first = clock_rises[clock_rises < starts[0]]
    if first.size == 0:
        raise SimulationError("no divided-clock edge before the first code change")
    last = clock_rises[clock_rises > starts[-1]]
    bounds = [first[-1]] + starts + [last[0]]
    windows = list(zip(bounds[:-1], bounds[1:]))
    for start, end in windows:
        if abs(end - start - HOLD_PS) > 0.1 * HOLD_PS:
            raise SimulationError(f"code held {end - start:.0f} ps from {start:.0f} ps, not one divided period")
    return windows


def last_edge(rises, falls, start, end):
    """Last rising edge in [start, end) and the falling edge just before it."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    inside = rises[(rises >= start) & (rises < end)]
    if inside.size == 0:
        raise SimulationError(f"no rising edge from {start:.0f} to {end:.0f} ps")
    rise = inside[-1]
    before = falls[(falls < rise) & (falls > rise - PERIOD_PS)]
    if before.size != 1:
        raise SimulationError(f"{before.size} falling edges in the period before {rise:.0f} ps")
    return rise, before[0]


def phase_deg(t_ps):
    return ((t_ps - PH0_EDGE_PS) % PERIOD_PS) / PERIOD_PS * 360.0


def wrap_deg(angle):
    return (angle + 180.0) % 360.0 - 180.0


def wrap_ps(delay):
    return (delay + PERIOD_PS / 2) % PERIOD_PS - PERIOD_PS / 2


def per_code(data, edge, windows):
    """Phase, duty and edge-to-data error of each entry of SEQUENCE.

    DATA and EDGE are (rises, falls) of ck_data and ck_edge. Duty is read from
    the low time before the last rising edge, the part of the hold furthest
    from the code change."""
    rows = []
    for start, end in windows:
        rise_d, fall_d = last_edge(*data, start, end)
        rise_e, fall_e = last_edge(*edge, start, end)
        rows.append({
            "phase_d": phase_deg(rise_d),
            "phase_e": phase_deg(rise_e),
            "duty_d": 100.0 * (1.0 - (rise_d - fall_d) / PERIOD_PS),
            "duty_e": 100.0 * (1.0 - (rise_e - fall_e) / PERIOD_PS),
            "edge_to_data_ps": wrap_ps(rise_d - rise_e - PERIOD_PS / 4),
        })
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


def measure(waves, vdd):
    time = waves["time"] * 1e12
    half = vdd / 2
    clock_rises, _ = crossings(time, waves["xpi.clkd"], half)
    windows = code_windows(clock_rises, change_times())
    data = crossings(time, waves["ck_data"], half)
    edge = crossings(time, waves["ck_edge"], half)
    rows = per_code(data, edge, windows)
    results = {SEQUENCE[index]: rows[index] for index in range(CODES)}
    values = figures(results)
    values["wrap_drift_deg"] = wrap_deg(rows[CODES]["phase_d"] - rows[0]["phase_d"])

    # A unit's steering pair is briefly off while its weight moves, which pulls
    # its drain near ground, so the steady minimum leaves out SETTLE_PS after each update.
    span = (time >= windows[0][0]) & (time < windows[-1][1])
    steady = span.copy()
    for start, _ in windows:
        steady &= (time < start) | (time >= start + SETTLE_PS)
    drains = np.array([waves[name] for name in UNITS])
    values["unit_drain_min_v"] = float(drains[:, steady].min())
    values["unit_drain_mean_v"] = float(drains[:, span].mean())
    values["unit_drain_switching_min_v"] = float(drains[:, span].min())

    powers = []
    for start, end in windows:
        inside = (time >= start) & (time <= end)
        charge = np.trapezoid(waves["supply"][inside], time[inside])
        powers.append(-charge / (time[inside][-1] - time[inside][0]) * vdd * 1e6)
    values["power_uw"] = max(powers)

    after = windows[0][0]
    values["phase_spacing_error_ps"] = spacing_error_ps(
        [crossings(time, waves[name], half)[0] for name in PHASES], after)
    values["phase_rise_ps"] = max(edge_ps(time, waves[name], vdd, after) for name in PHASES)
    return rows, powers, values


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # below the lane's read run, which is the longest run of a sign-off
    work = folder / "sweep"
    work.mkdir(parents=True, exist_ok=True)
    (work / "pi.sp").write_text(deck(header, netlist, vdd))
    _, cpu_s = run_file(work / "pi.sp", work, "pi", niceness=10)
    rows, powers, values = measure(read_wrdata(work / "sweep.txt"), vdd)
    values["sweep_cpu_s"] = cpu_s

    for index, row in enumerate(rows):
        label = f"code {SEQUENCE[index]:2d}" if index < CODES else "code  0 after 63"
        print(f"{label}  data {row['phase_d']:7.2f} deg  edge {row['phase_e']:7.2f} deg  "
              f"duty {row['duty_d']:5.1f} {row['duty_e']:5.1f} %  edge to data {row['edge_to_data_ps']:6.1f} ps  "
              f"{powers[index]:6.0f} uW")
    for name, value in values.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, ValueError) as error:
        print(f"pi sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
