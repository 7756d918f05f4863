import json
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOP = "altstrobe_top"
# benches/logic/tb_top.sv, altstrobe/train.py and flow/altstrobe.sdc are written against these ports
TOP_PORTS = {
    "clk": ("input", 1), "ck200_tx": ("input", 1), "ck200_rx": ("input", 1), "ck100_rx": ("input", 1),
    "rst_n": ("input", 1), "train_en": ("input", 1), "rx_dq": ("input", 64), "rx_dqs": ("input", 8),
    "pi_gray": ("output", 6), "pi_code": ("output", 6), "dq_deskew": ("output", 40), "edge_deskew": ("output", 5),
    "vref_a": ("output", 48), "vref_b": ("output", 48), "dram_cmd_toggle": ("output", 1),
    "dram_cmd_kind": ("output", 2), "dram_off": ("output", 1), "rx_reset": ("output", 1), "odt_on": ("output", 1),
    "dq_oe": ("output", 1), "tx_dq": ("output", 64), "user_read": ("input", 1), "user_stream": ("input", 1),
    "user_write": ("input", 1), "tx_word": ("input", 128), "rd_data": ("output", 128), "rd_valid": ("output", 1),
    "rd_window": ("output", 16), "reg_addr": ("input", 6), "reg_write": ("input", 1), "reg_wdata": ("input", 32),
    "reg_rdata": ("output", 32), "train_busy": ("output", 1), "train_done": ("output", 1),
    "train_step": ("output", 4), "flags": ("output", 8),
}
LATCHES = "t:$dlatch t:$adlatch t:$dlatchsr t:$sr t:$_DLATCH_* t:$_SR_*"


def sources():
    files = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not files:
        raise FileNotFoundError("no SystemVerilog sources in rtl/")
    return files


def elaborate(files, top, folder, parameters=""):
    netlist = folder / "netlist.json"
    script = "; ".join([
        f"read_slang {' '.join(files)} --top {top} --keep-hierarchy {parameters}",
        f"hierarchy -check -top {top}",
        "proc",
        "check -assert",
        f"select -assert-none {LATCHES}",
        "opt -mux_undef",
        f"write_json {netlist}",
    ])
    run = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, cwd=folder)
    return run, netlist


def ports(netlist, module):
    """Direction and width of each port of a module in a yosys JSON netlist."""
    found = json.loads(netlist.read_text())["modules"][module]["ports"]
    return {name: (port["direction"], len(port["bits"])) for name, port in found.items()}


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
    assert ports(netlist, TOP) == TOP_PORTS


# The receive FIFO's depth is a parameter: 4 entries hold 5 ns of receive clock drift, 6 hold the logic bench's sweep.
@pytest.mark.skipif(shutil.which("yosys") is None, reason="yosys is not on PATH")
@pytest.mark.parametrize("depth", [4, 5, 6])
def test_receive_fifo_depths_elaborate(tmp_path, depth):
    run, netlist = elaborate([str(ROOT / "rtl" / "gearbox_rx.sv")], "gearbox_rx", tmp_path, f"-G DEPTH={depth}")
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
    assert ports(netlist, "holder") == {"a": ("input", 1), "enable": ("input", 1), "y": ("output", 1),
                                        "q": ("output", 1), "w": ("output", 1)}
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
