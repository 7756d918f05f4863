import json
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import datapath_answers as answers  # noqa: E402


# REFERENCE ARITHMETIC
def test_reference_fit_matches_least_squares():
    """The reference's slopes are the joint least-squares fit of straight lines and one shared sine gain."""
    rng = np.random.default_rng(3)
    lock_code = 11
    slope_true, gain_true = -1.6, 1.1
    centres, edge_starts = [], []
    unwrapped_lines = []
    for line in range(9):
        start = rng.uniform(0, 60)
        values = []
        for x in answers.LINE_CODES:
            value = start + slope_true * x + rng.normal(0, 0.6)
            values.append(round(value + gain_true * answers.shape(round(value) + 2 * lock_code) / 64))
        unwrapped_lines.append(values)
        if line < 8:
            centres.append([value % 64 for value in values])
        else:
            edge_starts = [value % 128 for value in values]
    result = answers.fit(centres, edge_starts, lock_code, 0, [30] * 8)

    # columns: an intercept a line, a slope a line, one shared gain
    rows, targets = [], []
    for line, values in enumerate(unwrapped_lines):
        for x, y in zip(answers.LINE_CODES, values):
            row = np.zeros(19)
            row[line], row[9 + line] = 1, x
            row[18] = answers.shape(y + 2 * lock_code)
            rows.append(row)
            targets.append(y)
    solution = np.linalg.lstsq(np.array(rows), np.array(targets, dtype=float), rcond=None)[0]
    assert result["gain"] / 65536 == pytest.approx(solution[18], abs=1e-4)
    for line in range(9):
        assert result["slopes"][line] == pytest.approx(-solution[9 + line] * 128, abs=1.5)


def test_reference_scan_keeps_the_first_of_equal_runs_and_wraps():
    bits = [1, 1, 0, 0, 1, 1, 0, 1, 1, 1]
    assert answers.scan(bits, 2) == (5, 11)
    assert answers.scan([1, 1, 0, 1, 1, 0], 2) == (2, 1)


def test_reference_range_flags_one_step_either_side():
    """A bit whose fitted centre lies one line step inside the reach trains; one step outside is flagged."""
    centres = [[40, 36, 32, 28, 24] for _ in range(8)]
    slopes = [256] * 8                     # one PI code a line code
    slips = [8] * 8
    windows = [(5, 35)] * 8
    assert not any(answers.range_flags(centres, 0, 0, slopes, slips, windows))
    inside = [list(row) for row in centres]
    inside[4] = [(value + 60) % 64 for value in centres[4]]   # 30 codes later
    assert not any(answers.range_flags(inside, 0, 0, slopes, slips, windows))
    outside = [list(row) for row in centres]
    outside[4] = [(value + 64) % 64 for value in centres[4]]  # 32 codes, the same centre a UI later
    flags = answers.range_flags(outside, 0, 0, slopes, [8, 8, 8, 8, 9, 8, 8, 8], windows)
    assert flags[4]


# THE LOGIC
@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not on PATH")
def test_datapath_gives_the_reference_answers(tmp_path, monkeypatch):
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    sources = [ROOT / "rtl" / "sweep_windows.sv", ROOT / "rtl" / "train_datapath.sv"]
    for source in sources:
        if not source.exists():
            raise FileNotFoundError(source)
    runner.build(sources=[str(path) for path in sources], hdl_toplevel="train_datapath",
                 build_dir=str(tmp_path / "build"), build_args=["-g2012"], timescale=("1ns", "1ps"), always=True,
                 log_file=str(tmp_path / "build.log"))
    monkeypatch.syspath_prepend(str(HERE))
    runner.test(test_module="datapath_answers", hdl_toplevel="train_datapath", build_dir=str(tmp_path / "build"),
                test_dir=str(tmp_path), extra_env={"DATAPATH_RESULTS": str(tmp_path / "results")},
                results_xml=str(tmp_path / "results.xml"), log_file=str(tmp_path / "sim.log"), seed=1)
    for case in ("random_bytes", "range_edges"):
        result_file = tmp_path / "results" / f"{case}.json"
        assert result_file.exists(), (tmp_path / "sim.log").read_text()[-3000:]
        result = json.loads(result_file.read_text())
        assert result["passed"], json.dumps(result["details"], indent=1)[:4000]
