import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("crossed", Path(__file__).resolve().parent.parent / "benches" / "crossed.py")
crossed = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossed)

LOG = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
tedge               =  1.090400e-09
vref_s                                0.570318
resolve_ps = 652.5
errors = 0
kick_mv = 1.49
resolve_ps = 661.25
note = nan
"""


def test_figures_keep_echoes_and_drop_measures():
    found = crossed.figures(LOG)
    assert found["resolve_ps"] == pytest.approx(661.25)
    assert found["errors"] == 0
    assert "tedge" not in found and "vref_s" not in found


def write_run(folder, bench, corner, text):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)


def test_read_run_fails_without_a_log(tmp_path):
    with pytest.raises(crossed.MissingRun):
        crossed.read_run(tmp_path, "sampler", "slow_cold")


def test_read_run_fails_without_figures(tmp_path):
    write_run(tmp_path, "sampler", "slow_cold", "Error: measure  t_q  when(WHEN) : out of interval\n")
    with pytest.raises(crossed.MissingRun):
        crossed.read_run(tmp_path, "sampler", "slow_cold")


def test_table_puts_each_corner_in_its_column():
    text = crossed.table("sampler", {"fast_hot": {"resolve_ps": 300.0}, "slow_cold": {"resolve_ps": 727.0}},
                         ["slow_cold", "fast_hot"])
    assert "| resolve_ps | 727 | 300 |" in text
    text = crossed.table("sampler", {"slow_cold": {"resolve_ps": 727.0}}, ["slow_cold", "fast_hot"])
    assert "| resolve_ps | 727 | - |" in text
