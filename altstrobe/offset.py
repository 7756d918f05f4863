import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from altstrobe.spice import SimulationError, run_file

BITS = 6
TOP_CODE = 2 ** BITS - 1
START_CODE = 32
DECISIONS = 1  # ngspice is noiseless in transient, so a repeated decision at one level reads the same
PERIOD_PS = 1250.0
CLOCK_EDGE_PS = 40.0
CLOCK_START_PS = 200.0
CODE_EDGE_PS = 40.0
MOVE_PS = 100.0
LOGIC_CLOCK_NS = 10.0
READ_DELAY_PS = 1150.0  # after the sampler's own rising clock edge, just before its next
UNDECIDED = (0.35, 0.65)  # of vdd, a q level read there is no decision
STEP_CAP_PS = 10
DWELL_CAP_PS = 20000  # clocks held, only the DAC settles
WINDOW_MV = 16.0  # input bisection span either side of the rest level
BISECTIONS = 6
TRACE = "trace.txt"
SEQUENCER = Path(__file__).resolve().parent.parent / "rtl" / "train_seq.sv"


def dac_dwell_ns(source=SEQUENCER):
    """The sequencer's wait after a reference code change, read from its RTL."""
    text = Path(source).read_text()
    hit = re.search(r"parameter\s+int\s+DAC_DWELL\s*=\s*(\d+)", text)
    if not hit:
        raise SimulationError(f"no DAC_DWELL parameter in {source}")
    return int(hit.group(1)) * LOGIC_CLOCK_NS


# DECK

def code_levels(code, vdd):
    return [vdd * ((code >> bit) & 1) for bit in range(BITS)]


def read_times_ps(falling):
    """Times at which a sampler's decisions are read, one a clock cycle."""
    first = CLOCK_START_PS + CLOCK_EDGE_PS / 2 + (PERIOD_PS / 2 if falling else 0.0)
    return [first + cycle * PERIOD_PS + READ_DELAY_PS for cycle in range(DECISIONS)]


def decision_stop_ps():
    return read_times_ps(falling=True)[-1] + 50.0


def keep(names):
    """Copy vectors of the analysis just run into the constant plot, where later steps can see them."""
    return ["set run = $curplot", "setplot const"] + [f"let {name} = {{$run}}.{name}" for name in names]


def pins(drive, trial):
    """Control lines that set the code pins of both selectors to move from DRIVE to TRIAL with real edges."""
    lines = []
    for side in ("a", "b"):
        for bit in range(BITS):
            lines += [
                f"let old = vsup*(floor({drive}_{side}/{2 ** bit}) - 2*floor({drive}_{side}/{2 ** (bit + 1)}))",
                f"let new = vsup*(floor({trial}_{side}/{2 ** bit}) - 2*floor({trial}_{side}/{2 ** (bit + 1)}))",
                f"alter @vc{side}{bit}[pwl] = [ 0 $&old {MOVE_PS}p $&old {MOVE_PS + CODE_EDGE_PS}p $&new ]",
            ]
    return lines


def clocks(running):
    """Sampler clocks for the decisions, or held low through the dwell. A held clock still needs its first
    edge and period past the run, or its breakpoints cut every step of the dwell to a few ps."""
    if running:
        low, high, start, period = "0", "$&vsup", f"{CLOCK_START_PS}p", f"{PERIOD_PS}p"
    else:
        low, high, start, period = "0", "0", "10u", "20u"
    return [
        f"alter @vck[pulse] = [ {low} {high} {start} {CLOCK_EDGE_PS}p {CLOCK_EDGE_PS}p "
        f"{PERIOD_PS / 2 - CLOCK_EDGE_PS}p {period} ]",
        f"alter @vckb[pulse] = [ {high} {low} {start} {CLOCK_EDGE_PS}p {CLOCK_EDGE_PS}p "
        f"{PERIOD_PS / 2 - CLOCK_EDGE_PS}p {period} ]",
    ]


def ended(stop_ps, label):
    return [
        "let tend = time[length(time) - 1]",
        f"if tend lt {stop_ps * 0.999e-12}",
        f"  echo \"offset: {label}: transient ended at $&tend s\"",
        "  quit 1",
        "end",
    ]


def dwell_lines(label, dwell_ns):
    """The code pins move from the code before to the trial code and the DAC is left for the dwell with the
    sampler clocks held. Only resistors and capacitors move here, so the step cap is looser."""
    stop = MOVE_PS + CODE_EDGE_PS + dwell_ns * 1e3
    lines = pins("drive", "trial") + clocks(False) + [f"tran 1n {stop}p 0 {DWELL_CAP_PS}p"] + ended(stop, label)
    lines += [
        "let dwell_a = v(vref_a)[length(time) - 1]",
        "let dwell_b = v(vref_b)[length(time) - 1]",
    ] + keep(["dwell_a", "dwell_b"]) + ["destroy all"]
    return lines


