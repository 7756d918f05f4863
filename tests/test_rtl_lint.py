import json
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOP = "altstrobe_top"
LATCHES = "t:$dlatch t:$adlatch t:$dlatchsr t:$sr t:$_DLATCH_* t:$_SR_*"


def sources():
    files = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not files:
        raise FileNotFoundError("no SystemVerilog sources in rtl/")
    return files


def elaborate(files, top, folder):
    netlist = folder / "netlist.json"
    script = "; ".join([
        f"read_slang {' '.join(files)} --top {top} --keep-hierarchy",
        f"hierarchy -check -top {top}",
        "proc",
        "check -assert",
        f"select -assert-none {LATCHES}",
        "opt -mux_undef",
        f"write_json {netlist}",
    ])
    run = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, cwd=folder)
    return run, netlist


def problems(netlist):
    """Unconnected or undriven ports in a yosys JSON netlist kept in hierarchy."""
    modules = json.loads(netlist.read_text())["modules"]
    found = []
    for name, module in modules.items():
        driven = set()
        for port in module["ports"].values():
            if port["direction"] == "input":
                driven.update(bit for bit in port["bits"] if isinstance(bit, int))
        for cell_name, cell in module["cells"].items():
            directions = cell.get("port_directions", {})
            for port, bits in cell["connections"].items():
                if cell["type"] in modules and any(bit in ("x", "z") for bit in bits):
                    found.append(f"{name}: {cell_name}.{port} is tied to an unknown value")
                if directions.get(port) == "output":
                    driven.update(bit for bit in bits if isinstance(bit, int))
            if cell["type"] in modules:
                missing = set(modules[cell["type"]]["ports"]) - set(cell["connections"])
                found += [f"{name}: {cell_name}.{port} is not connected" for port in sorted(missing)]
        for port_name, port in module["ports"].items():
            if port["direction"] != "output":
                continue
            for bit in port["bits"]:
                if bit in ("x", "z") or (isinstance(bit, int) and bit not in driven):
                    found.append(f"{name}: output {port_name} has an undriven bit")
                    break
    return found


# RTL
@pytest.mark.skipif(shutil.which("yosys") is None, reason="yosys is not on PATH")
def test_rtl_elaborates_clean(tmp_path):
    run, netlist = elaborate(sources(), TOP, tmp_path)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log[-4000:]
    assert "0 errors, 0 warnings" in log, log[-4000:]
    assert problems(netlist) == []


# KNOWN ANSWERS
@pytest.mark.skipif(shutil.which("yosys") is None, reason="yosys is not on PATH")
def test_lint_catches_latch_and_open_output(tmp_path):
    design = tmp_path / "slips.sv"
    design.write_text(
        "module part(input logic a, output logic y, output logic z);\n"
        "    assign y = a;\n"
        "    assign z = ~a;\n"
        "endmodule\n"
        "module holder(input logic a, input logic enable, output logic y, output logic q, output logic w);\n"
        "    part u_part (.a(a), .y(y), .z());\n"
        "    always_latch if (enable) q = a;\n"
        "endmodule\n")
    run, _ = elaborate([str(design)], "holder", tmp_path)
    assert run.returncode != 0

    design.write_text(design.read_text().replace("    always_latch if (enable) q = a;\n", "    assign q = enable;\n"))
    run, netlist = elaborate([str(design)], "holder", tmp_path)
    assert run.returncode == 0, run.stdout[-2000:]
    found = problems(netlist)
    assert any("u_part.z is not connected" in item for item in found)
    assert any("output w" in item for item in found)


@pytest.mark.skipif(shutil.which("yosys") is None, reason="yosys is not on PATH")
def test_lint_fails_on_syntax_error(tmp_path):
    design = tmp_path / "broken.sv"
    design.write_text("module broken(input logic a, output logic y);\n    assign y = a\nendmodule\n")
    run, _ = elaborate([str(design)], "broken", tmp_path)
    assert run.returncode != 0


def test_missing_sources_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(Path, "glob", lambda self, pattern: iter(()))
    with pytest.raises(FileNotFoundError):
        sources()
