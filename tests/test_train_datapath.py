import json
import math
import os
import shutil
from pathlib import Path

import cocotb
import pytest
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
CASES = sorted((HERE / "cases").glob("datapath_*.json"))
LINE_CODES = (0, 10, 20, 31)
POINTS = 95
MEASURE_ENTRIES = 8
UI_CODES = 32
PERIOD_CODES = 64


# SWEEP PATTERNS
def line_passes(centre, width, code):
    """A line's self-synchronising checker passes in a window of `width` codes that repeats every UI."""
    offset = (code - centre + UI_CODES / 2) % UI_CODES - UI_CODES / 2
    return abs(offset) < width / 2


def strobe_high(crossing, code):
    """The rising strobe sampler reads 1 for the half period after its crossing; the falling one reads 0."""
    return 0 < (code - crossing) % PERIOD_CODES < PERIOD_CODES / 2


def sweep_codes(base, down):
    return [(base - point if down else base + point) % PERIOD_CODES for point in range(POINTS)]


# IDEAL ANSWERS
def ideal(case, edge=None):
    """What the centring should give for a byte of known centres and line gain, in real numbers, with the edge
    code it chooses or the one given. The edge line is an identical line and takes the byte's gain."""
    gain = case["gain"]
    first = case["centres"][0]
    folded = [first + (centre - first + 16) % UI_CODES - 16 for centre in case["centres"]]
    middle = (max(folded) + min(folded)) / 2
    crossing = case["edge_crossing"]
    move = 15.5 * gain - middle + crossing
    fold = math.floor((move - 16 * gain + 16) / UI_CODES)
    move -= UI_CODES * fold
    wanted = round(move / gain)
    held = not 0 <= wanted <= 31
    if edge is None:
        edge = min(max(wanted, 0), 31)
    track = crossing - gain * edge
    lines = [(centre - track + UI_CODES * fold) / gain for centre in folded]
    remainder = abs(move - gain * edge) if held else 0.0
    skews = [centre + UI_CODES * (slip - case["slips"][0]) for centre, slip in zip(folded, case["slips"])]
    spread = max(skews) - min(skews)
    over = spread + remainder > 31 * gain
    return {
        "dq_deskew": [min(max(round(value), 0), 31) for value in lines],
        "dq_deskew_real": [round(min(max(value, 0), 31), 3) for value in lines],
        "edge_deskew": edge,
        "pi_target": round(track) % PERIOD_CODES,
        "dq_gain_q8": round(256 * gain),
        "edge_gain_q8": round(256 * gain),
        "over_range": over,
        "range_fail": [over and value in (max(skews), min(skews)) for value in skews],
    }


def test_case_files_hold_the_ideal_answers():
    """The known answers stored with each case are the ideal arithmetic on its byte."""
    assert CASES, "no tests/cases/datapath_*.json"
    for path in CASES:
        case = json.loads(path.read_text())
        answer = ideal(case)
        expected = case["expected"]
        for key in ("dq_deskew_real", "edge_deskew", "pi_target", "dq_gain_q8", "edge_gain_q8", "over_range"):
            assert expected[key] == answer[key], f"{path.name}: {key}"


def test_patterns_show_windows_and_crossings():
    assert line_passes(10.0, 28, 10) and line_passes(10.0, 28, 42) and not line_passes(10.0, 28, 26)
    assert strobe_high(5.5, 6) and strobe_high(5.5, 37) and not strobe_high(5.5, 38) and not strobe_high(5.5, 5)


# THE LOGIC
async def pulse(dut, name):
    getattr(dut, name).value = 1
    await RisingEdge(dut.clk)
    getattr(dut, name).value = 0


async def idle(dut):
    await RisingEdge(dut.clk)
    await ReadOnly()
    while int(dut.busy.value):
        await RisingEdge(dut.clk)
        await ReadOnly()
    await RisingEdge(dut.clk)


