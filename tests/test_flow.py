import pytest

from altstrobe.flow import FlowError, main, module_figures, route_figures, stage_folders, synth_figures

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


# ROUTE AND SLACK
SLACK_LOG = """OpenROAD 26Q2
[INFO RCX-0431] Defined process_corner X with ext_model_index 0
slack slow setup 1.2500
slack slow hold 0.3100
slack fast setup 4.0000
slack fast hold 0.0420
Elapsed time: 0:01.03[h:]min:sec. CPU time: user 0.97 sys 0.05 (99%). Peak memory: 121820KB.
"""

ROUTE_LOG = """[INFO DRT-0165] Start pin access.
#scanned instances     = 1871
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 212.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
Elapsed time: 5:00.00[h:]min:sec. CPU time: user 1500.00 sys 20.00 (506%). Peak memory: 2000000KB.
"""


def time_line(cpu):
    return f"Elapsed time: 0:10.00[h:]min:sec. CPU time: user {cpu:.2f} sys 0.00 (100%). Peak memory: 1000KB.\n"


# one CPU second a log, place and global route more, so that each stage's sum is known
ROUTE_LOGS = {**LOGS, **{name: time_line(1.0) for name in (
    "2_1_floorplan", "2_2_floorplan_macro", "2_3_floorplan_tapcell", "2_4_floorplan_pdn", "3_1_place_gp_skip_io",
    "3_2_place_iop", "3_4_place_resized", "3_5_place_dp", "4_1_cts", "5_3_fillcell")},
    "3_3_place_gp": time_line(200.0), "5_1_grt": time_line(40.0), "5_2_route": ROUTE_LOG}

STAGE_CPU = {"synthesis": 105.75, "floorplan": 4.0, "place": 204.0, "cts": 1.0, "global_route": 40.0,
             "detailed_route": 1520.0, "fill": 1.0, "slack": 1.02}


def write_route(work, slack=SLACK_LOG, logs=ROUTE_LOGS):
    write_run(work, logs=logs)
    if slack is not None:
        (work / "slack.log").write_text(slack)


def test_known_route(tmp_path):
    write_route(tmp_path)
    figures = route_figures(tmp_path)
    assert figures["setup_slack_ns"] == pytest.approx(1.25)
    assert figures["hold_slack_ns"] == pytest.approx(0.042)
    assert figures["setup_slack_fast_ns"] == pytest.approx(4.0)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.31)
    assert figures["route_violations"] == 0
    assert figures["route_first_violations"] == 212
    assert figures["route_passes"] == 3
    assert figures["instances"] == 1871
    assert (figures["cells"], figures["flops"]) == (1900, 620)
    assert "cpu_s" not in figures


def test_stage_cpu(tmp_path):
    write_route(tmp_path)
    figures = route_figures(tmp_path)
    assert list(figures["stage_cpu"]) == list(STAGE_CPU)
    for stage, cpu in STAGE_CPU.items():
        assert figures["stage_cpu"][stage] == pytest.approx(cpu), stage
    assert figures["stage_cpu_s"] == pytest.approx(sum(STAGE_CPU.values()))


def test_worst_corner_either_way(tmp_path):
    swapped = SLACK_LOG.replace("slow setup 1.2500", "slow setup 4.0000").replace("fast setup 4.0000",
                                                                                  "fast setup -0.1500")
    swapped = swapped.replace("slow hold 0.3100", "slow hold 0.0420").replace("fast hold 0.0420", "fast hold 0.3100")
    write_route(tmp_path, slack=swapped)
    figures = route_figures(tmp_path)
    assert figures["setup_slack_ns"] == pytest.approx(-0.15)
    assert figures["hold_slack_ns"] == pytest.approx(0.042)


@pytest.mark.parametrize("garble", [
    ("slack fast hold 0.0420\n", ""),
    ("slack fast hold 0.0420", "slack fast hold 0.0420\nslack fast hold 0.0420"),
    ("slack fast hold 0.0420", "slack fast hold INF"),
    ("slack slow setup 1.2500", "slack slow setup 100000000000000000000.0000"),
    ("[INFO RCX-0431]", "[ERROR STA-0164]"),
    ("Elapsed time: 0:01.03", "Elapsed: 0:01.03"),
])
def test_garbled_slack_fails(tmp_path, garble):
    write_route(tmp_path, slack=SLACK_LOG.replace(*garble))
    with pytest.raises(FlowError):
        route_figures(tmp_path)


