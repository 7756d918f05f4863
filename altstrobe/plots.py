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
    start = lane.READ_DATA_START + 2e-9
    stop = time[-1] - lane.WORD_PERIOD
    level = float(np.mean(waves["v(xrx.vref_a)"][time > start]))
    eye = measure.eye(time, waves["v(dq)"], lane.UI, level, start, stop)

    # two UI a trace, the eye centre in the middle of the first UI
    origin = start + eye.centre_s - lane.UI / 2
    grid = np.linspace(0, 2 * lane.UI, 200)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for first in np.arange(origin, stop - 2 * lane.UI, lane.UI):
        axes.plot(grid * 1e12, np.interp(first + grid, time, waves["v(dq)"]) * 1e3, color="tab:blue", lw=0.4, alpha=0.5)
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
