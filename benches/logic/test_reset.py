import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles, ReadOnly, Timer

from altstrobe.train import FOLDER_VARIABLE, RX_BASE_PS

OUTPUTS = ("pi_gray", "pi_code", "dq_deskew", "edge_deskew", "vref_a", "vref_b", "dram_cmd_toggle", "dram_cmd_kind",
           "dram_off", "odt_on", "dq_oe", "tx_dq", "rd_data", "rd_valid", "rd_window", "reg_rdata", "train_busy",
           "train_done", "train_step", "flags")
INPUTS = ("train_en", "word_pair", "user_read", "user_stream", "user_write", "tx_word", "reg_addr", "reg_write",
          "reg_wdata")


def unknown_outputs(top):
    """Names of the logic top's outputs with an x or z bit."""
    return [name for name in OUTPUTS if any(bit in "xXzZ" for bit in str(getattr(top, name).value))]


@cocotb.test()
async def reset_outputs(dut):
    """Every output of the logic top known after reset, with the receive words idle and no training."""
    for name in INPUTS:
        getattr(dut, name).value = 0
    dut.rx_phase.value = RX_BASE_PS
    dut.rst_n.value = 0
    await Timer(40, unit="ns")
    dut.rst_n.value = 1
    found = {}
    for wait in (3, 20, 200):
        await ClockCycles(dut.clk, wait)
        await ReadOnly()
        for name in unknown_outputs(dut.u_top):
            found.setdefault(name, wait)
    folder = Path(os.environ.get(FOLDER_VARIABLE, "."))
    (folder / "reset.json").write_text(json.dumps({"unknown": found, "checked": list(OUTPUTS)}, indent=1) + "\n")
