import pytest

from altstrobe.flow import FlowError, main, stage_folders, synth_figures

STAT = """
16. Printing statistics.

=== altstrobe_top ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        |
     2210        - wires
     2390        - wire bits
      662        - port bits
     1900 4.31E+04 cells
      700 5.08E+03   sg13g2_a21oi_1
      450 3.27E+03   sg13g2_buf_1
      600 2.94E+04   sg13g2_dfrbpq_1
       20 1.16E+03   sg13g2_sdfrbpq_1
      130 4.35E+03   sg13g2_mux4_1

   Chip area for module '\\altstrobe_top': 43260.250000
     of which used for sequential elements: 30560.000000 (70.64%)
"""

LOGS = {
    "1_1_yosys_canonicalize": "Yosys 0.69\nElapsed time: 0:03.36[h:]min:sec. CPU time: user 3.17 sys 0.20 (100%). "
                              "Peak memory: 111904KB.\n",
    "1_2_yosys": "Using ABC speed script.\nElapsed time: 1:40.00[h:]min:sec. CPU time: user 95.50 sys 1.25 (99%). "
                 "Peak memory: 474736KB.\n",
    "1_synth": "read_sdc 1_2_yosys.sdc\nElapsed time: 0:05.69[h:]min:sec. CPU time: user 5.30 sys 0.33 (99%). "
               "Peak memory: 289700KB.\n",
}


def write_run(work, stat=STAT, logs=LOGS):
    folders = stage_folders(work)
    for folder in folders.values():
        folder.mkdir(parents=True)
    if stat is not None:
        (folders["reports"] / "synth_stat.txt").write_text(stat)
    for name, text in logs.items():
        (folders["logs"] / f"{name}.log").write_text(text)


# KNOWN ANSWER
def test_known_report(tmp_path, capsys):
    write_run(tmp_path)
    figures = synth_figures(tmp_path)
    assert figures["cells"] == 1900
    assert figures["flops"] == 620
    assert figures["area_mm2"] == pytest.approx(0.04326025)
    assert figures["cpu_s"] == pytest.approx(105.75)
    assert main(["synth", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["cells = 1900", "flops = 620", "area_mm2 = 0.0433",
                                                    "cpu_s = 105.8"]


# FAILURES
@pytest.mark.parametrize("garble", [
    ("      450 3.27E+03   sg13g2_buf_1", "      450 3.27E+03   $_AND_"),
    ("      450 3.27E+03   sg13g2_buf_1", "      45O 3.27E+03   sg13g2_buf_1"),
    ("      450 3.27E+03   sg13g2_buf_1", "      451 3.27E+03   sg13g2_buf_1"),
    ("   Chip area for module '\\altstrobe_top': 43260.250000\n", ""),
])
def test_garbled_report_fails(tmp_path, capsys, garble):
    write_run(tmp_path, stat=STAT.replace(*garble))
    with pytest.raises(FlowError):
        synth_figures(tmp_path)
    assert main(["synth", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_report_fails(tmp_path, capsys):
    write_run(tmp_path, stat=None)
    assert main(["synth", str(tmp_path)]) == 1
    assert "synth_stat.txt is missing" in capsys.readouterr().err


@pytest.mark.parametrize("log", [
    "ERROR: Module `\\gearbox_rx' referenced in module `\\altstrobe_top' is not part of the design.\n",
    "Using ABC speed script.\n",
])
def test_flow_error_fails(tmp_path, log):
    write_run(tmp_path, logs={**LOGS, "1_2_yosys": log})
    with pytest.raises(FlowError):
        synth_figures(tmp_path)
