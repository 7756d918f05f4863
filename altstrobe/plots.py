"""Eye plot of a lane run: python3 -m altstrobe.plots RUN_FOLDER OUTPUT.png TITLE"""

import sys
from pathlib import Path

import numpy as np

from altstrobe import lane, measure
from altstrobe.spice import read_wrdata


def read_eye(run_folder, output, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    waves = read_wrdata(Path(run_folder) / "read" / "read.txt")
    time = waves["time"]
    stop_time, window = lane.read_timing()
    sent = lane.read_patterns(lane.read_bit_count(stop_time))["victim"]
    start = lane.READ_DATA_START + 2e-9
    stop = window[1]
    level = float(np.mean(waves["v(xrx.vref_a)"][(time >= window[0]) & (time <= window[1])]))
    eye = measure.eye(time, waves[lane.DQ_AT_SAMPLERS], lane.UI, level, sent, lane.READ_DATA_START, lane.READ_DATA_START + 0.5e-9, stop)

    # two UI a trace, the eye centre in the middle of the first UI
    origin = lane.READ_DATA_START + eye.centre_s + lane.UI * np.ceil((start - lane.READ_DATA_START - eye.centre_s) / lane.UI) - lane.UI / 2
    grid = np.linspace(0, 2 * lane.UI, 200)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for first in np.arange(origin, stop - 2 * lane.UI, lane.UI):
        axes.plot(grid * 1e12, np.interp(first + grid, time, waves[lane.DQ_AT_SAMPLERS]) * 1e3, color="tab:blue", lw=0.4, alpha=0.5)
    axes.axhline(level * 1e3, color="k", lw=0.6, ls="--")
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("DQ at the sampler input (mV)")
    axes.set_title(f"{title}: {eye.width_ui:.2f} UI, {eye.height_v * 1e3:.0f} mV", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    read_eye(*sys.argv[1:])