@pytest.mark.parametrize("route_log", [
    ROUTE_LOG.replace("[INFO DRT-0199]", "[INFO DRT-0000]"),
    ROUTE_LOG.replace("[INFO DRT-0198]", "[ERROR DRT-0300]"),
    ROUTE_LOG.replace("#scanned instances     = 1871\n", ""),
    "Elapsed time: 0:01.00[h:]min:sec. CPU time: user 1.00 sys 0.00 (100%). Peak memory: 1KB.\n",
])
def test_broken_route_fails(tmp_path, route_log):
    write_route(tmp_path, logs={**ROUTE_LOGS, "5_2_route": route_log})
    with pytest.raises(FlowError):
        route_figures(tmp_path)


@pytest.mark.parametrize("log", ["5_2_route", "4_1_cts", "2_2_floorplan_macro", "1_synth"])
def test_missing_stage_log_fails(tmp_path, log):
    write_route(tmp_path, logs={name: text for name, text in ROUTE_LOGS.items() if name != log})
    with pytest.raises(FlowError, match="missing"):
        route_figures(tmp_path)


def test_crashed_stage_log_fails(tmp_path):
    logs = {name: text for name, text in ROUTE_LOGS.items() if name not in ("5_2_route", "5_3_fillcell")}
    write_route(tmp_path, logs={**logs, "5_2_route.tmp": ROUTE_LOG.split("[INFO DRT-0198]")[0]})
    with pytest.raises(FlowError, match="5_2_route.tmp"):
        route_figures(tmp_path)


def test_stage_log_without_time_fails(tmp_path):
    write_route(tmp_path, logs={**ROUTE_LOGS, "3_3_place_gp": "[INFO GPL-0002] DBU: 1000\n"})
    with pytest.raises(FlowError, match="3_3_place_gp"):
        route_figures(tmp_path)


def test_missing_route_parts_fail(tmp_path):
    write_route(tmp_path, slack=None)
    with pytest.raises(FlowError, match="slack.log is missing"):
        route_figures(tmp_path)
    write_route(tmp_path / "no_stat", slack=SLACK_LOG)
    (stage_folders(tmp_path / "no_stat")["reports"] / "synth_stat.txt").unlink()
    with pytest.raises(FlowError, match="synth_stat.txt is missing"):
        route_figures(tmp_path / "no_stat")


