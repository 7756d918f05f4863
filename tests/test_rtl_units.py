import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "tests" / "rtl"


def simulate(folder, module, parameters=None, design=None, benches=BENCHES):
    """Compile tests/rtl/tb_<module>.sv with rtl/<module>.sv (or the design given) and run it in folder."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    bench = f"tb_{module}"
    design = design or ROOT / "rtl" / f"{module}.sv"
    image = folder / f"{bench}.vvp"
    command = ["iverilog", "-g2012", "-s", bench, "-o", str(image)]
    command += [f"-P{bench}.{name}={value}" for name, value in (parameters or {}).items()]
    command += [str(benches / f"{bench}.sv"), str(design)]
    build = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    if build.returncode != 0:
        pytest.fail(f"{bench} does not compile:\n{build.stdout}{build.stderr}")
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)


def verdict(run):
    """'pass' only on a PASS line without any FAIL line, 'fail' on a FAIL line, None when the bench says neither."""
    lines = [line.strip() for line in run.stdout.splitlines()]
    if any(line.startswith("FAIL") for line in lines):
        return "fail"
    if run.returncode == 0 and "PASS" in lines:
        return "pass"
    return None


def report(run):
    return f"exit {run.returncode}\n{run.stdout[-3000:]}{run.stderr[-1000:]}"


def planted(folder, module, old, new, what):
    """A copy of rtl/<module>.sv with one deliberate bug, for showing that its bench fails."""
    text = (ROOT / "rtl" / f"{module}.sv").read_text()
    assert text.count(old) == 1, f"the line to break is not found exactly once in rtl/{module}.sv: {old!r}"
    copy = folder / f"{module}.sv"
    copy.write_text(f"// DELIBERATE TEST BUG, not a design file: {what}.\n" + text.replace(old, new))
    return copy


# BENCHES ON THE DESIGN
RECEIVE_PHASES = [0, 1250, 2500, 3750, 4990, 5000, 6250, 7500, 8750, 9990]
SWEEP_STARTS = [0, 1250, 2500, 3750, 5000, 6250, 7500, 8750]


@pytest.mark.parametrize("start", RECEIVE_PHASES)
def test_gearbox_rx_slips_at_fixed_phase(tmp_path, start):
    run = simulate(tmp_path, "gearbox_rx", {"DEPTH": 4, "START_PS": start, "CYCLES": 600})
    assert verdict(run) == "pass", report(run)


# The 4-entry FIFO holds a receive clock that moves later by any amount, and earlier by up to 5 ns from the
# latest phase that it has reached since reset.
@pytest.mark.parametrize("sweep", [4000, -4000], ids=["later", "earlier"])
@pytest.mark.parametrize("start", SWEEP_STARTS)
def test_gearbox_rx_sweep_in_range(tmp_path, start, sweep):
    run = simulate(tmp_path, "gearbox_rx", {"DEPTH": 4, "START_PS": start, "SWEEP_PS": sweep, "CYCLES": 1100})
    assert verdict(run) == "pass", report(run)


# At 20 ns earlier entries are overwritten while in use and fifo_error must rise. Between about 6 and 20 ns,
# depending on the start phase, slip_dq can be spoiled while the flag stays clear.
@pytest.mark.parametrize("start", [0, 2500, 5000, 7500])
def test_gearbox_rx_flags_overrun(tmp_path, start):
    run = simulate(tmp_path, "gearbox_rx", {"DEPTH": 4, "START_PS": start, "SWEEP_PS": -20000, "RATE_PS": 50,
                                            "CYCLES": 1100, "OVERRUN": 1})
    assert verdict(run) == "pass", report(run)


@pytest.mark.parametrize("module", ["prbs7", "cdr_loop", "regs", "gearbox_tx"])
def test_module_bench(tmp_path, module):
    run = simulate(tmp_path, module)
    assert verdict(run) == "pass", report(run)


# PLANTED BUGS
# Each bench must fail on a copy of its module with one small bug.
BUGS = {
    "gearbox_rx": ("(TURN+1)'(slip[5*line +: 5]);", "(TURN+1)'(slip[5*line +: 5]) + 1'b1;",
                   "every slip one bit too far"),
    "prbs7": ("assign word_pass[lane] = mismatch[lane] == 16'd0;",
              "assign word_pass[lane] = lane == 5 || mismatch[lane] == 16'd0;",
              "the checker of lane 5 passes every word"),
    "cdr_loop": ("turns <= turns + 4'sd1;", "turns <= turns - 4'sd1;", "a turn up is counted down"),
    "regs": ("assign load[8] = commit || (edge_hit && !busy);", "assign load[8] = commit || edge_hit;",
             "an EDGE write while busy is taken"),
    "gearbox_tx": ("assign first = (tick == tick_seen) && tx_load;", "assign first = (tick != tick_seen) && tx_load;",
                   "the first half leaves one ck200_tx edge late"),
}
BUG_PARAMETERS = {"gearbox_rx": {"DEPTH": 4, "START_PS": 2500, "CYCLES": 600}}


@pytest.mark.parametrize("module", list(BUGS))
def test_bench_fails_on_planted_bug(tmp_path, module):
    old, new, what = BUGS[module]
    design = planted(tmp_path, module, old, new, what)
    run = simulate(tmp_path, module, BUG_PARAMETERS.get(module), design)
    assert verdict(run) == "fail", report(run)


# VERDICT
@pytest.mark.parametrize("stdout, code, expected", [
    ("PASS\n", 0, "pass"),
    ("ok   one\nPASS\n", 0, "pass"),
    ("FAIL line kept\nPASS\n", 0, "fail"),
    ("FAIL 2\n", 0, "fail"),
    ("", 0, None),
    ("PASSED\n", 0, None),
    ("PASS\n", 1, None),
])
def test_verdict(stdout, code, expected):
    assert verdict(subprocess.CompletedProcess([], code, stdout, "")) == expected


def test_bench_that_says_nothing_fails(tmp_path):
    design = tmp_path / "silent.sv"
    design.write_text("module silent;\nendmodule\n")
    (tmp_path / "tb_silent.sv").write_text("module tb_silent;\n    silent dut ();\n    initial $finish;\nendmodule\n")
    run = simulate(tmp_path, "silent", design=design, benches=tmp_path)
    assert verdict(run) is None


def test_compile_error_fails(tmp_path):
    design = tmp_path / "prbs7.sv"
    design.write_text("module prbs7(input logic clk);\n    assign y = \nendmodule\n")
    with pytest.raises(pytest.fail.Exception, match="does not compile"):
        simulate(tmp_path, "prbs7", design=design)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda tool: None)
    with pytest.raises(pytest.fail.Exception, match="not on PATH"):
        simulate(tmp_path, "prbs7")
