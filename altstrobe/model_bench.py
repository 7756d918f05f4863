import resource
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from altstrobe import blocks, measure, prbs
from altstrobe.bench import Corner, signoff_corner
from altstrobe.spice import SimulationError
from altstrobe.train import train
from model import eye
from model.lane import DQ_LINES, Codes, Scenario

# The matched eye takes the lane's read: PRBS7 on the victim and PRBS15 on both
# neighbours from the same instant, long enough for the lane's window.
MATCHED_BITS = 176
MATCHED_STEP_S = 1e-12
MATCHED_SETTLE_BITS = 24

# over-range byte: its spread is this much wider than the line's measured range
OVERRANGE_FACTOR = 1.3


@dataclass
class Trained:
    codes: Codes
    matched_eye_ui: float
    figures: dict = field(default_factory=dict)


# SCENARIOS

def lane_scenario():
    """The transistor lane's read: every line as the lane's victim, no skew, no duty error."""
    return Scenario(noise=True)


def overrange_scenario(params, seed=11):
    """A byte whose skew spreads wider than the data line reaches at this corner."""
    random = np.random.default_rng(seed)
    spread = random.uniform(0.0, 1.0, DQ_LINES)
    spread = (spread - spread.min()) / (spread.max() - spread.min()) - 0.5
    width = OVERRANGE_FACTOR * params.deskew_s[-1]
    return Scenario(skew_s=list(spread * width), noise=True)


# MATCHED EYE

def matched_eye(params, codes):
    """Eye width at the DQ sampler input for the lane's own patterns, noiseless, measured
    as the lane measures its transistor eye."""
    victim = np.array(prbs.prbs7(MATCHED_BITS, prbs.SEEDS["victim"]))
    left = np.array(prbs.prbs15(MATCHED_BITS, prbs.SEEDS_15["aggressor_left"]))
    right = np.array(prbs.prbs15(MATCHED_BITS, prbs.SEEDS_15["aggressor_right"]))
    first = params.launch_s
    stop = first + MATCHED_BITS * params.ui_s
    instants = np.arange(first, stop, MATCHED_STEP_S)
    voltage = eye.pad_waveform(params, victim, left, right, instants)
    level = params.dac_v[codes.vref_a[0]]
    start = first + MATCHED_SETTLE_BITS * params.ui_s
    return measure.eye(instants, voltage, params.ui_s, level, victim, first, start, stop - params.ui_s)


# TRAINING

def flagged(result):
    """True when training raised any flag or did not lock."""
    for name, value in result.flags.items():
        if name == "locked":
            if not value:
                return True
        elif any(value) if isinstance(value, list) else bool(value):
            return True
    return False


def code_figures(prefix, codes, lines=DQ_LINES):
    figures = {f"{prefix}_pi_code": codes.pi, f"{prefix}_edge_deskew_code": codes.edge_deskew}
    for line in range(lines):
        figures[f"{prefix}_dq{line}_deskew_code"] = codes.dq_deskew[line]
        figures[f"{prefix}_dq{line}_vref_a_code"] = codes.vref_a[line]
        figures[f"{prefix}_dq{line}_vref_b_code"] = codes.vref_b[line]
    return figures


def trained_lane(params, folder):
    result = train(params, lane_scenario(), folder / "train_lane", seed=1)
    eye_found = matched_eye(params, result.codes)
    figures = code_figures("lane", result.codes, lines=1)
    figures["lane_flagged"] = int(flagged(result))
    figures["matched_eye_ui"] = eye_found.width_ui
    figures["matched_eye_height_mv"] = eye_found.height_v * 1e3
    return result, eye_found.width_ui, figures


def stressed_eye(params, folder):
    scenario = eye.stressed_scenario()
    result = train(params, scenario, folder / "train_stressed", seed=2)
    figures = code_figures("stressed", result.codes)
    width, worst, eyes, terms = eye.trained_eye_width_ui(params, scenario, result.codes)
    figures.update({f"stressed_{name}": value for name, value in terms.items()})
    figures["stressed_flagged"] = int(flagged(result))
    figures["stressed_worst_line"] = worst.line
    figures["stressed_worst_left_ps"] = worst.left_s * 1e12
    figures["stressed_worst_right_ps"] = worst.right_s * 1e12
    figures["stressed_smallest_span_ui"] = min(item.span_s for item in eyes) / params.ui_s
    # a byte that training flags has no eye to claim
    figures["eye_width_ui"] = 0.0 if flagged(result) else width
    return figures


def overrange(params, folder):
    scenario = overrange_scenario(params)
    result = train(params, scenario, folder / "train_overrange", seed=3)
    return {
        "overrange_spread_ps": (max(scenario.skew_s) - min(scenario.skew_s)) * 1e12,
        "overrange_flagged": int(bool(result.flags["over_range"])),
    }


# BENCH

def model_figures(params):
    figures = dict(params.figures)
    figures["jitter_rms_ps"] = params.jitter_rms_s * 1e12
    figures["noise_rms_mv"] = params.noise_rms_v * 1e3
    figures["deskew_range_ps"] = params.deskew_s[-1] * 1e12
    return figures


def corner_parameters(corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    own = Corner(name=corner.name, vdd=corner.vdd, header=corner.header, netlist=corner.netlist, folder=folder)
    params = blocks.measure_blocks(own)
    params.to_json(folder / "parameters.json")
    return params


def trained_at_corner(corner):
    """Codes that the logic trains on the model of this corner, for the lane's own read,
    and the model's matched eye. Runs in the corner folder's own model/ folder."""
    folder = Path(corner.folder) / "model"
    params = corner_parameters(corner, folder)
    result, matched_ui, figures = trained_lane(params, folder)
    if flagged(result):
        raise SimulationError(f"the lane's own read trained on the model with flags {result.flags}")
    figures.update(model_figures(params))
    return Trained(codes=result.codes, matched_eye_ui=matched_ui, figures=figures)


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def run_bench(corner):
    folder = Path(corner.folder)
    params = corner_parameters(corner, folder)
    blocks_cpu = cpu_seconds()
    figures = model_figures(params)
    _, _, lane_figures = trained_lane(params, folder)
    figures.update(lane_figures)
    figures.update(stressed_eye(params, folder))
    figures.update(overrange(params, folder))
    figures["blocks_cpu_s"] = blocks_cpu
    figures["model_and_training_cpu_s"] = cpu_seconds() - blocks_cpu
    return figures


def corner_from_environment():
    return signoff_corner("the model bench")


def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, (bool, int, np.integer)):
            print(f"{name} = {int(value)}")
        else:
            print(f"{name} = {float(value):.6g}")


def main():
    started = time.time()
    figures = run_bench(corner_from_environment())
    figures["cpu_s"] = cpu_seconds()
    figures["wall_s"] = time.time() - started
    print("note: eye_width_ui is an estimate at a bit error rate of 1e-12 from the model, with the jitter and noise printed")
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, RuntimeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