def test_route_command_prints_figures(tmp_path, capsys):
    write_route(tmp_path)
    assert main(["route", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:5] == ["cells = 1900", "flops = 620", "area_mm2 = 0.0433", "setup_slack_ns = 1.2500",
                         "hold_slack_ns = 0.0420"]
    assert "route_violations = 0" in lines
    assert "route_first_violations = 212" in lines
    assert "place_cpu_s = 204.0" in lines
    assert "slack_cpu_s = 1.0" in lines
    assert lines[-1] == "stage_cpu_s = 1876.8"


def test_route_command_without_run_fails(tmp_path, capsys):
    assert main(["route", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


# RUN
def test_run_without_flow_home_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert main(["run", str(tmp_path)]) == 1
    assert "FLOW_HOME is not set" in capsys.readouterr().err


def fake_tools(folder, make_status):
    folder.mkdir()
    for tool, status in (("make", make_status), ("openroad", 0)):
        path = folder / tool
        path.write_text(f"#!/bin/sh\nexit {status}\n")
        path.chmod(0o755)
    return folder


@pytest.mark.parametrize("make_status, message", [(2, "make failed"), (0, "missing logs")])
def test_run_fails_without_figures(tmp_path, monkeypatch, capsys, make_status, message):
    tools = fake_tools(tmp_path / "tools", make_status)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow_home"))
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    assert main(["run", str(tmp_path / "work")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_run_clears_an_old_run(tmp_path, monkeypatch, capsys):
    write_route(tmp_path / "work")
    tools = fake_tools(tmp_path / "tools", 0)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow_home"))
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    assert main(["run", str(tmp_path / "work")]) == 1
    assert capsys.readouterr().out == ""
    assert not (tmp_path / "work" / "logs").exists()


# MODULE BY MODULE
HIERARCHY_STAT = r"""
16. Printing statistics.

=== gearbox_rx$altstrobe_top.receive ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        |
     1000        - wires
      120        - port bits
     1500 2.10E+04 cells
     1000 9.07E+03   sg13g2_nand2_1
      500 2.45E+04   sg13g2_dfrbpq_1

   Chip area for module '\gearbox_rx$altstrobe_top.receive': 33570.000000
     of which used for sequential elements: 24500.000000 (72.98%)

=== regs$altstrobe_top.registers ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        |
      700        - wires
      600 1.90E+04 cells
      200 1.81E+03   sg13g2_mux2_1
      400 1.96E+04   sg13g2_dfrbpq_1

   Chip area for module '\regs$altstrobe_top.registers': 21400.000000
     of which used for sequential elements: 19600.000000 (91.59%)

=== empty$altstrobe_top.spare ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        |
        2        - port bits

   Chip area for module '\empty$altstrobe_top.spare': 0.000000
     of which used for sequential elements: 0.000000 (-nan%)

=== altstrobe_top ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        |
      300        - wires
       40  290.304 cells
       40  290.304   sg13g2_buf_1
        3        - submodules
        1        -   empty$altstrobe_top.spare
        1        -   gearbox_rx$altstrobe_top.receive
        1        -   regs$altstrobe_top.registers

   Chip area for module '\altstrobe_top': 290.304000
     of which used for sequential elements: 0.000000 (0.00%)

=== design hierarchy ===

        +----------Count including submodules.
        |        +-Area including submodules.
        |        |
     2140 5.53E+04 altstrobe_top
        0        0 empty$altstrobe_top.spare
     1500 3.36E+04 gearbox_rx$altstrobe_top.receive
      600 2.14E+04 regs$altstrobe_top.registers

        +----------Count including submodules.
        |        +-Area including submodules.
        |        |
     2000        - wires
        -        - memories
        -        - processes
     2140 5.53E+04 cells
     1000 9.07E+03   sg13g2_nand2_1
       40  290.304   sg13g2_buf_1
      200 1.81E+03   sg13g2_mux2_1
      900 4.41E+04   sg13g2_dfrbpq_1
        3 5.50E+04 submodules
        1        0   empty$altstrobe_top.spare
        1 3.36E+04   gearbox_rx$altstrobe_top.receive
        1 2.14E+04   regs$altstrobe_top.registers

   Chip area for top module '\altstrobe_top': 55260.304000
     of which used for sequential elements: 44100.000000 (79.81%)
"""


def write_modules(work, stat=HIERARCHY_STAT):
    write_run(work, stat=stat)


def test_known_modules(tmp_path, capsys):
    write_modules(tmp_path)
    modules, whole = module_figures(tmp_path)
    assert modules["gearbox_rx$altstrobe_top.receive"] == {"cells": 1500, "flops": 500, "area_um2": 33570.0}
    assert modules["regs$altstrobe_top.registers"]["flops"] == 400
    assert modules["altstrobe_top"]["cells"] == 40
    assert modules["empty$altstrobe_top.spare"]["cells"] == 0
    assert whole == {"cells": 2140, "flops": 900, "area_um2": pytest.approx(55260.304)}
    assert main(["modules", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == ["module", "instance", "cells", "flops", "area_um2"]
    assert lines[1].split() == ["altstrobe_top", "-", "40", "0", "290"]
    assert lines[2].split() == ["gearbox_rx", "altstrobe_top.receive", "1500", "500", "33570"]
    assert lines[-1].split() == ["total", "-", "2140", "900", "55260"]


@pytest.mark.parametrize("garble", [
    ("      200 1.81E+03   sg13g2_mux2_1\n      400", "      201 1.81E+03   sg13g2_mux2_1\n      400"),
    ("     1000 9.07E+03   sg13g2_nand2_1\n       40", "     1001 9.07E+03   sg13g2_nand2_1\n       40"),
    ("   Chip area for top module '\\altstrobe_top': 55260.304000\n", ""),
    ("=== design hierarchy ===", "=== design ==="),
    ("     1000        - wires", "     1000        - wires and more"),
])
def test_garbled_modules_fail(tmp_path, capsys, garble):
    assert garble[0] in HIERARCHY_STAT
    write_modules(tmp_path, stat=HIERARCHY_STAT.replace(*garble, 1))
    assert main(["modules", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_flat_report_is_no_module_report(tmp_path):
    write_modules(tmp_path, stat=STAT)
    with pytest.raises(FlowError):
        module_figures(tmp_path)