@cocotb.test()
async def datapath_known_answers(dut):
    """Each case's sweeps fed point by point, then the codes, gains and range flags read back."""
    case = json.loads(Path(os.environ["DATAPATH_CASE"]).read_text())
    cocotb.start_soon(Clock(dut.clk, 10, unit="ns").start())
    for name in ("lines_reset", "lines_copy", "lines_sweep", "flags_clear", "sweep_start", "sweep_first",
                 "sweep_down", "measure", "point_done", "sweep_end", "codes_start", "range_start", "rd_valid"):
        getattr(dut, name).value = 0
    for name in ("sweep_code", "dq_deskew_c", "edge_deskew_c", "sweep_base", "point_index", "word_pass", "rd_dqs",
                 "slips", "figure_lane"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    await ClockCycles(dut.clk, 3)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 3)
    await pulse(dut, "flags_clear")

    base = case["base"]
    for sweep, line_code in enumerate(LINE_CODES):
        down = sweep % 2 == 1
        start = (base + POINTS - 1) % PERIOD_CODES if down else base
        dut.sweep_code.value = line_code
        await pulse(dut, "lines_sweep")
        dut.sweep_first.value = int(sweep == 0)
        dut.sweep_down.value = int(down)
        dut.sweep_base.value = start
        await pulse(dut, "sweep_start")
        await idle(dut)
        centres = [centre - case["gain"] * line_code for centre in case["centres"]]
        crossing = case["edge_crossing"] - case["gain"] * line_code
        for point, code in enumerate(sweep_codes(start, down)):
            passes = sum(int(line_passes(centre, case["width"], code)) << line for line, centre in enumerate(centres))
            high = strobe_high(crossing, code)
            dut.word_pass.value = passes
            dut.rd_dqs.value = 0b01 if high else 0b10
            dut.point_index.value = point
            dut.measure.value = 1
            dut.rd_valid.value = 1
            await ClockCycles(dut.clk, MEASURE_ENTRIES)
            dut.measure.value = 0
            dut.rd_valid.value = 0
            await pulse(dut, "point_done")
            await idle(dut)
        await pulse(dut, "sweep_end")
        await idle(dut)
    await pulse(dut, "codes_start")
    await idle(dut)

    dut.slips.value = sum(slip << (5 * line) for line, slip in enumerate(case["slips"]))
    await pulse(dut, "range_start")
    await idle(dut)
    await ReadOnly()
    deskew = int(dut.dq_deskew_s.value)
    result = {
        "dq_deskew": [(deskew >> (5 * line)) & 31 for line in range(8)],
        "edge_deskew": int(dut.edge_deskew_s.value),
        "pi_target": int(dut.pi_target.value),
        "dq_gain_q8": int(dut.dq_gain.value),
        "edge_gain_q8": int(dut.edge_gain.value),
        "deskew_fail": bool(int(dut.deskew_bad.value)),
        "over_range": bool(int(dut.range_bad.value)),
        "range_fail": [bool(int(dut.range_fail.value) >> line & 1) for line in range(8)],
    }
    Path(os.environ["DATAPATH_RESULT"]).write_text(json.dumps(result, indent=1) + "\n")


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not on PATH")
@pytest.mark.parametrize("path", CASES, ids=[path.stem for path in CASES])
def test_datapath_gives_the_known_answers(tmp_path, path):
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    source = ROOT / "rtl" / "train_datapath.sv"
    runner.build(sources=[str(source)], hdl_toplevel="train_datapath", build_dir=str(tmp_path / "build"),
                 build_args=["-g2012"], timescale=("1ns", "1ps"), always=True, log_file=str(tmp_path / "build.log"))
    result_file = tmp_path / "result.json"
    runner.test(test_module="test_train_datapath", hdl_toplevel="train_datapath", build_dir=str(tmp_path / "build"),
                test_dir=str(HERE), extra_env={"DATAPATH_CASE": str(path), "DATAPATH_RESULT": str(result_file)},
                results_xml=str(tmp_path / "results.xml"), log_file=str(tmp_path / "sim.log"), seed=1)
    assert result_file.exists(), (tmp_path / "sim.log").read_text()[-3000:]
    result = json.loads(result_file.read_text())
    case = json.loads(path.read_text())
    expected, tolerance = case["expected"], case["tolerance"]
    report = json.dumps({"result": result, "expected": expected}, indent=1)
    assert not result["deskew_fail"], report

    # The edge code may round either way of the ideal one; the lines and the PI code must then follow it.
    assert abs(result["edge_deskew"] - expected["edge_deskew"]) <= 1, report
    followed = ideal(case, result["edge_deskew"])
    for line in range(8):
        miss = (result["dq_deskew"][line] - followed["dq_deskew_real"][line]) * case["gain"]
        assert abs(miss) <= tolerance["pi_codes"], report
    assert abs((result["pi_target"] - followed["pi_target"] + 32) % 64 - 32) <= tolerance["pi_codes"], report
    for key in ("dq_gain_q8", "edge_gain_q8"):
        assert abs(result[key] / expected[key] - 1) <= tolerance["gain_share"], report
    assert result["over_range"] == expected["over_range"], report
    if expected["over_range"]:
        assert any(result["range_fail"][line] and expected["range_fail"][line] for line in range(8)), report