def decision_lines(label, judged=("a", "b")):
    """Clocked decisions of both samplers from the operating point at the trial code. A sampler outside JUDGED
    may sit near its own trip, so its q is counted but not required to have resolved."""
    stop = decision_stop_ps()
    lines = pins("trial", "trial") + clocks(True) + [f"tran 1p {stop}p 0 {STEP_CAP_PS}p"] + ended(stop, label)
    lines += ["let settled_a = v(vref_a)[0]", "let settled_b = v(vref_b)[0]"]
    for side, falling in (("a", False), ("b", True)):
        times = read_times_ps(falling)
        lines.append(f"let ones_{side} = 0")
        for time in times:
            lines += [
                "let q = -10",
                f"meas tran q find v(q_{side}) at={time}p",
                "if q lt -5",
                f"  echo \"offset: {label}: no q_{side} reading at {time} ps\"",
                "  quit 1",
                "end",
            ]
            if side in judged:
                lines += [
                    f"if (q lt {UNDECIDED[1]}*vsup) & (q gt {UNDECIDED[0]}*vsup)",
                    f"  echo \"offset: {label}: sampler {side} undecided at {time} ps, q = $&q V\"",
                    "  quit 1",
                    "end",
                ]
            lines.append(f"let ones_{side} = ones_{side} + (q gt half)")
        lines += [
            f"let vref_{side}_read = -1",
            f"meas tran vref_{side}_read avg v(vref_{side}) from={CLOCK_START_PS}p to={stop}p",
            f"if vref_{side}_read le 0",
            f"  echo \"offset: {label}: no vref_{side} reading\"",
            "  quit 1",
            "end",
        ]
    lines += [
        "let pad_read = -1",
        f"meas tran pad_read avg v(pad) from={CLOCK_START_PS}p to={stop}p",
        "if pad_read le 0",
        f"  echo \"offset: {label}: no pad reading\"",
        "  quit 1",
        "end",
    ]
    lines += keep(["ones_a", "ones_b", "vref_a_read", "vref_b_read", "settled_a", "settled_b", "pad_read"])
    lines.append("destroy all")
    return lines


def trial_lines(label, dwell_ns):
    lines = [f"* {label.upper()}"] + dwell_lines(label, dwell_ns) + decision_lines(label)
    for side in ("a", "b"):
        lines.append(f"echo \"trial {side} {label} $&trial_{side} $&ones_{side} $&vref_{side}_read "
                     f"$&dwell_{side} $&settled_{side} $&pad_read\" >> {TRACE}")
    lines += ["let drive_a = trial_a", "let drive_b = trial_b", ""]
    return lines


def search_lines(dwell_ns):
    """The training sequencer's Vref step: a binary search from the top bit, then the found code and the one
    above are read again and the one nearer half ones is kept."""
    half = DECISIONS / 2
    lines = [
        "let code_a = 0",
        "let code_b = 0",
        f"let trial_a = {START_CODE}",
        f"let trial_b = {START_CODE}",
        f"let drive_a = {START_CODE}",
        f"let drive_b = {START_CODE}",
        "",
    ]
    for bit in range(BITS - 1, -1, -1):
        lines += trial_lines(f"bit{bit}", dwell_ns)
        for side in ("a", "b"):
            lines += [
                f"if ones_{side} gt {half}",
                f"  let code_{side} = trial_{side}",
                "end",
                f"let trial_{side} = code_{side}" + (f" + {2 ** (bit - 1)}" if bit else ""),
            ]
        lines.append("")
    lines += trial_lines("low", dwell_ns)
    for side in ("a", "b"):
        lines += [
            f"let low_{side} = ones_{side}",
            f"let trial_{side} = code_{side} + 1",
            f"if code_{side} eq {TOP_CODE}",
            f"  let trial_{side} = {TOP_CODE}",
            "end",
        ]
    lines += trial_lines("high", dwell_ns)
    for side in ("a", "b"):
        lines += [
            f"let chosen_{side} = code_{side}",
            f"let outside_{side} = (code_{side} eq {TOP_CODE}) | ((code_{side} eq 0) & (low_{side} le {half}))",
            f"if (outside_{side} eq 0) & (ones_{side} le {half}) & (low_{side} gt {half})",
            f"  if {half} - ones_{side} lt low_{side} - {half}",
            f"    let chosen_{side} = code_{side} + 1",
            "  end",
            "end",
            f"echo \"chosen {side} $&chosen_{side} $&outside_{side}\" >> {TRACE}",
        ]
    return lines


