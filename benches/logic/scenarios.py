import json
import re
from dataclasses import replace
from pathlib import Path

import numpy as np

from model.lane import DQ_LINES, SAMPLERS, Scenario
from model.params import DESKEW_CODES, Parameters

CASES_FOLDER = Path(__file__).resolve().parents[2] / "tests" / "cases" / "logic"
SCENARIO_KEYS = {"skew_ps", "common_offset_ps", "duty_error", "dqs_duty", "dqs_mode", "dq_sampler_offset_mv",
                 "dqs_sampler_offset_mv", "drift_ps_per_period", "dqs_offset_ps", "noise"}
SAMPLER_NAME = re.compile(r"^([0-7])([ab])$")   # line, then a for the rising sampler (vref_a) or b (vref_b)


def load(name):
    """A case's setup numbers from tests/cases/logic/NAME.json."""
    path = CASES_FOLDER / f"{name}.json"
    if not path.exists():
        raise FileNotFoundError(f"no case file {path}")
    return json.loads(path.read_text())


def sampler_index(name):
    match = SAMPLER_NAME.match(name)
    if not match:
        raise ValueError(f"sampler {name!r} is not a line 0-7 followed by a or b")
    return 2 * int(match.group(1)) + (match.group(2) == "b")


def scenario(block):
    """The behavioural lane's Scenario from a case's scenario block, which gives times in ps and offsets in mV."""
    unknown = set(block) - SCENARIO_KEYS
    if unknown:
        raise ValueError(f"unknown scenario entry {', '.join(sorted(unknown))}")
    offsets = [0.0] * SAMPLERS
    for name, value in block.get("dq_sampler_offset_mv", {}).items():
        offsets[sampler_index(name)] = value * 1e-3
    offsets[2 * DQ_LINES:] = [value * 1e-3 for value in block.get("dqs_sampler_offset_mv", [0.0, 0.0])]
    result = Scenario(
        skew_s=[value * 1e-12 for value in block.get("skew_ps", [0.0] * DQ_LINES)],
        common_offset_s=block.get("common_offset_ps", 0.0) * 1e-12,
        duty_error=list(block.get("duty_error", [0.0] * DQ_LINES)),
        dqs_duty=block.get("dqs_duty", 0.5),
        dqs_mode=block.get("dqs_mode", "toggle"),
        sampler_offset_v=offsets,
        drift_s_per_period=block.get("drift_ps_per_period", 0.0) * 1e-12,
        dqs_offset_s=block.get("dqs_offset_ps", 0.0) * 1e-12,
        noise=block.get("noise", True))
    result.check()
    return result


def over_range_skew(params, block):
    """Skews for two lines set apart by a share of the line range that the model gives, the rest centred."""
    first, second = block["lines"]
    reach = params.deskew_s[-1] * block["share_of_line_range"] / 2
    skew = [0.0] * DQ_LINES
    skew[first], skew[second] = -reach, reach
    return skew


def parameters(setup):
    """The corner's nominal parameters, with every line at one step where the case asks for it."""
    params = Parameters.nominal(setup["corner"])
    if "line_step_ps" in setup:
        table = (np.arange(DESKEW_CODES) * setup["line_step_ps"] * 1e-12).tolist()
        params = replace(params, deskew_s=table, edge_deskew_s=list(table))
    return params


def case_lane_setup(setup, params=None):
    """Parameters and scenario of a case file, with its over-range skews applied."""
    params = params or parameters(setup)
    result = scenario(setup.get("scenario", {}))
    if "over_range" in setup:
        result = replace(result, skew_s=over_range_skew(params, setup["over_range"]))
    return params, result
