import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

from model import eye
from model.lane import ByteLane, Codes
from model.params import Parameters

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402


def bathtub(folder, output):
    """Bathtub of the stressed byte's worst sampler from a model bench run folder."""
    folder = Path(folder)
    params = Parameters.from_json(folder / "parameters.json")
    result = json.loads((folder / "train_stressed" / "result.json").read_text())
    codes = Codes(**result["codes"])
    scenario = eye.stressed_scenario()
    shift = eye.track_shift_s(params, scenario, codes)
    eyes = eye.sampler_eyes(params, scenario, codes, shift_s=shift)
    worst = min(eyes, key=lambda item: item.trained_width_s)

    lane = ByteLane(params, scenario)
    lane.set_codes(codes)
    lane.apply_codes()
    lane.clock = lane.clock + shift
    offsets = np.arange(-params.ui_s, params.ui_s + eye.SWEEP_STEP_S / 2, eye.SWEEP_STEP_S)
    phase = 0 if worst.sampler == "a" else 1
    rates = eye.bit_error_rate(params, lane, worst.line, phase, offsets)
    jittered = eye.with_jitter(rates, eye.SWEEP_STEP_S, params.jitter_rms_s)

    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    axes.semilogy(offsets / params.ui_s, np.maximum(rates, 1e-18), color="0.6", label="ISI, crosstalk and noise")
    axes.semilogy(offsets / params.ui_s, np.maximum(jittered, 1e-18), color="k",
                  label=f"with {params.jitter_rms_s * 1e12:.0f} ps rms jitter")
    axes.axhline(eye.TARGET_BER, color="r", linewidth=0.8)
    axes.axvline(0.0, color="b", linewidth=0.8, linestyle=":")
    axes.set_ylim(1e-18, 1)
    axes.set_xlim(-0.8, 0.8)
    axes.set_xlabel("sampling instant from the trained one (UI)")
    axes.set_ylabel("bit error rate")
    axes.set_title(f"DQ{worst.line} sampler {worst.sampler}, stressed byte, {params.corner} (model estimate)")
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    return worst


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m model.bathtub MODEL_RUN_FOLDER OUTPUT.png")
    found = bathtub(sys.argv[1], sys.argv[2])
    print(f"worst sampler DQ{found.line} {found.sampler}: {found.left_s * 1e12:.1f} ps before, "
          f"{found.right_s * 1e12:.1f} ps after the trained instant")