def bisection_lines(side):
    """Input bisection with both codes held at their chosen values: the pad level at which SIDE's sampler trips.
    A trip outside the window leaves one decision only, which the trace check refuses."""
    low, high = f"pad_low_{side}", f"pad_high_{side}"
    half = DECISIONS / 2
    lines = [
        f"* {side.upper()} INPUT BISECTION",
        f"let {low} = half - {WINDOW_MV * 1e-3}",
        f"let {high} = half + {WINDOW_MV * 1e-3}",
        "let trial_a = chosen_a",
        "let trial_b = chosen_b",
    ]
    lines += [
        "let step = 0",
        f"while step lt {BISECTIONS}",
        f"  let level = ({low} + {high})/2",
        "  alter vterm dc = $&level",
    ]
    lines += ["  " + line for line in decision_lines(f"{side} bisection", judged=(side,))]
    lines += [
        f"  echo \"bisect {side} $&pad_read $&ones_{side} $&vref_{side}_read\" >> {TRACE}",
        f"  if ones_{side} gt {half}",
        f"    let {high} = level",
        "  else",
        f"    let {low} = level",
        "  end",
        "  let step = step + 1",
        "end",
        "alter vterm dc = $&half",
        "",
    ]
    return lines


def deck(header, netlist, vdd, dwell_ns):
    lines = [
        "offset: Vref search and residual offset of the two DQ samplers at the idle pad",
        f".include {header}",
        f".include {netlist}",
        "",
        "* SUPPLY",
        "vdd vdd 0 {vdd}",
        "",
        "* TERMINATION",
        "* DRAM off and termination on: the pad rests at the midpoint through the 60 ohm Thevenin source.",
        "vterm term 0 dc {vdd/2}",
        "rterm term pad 60",
        "xpad pad vdd 0 pad_esd",
        "cw_dq pad 0 5f ; est wire, pad to samplers 50 um",
        "xesd2 pad dq_in vdd 0 esd_secondary",
        "",
        "* CODE PINS",
    ]
    for side in ("a", "b"):
        for bit, level in enumerate(code_levels(START_CODE, vdd)):
            lines += [f"vc{side}{bit} cs{side}{bit} 0 pwl(0 {level:g} 1n {level:g})",
                      f"rc{side}{bit} cs{side}{bit} code_{side}{bit} 1k"]
    lines += [
        "",
        "xdac code_a0 code_a1 code_a2 code_a3 code_a4 code_a5 code_b0 code_b1 code_b2 code_b3 code_b4 code_b5",
        "+ vref_a vref_b vref_s vdd 0 vref_dac",
        "",
        "* SAMPLER CLOCKS",
        "* 800 MHz through 100 ohm with 40 ps edges, held low while the DAC dwells",
        f"vck cks 0 pulse(0 {{vdd}} {CLOCK_START_PS}p {CLOCK_EDGE_PS}p {CLOCK_EDGE_PS}p "
        f"{PERIOD_PS / 2 - CLOCK_EDGE_PS}p {PERIOD_PS}p)",
        f"vckb ckbs 0 pulse({{vdd}} 0 {CLOCK_START_PS}p {CLOCK_EDGE_PS}p {CLOCK_EDGE_PS}p "
        f"{PERIOD_PS / 2 - CLOCK_EDGE_PS}p {PERIOD_PS}p)",
        "rck cks ck 100",
        "rckb ckbs ckb 100",
        "",
        "* SAMPLERS",
        "xs_a dq_in vref_a ck q_a qb_a vdd 0 sampler",
        "xs_b dq_in vref_b ckb q_b qb_b vdd 0 sampler",
        "cq_a q_a 0 6f ; equivalent demux4 input",
        "cqb_a qb_a 0 6f",
        "cq_b q_b 0 6f ; equivalent demux4 input",
        "cqb_b qb_b 0 6f",
        "",
        ".control",
        "set num_threads=1",
        f"shell rm -f {TRACE}",
        "save v(pad) v(vref_a) v(vref_b) v(q_a) v(q_b)",
        f"let vsup = {vdd}",
        "let half = vsup/2",
        "",
        "* DAC ENDS AND REST LEVEL",
        "let trial_a = 0",
        f"let trial_b = {TOP_CODE}",
    ]
    lines += pins("trial", "trial")
    lines += ["op", "let end_a0 = v(vref_a)", "let end_b63 = v(vref_b)", "let pad_rest = v(pad)"]
    lines += keep(["end_a0", "end_b63", "pad_rest"]) + ["destroy all"]
    lines += [f"let trial_a = {TOP_CODE}", "let trial_b = 0"]
    lines += pins("trial", "trial")
    lines += ["op", "let end_a63 = v(vref_a)", "let end_b0 = v(vref_b)"]
    lines += keep(["end_a63", "end_b0"]) + ["destroy all"]
    lines += [
        f"echo \"dac $&end_a0 $&end_a63 $&end_b0 $&end_b63\" >> {TRACE}",
        f"echo \"rest $&pad_rest\" >> {TRACE}",
        "",
    ]
    lines += search_lines(dwell_ns)
    lines += [""]
    lines += bisection_lines("a")
    lines += bisection_lines("b")
    lines += [f"echo \"done\" >> {TRACE}", "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# TRACE

@dataclass
class Trial:
    label: str
    code: int
    ones: int
    vref_read: float
    dwell_end: float
    settled: float
    pad: float


@dataclass
class Trace:
    dac_a: tuple   # vref_a at codes 0 and 63
    dac_b: tuple
    rest: float
    trials: dict   # side -> list of Trial
    chosen: dict   # side -> (code, outside)
    bisect: dict   # side -> list of (pad, ones, vref)


def _numbers(fields, count, line_number):
    if len(fields) != count:
        raise SimulationError(f"trace line {line_number}: {len(fields)} fields, expected {count}")
    try:
        return [float(field) for field in fields]
    except ValueError as error:
        raise SimulationError(f"trace line {line_number}: not a number") from error


def _code(value, line_number):
    if value != int(value) or not 0 <= value <= TOP_CODE:
        raise SimulationError(f"trace line {line_number}: {value} is not a code")
    return int(value)


def _ones(value, line_number):
    if value != int(value) or not 0 <= value <= DECISIONS:
        raise SimulationError(f"trace line {line_number}: {value} is not a count of {DECISIONS} decisions")
    return int(value)


def parse_trace(text):
    dac = rest = None
    trials = {"a": [], "b": []}
    chosen = {}
    bisect = {"a": [], "b": []}
    done = False
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        kind, rest_fields = fields[0], fields[1:]
        if done:
            raise SimulationError(f"trace line {number}: text after the end")
        if kind == "dac":
            dac = _numbers(rest_fields, 4, number)
        elif kind == "rest":
            rest = _numbers(rest_fields, 1, number)[0]
        elif kind in ("trial", "chosen", "bisect"):
            if len(rest_fields) < 1 or rest_fields[0] not in ("a", "b"):
                raise SimulationError(f"trace line {number}: no sampler name")
            side = rest_fields[0]
            if kind == "trial":
                if len(rest_fields) != 8:
                    raise SimulationError(f"trace line {number}: {len(rest_fields)} fields, expected 8")
                code, ones, vref_read, dwell_end, settled, pad = _numbers(rest_fields[2:], 6, number)
                trials[side].append(Trial(rest_fields[1], _code(code, number), _ones(ones, number),
                                          vref_read, dwell_end, settled, pad))
            elif kind == "chosen":
                code, outside = _numbers(rest_fields[1:], 2, number)
                chosen[side] = (_code(code, number), bool(outside))
            else:
                pad, ones, vref = _numbers(rest_fields[1:], 3, number)
                bisect[side].append((pad, _ones(ones, number), vref))
        elif kind == "done":
            done = True
        else:
            raise SimulationError(f"trace line {number}: unknown record {kind!r}")
    if not done:
        raise SimulationError("trace ends before the search finished")
    if dac is None or rest is None or set(chosen) != {"a", "b"}:
        raise SimulationError("trace lacks the DAC ends, the rest level or a chosen code")
    return Trace(dac_a=(dac[0], dac[1]), dac_b=(dac[2], dac[3]), rest=rest, trials=trials, chosen=chosen,
                 bisect=bisect)


# SEARCH

def majority(ones):
    return ones > DECISIONS / 2


def replay(counts):
    """Codes that the sequencer tries for a sampler whose trials read COUNTS ones (six search trials, the
    found code, the code above) and the code it keeps, with its out-of-range flag."""
    if len(counts) != BITS + 2:
        raise SimulationError(f"{len(counts)} trials, the search takes {BITS + 2}")
    code, trial, tried = 0, START_CODE, []
    for bit in range(BITS - 1, -1, -1):
        tried.append(trial)
        if majority(counts[len(tried) - 1]):
            code = trial
        trial = code + (1 << (bit - 1)) if bit else code
    tried.append(code)
    low = counts[BITS]
    tried.append(min(code + 1, TOP_CODE))
    high = counts[BITS + 1]
    half = DECISIONS / 2
    outside = code == TOP_CODE or (code == 0 and low <= half)
    chosen = code
    if not outside and high <= half < low and half - high < low - half:
        chosen = code + 1
    return tried, chosen, outside


def trip_level(points):
    """Pad level at which a sampler trips, from (pad, ones) readings: the middle of the gap between the highest
    level read low and the lowest read high, and the width of that gap."""
    lows = [pad for pad, ones in points if not majority(ones)]
    highs = [pad for pad, ones in points if majority(ones)]
    if not lows or not highs:
        raise SimulationError("the input bisection never saw both decisions")
    if max(lows) >= min(highs):
        raise SimulationError(f"decisions are not monotonic in the pad level: low at {max(lows):.6g} V, "
                              f"high at {min(highs):.6g} V")
    return (max(lows) + min(highs)) / 2, min(highs) - max(lows)


@dataclass
class Sampler:
    code: int
    outside: bool
    trip_v: float
    resolution_v: float
    vref_v: float
    offset_v: float
    residual_v: float
    settle_v: float


def judge_sampler(trace, side):
    trials = trace.trials[side]
    tried, chosen, outside = replay([trial.ones for trial in trials])
    applied = [trial.code for trial in trials]
    if applied != tried:
        raise SimulationError(f"sampler {side}: the deck tried codes {applied}, the sequencer would try {tried}")
    if trace.chosen[side] != (chosen, outside):
        raise SimulationError(f"sampler {side}: the deck kept {trace.chosen[side]}, the sequencer keeps "
                              f"{(chosen, outside)}")

    # The decisions start from the operating point at the trial code, so the DAC must have come within a
    # fraction of a step of that level by the end of the dwell.
    settle = max(abs(trial.dwell_end - trial.settled) for trial in trials)

    points = [(pad, ones) for pad, ones, _ in trace.bisect[side]]
    trip, resolution = trip_level(points)
    vref = sum(vref for _, _, vref in trace.bisect[side]) / len(trace.bisect[side])
    return Sampler(code=chosen, outside=outside, trip_v=trip, resolution_v=resolution, vref_v=vref,
                   offset_v=trip - vref, residual_v=abs(trip - trace.rest), settle_v=settle)


def dac_step(trace):
    steps = [(trace.dac_a[1] - trace.dac_a[0]) / TOP_CODE, (trace.dac_b[1] - trace.dac_b[0]) / TOP_CODE]
    if min(steps) <= 0:
        raise SimulationError(f"the DAC does not rise with its code: steps {steps} V")
    return sum(steps) / 2


def figures(trace, cpu_s):
    step = dac_step(trace)
    samplers = {side: judge_sampler(trace, side) for side in ("a", "b")}
    for side, sampler in samplers.items():
        if sampler.outside:
            raise SimulationError(f"sampler {side}: its trip lies outside the DAC span")
    result = {"residual_mv": max(sampler.residual_v for sampler in samplers.values()) * 1e3}
    for side, sampler in samplers.items():
        result[f"residual_{side}_mv"] = sampler.residual_v * 1e3
        result[f"offset_{side}_mv"] = sampler.offset_v * 1e3
        result[f"code_{side}"] = sampler.code
        result[f"settle_{side}_lsb"] = sampler.settle_v / step
    result["dac_step_mv"] = step * 1e3
    result["pad_mv"] = trace.rest * 1e3
    result["trip_resolution_mv"] = max(sampler.resolution_v for sampler in samplers.values()) * 1e3
    result["cpu_s"] = cpu_s
    return result


# SIGNOFF RUN

def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise SimulationError(f"{error.args[0]} is not set; run the bench through signoff") from error
    folder = folder / "offset"
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / "offset.sp"
    deck_path.write_text(deck(header, netlist, vdd, dac_dwell_ns()))
    try:
        log, cpu = run_file(deck_path, folder, "offset")
    except SimulationError as error:
        log_path = folder / "offset.log"
        reasons = re.findall(r"^offset: .*$", log_path.read_text(), flags=re.MULTILINE) if log_path.is_file() else []
        raise SimulationError("; ".join(reasons + [str(error)])) from error
    if re.search(r"^offset: ", log, flags=re.MULTILINE):
        raise SimulationError("the deck stopped the search (see offset.log)")
    trace_path = folder / TRACE
    if not trace_path.is_file():
        raise SimulationError(f"no trace {trace_path}")
    for name, value in figures(parse_trace(trace_path.read_text()), cpu).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
