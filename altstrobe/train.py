import json
import math
import os
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

import cocotb
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
WRAPPER = ROOT / "benches" / "logic" / "tb_top.sv"
FOLDER_VARIABLE = "ALTSTROBE_TRAIN_FOLDER"

LINES = 8
PI_CODES = 64
PERIOD_PS = 1250.0
CODE_PS = PERIOD_PS / PI_CODES
RX_BASE_PS = 5000      # receive clock half a clk period from the clk edge
CHUNK_UI = 32          # UIs a lane call; the lane runs up to one clk cycle ahead of the words
READ_LATENCY_UI = 36   # DRAM read latency seen by the testbench, even so that DQS is high in even UIs
TRAINING_CYCLES = 30000
DAC_DWELL_CYCLES = 300

# register addresses
CONTROL, STATUS, FLAGS, PI, EDGE, LOCK, BITS, VOTES = range(8)
LINE, MEASURED, ERRORS = 0x08, 0x10, 0x18

# command kinds on dram_cmd_kind
READ_BURST, STREAM_START, STREAM_STOP, WRITE_BURST = range(4)

STEP_NAMES = {0: "", 1: "init", 2: "read_gate", 3: "strobe_lock", 4: "strobe_check", 5: "centring", 6: "vref",
              7: "word_alignment", 8: "over_range", 9: "track"}


def prbs7_bits(count, state=0x7F):
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        bits[index] = bit
        state = ((state << 1) | bit) & 0x7F
    return bits, state


PRBS7_PERIOD = prbs7_bits(127)[0]


def prbs7_at(position, count):
    """count bits of the PRBS7 from the seed's own bit `position` on."""
    return PRBS7_PERIOD[(position + np.arange(count)) % 127]


def gray_to_binary(gray):
    value = gray
    shift = gray >> 1
    while shift:
        value ^= shift
        shift >>= 1
    return value


def signed(value, bits):
    return value - (1 << bits) if value >> (bits - 1) else value


# DRAM
class Dram:
    """The DRAM end as the testbench plays it: read bursts, read streams and idle time on the lane's UI count."""

    PREAMBLE = 2
    BURST = 8

    def __init__(self, latency_ui=READ_LATENCY_UI):
        self.latency = latency_ui
        self.bursts = []          # first UI of each burst's preamble
        self.stream_start = None  # first UI of the stream's preamble
        self.stream_stop = None   # first UI after the stream's last data UI
        self.burst_position = 0
        self.stream_position = 0
        self.writes = []

    def command(self, kind, ui_now):
        start = ui_now + self.latency
        if kind == READ_BURST:
            self.bursts.append(start)
        elif kind == STREAM_START:
            self.stream_start = start
            self.stream_stop = None
            self.stream_position = 0
        elif kind == STREAM_STOP and self.stream_start is not None:
            self.stream_stop = start + self.PREAMBLE
        elif kind == WRITE_BURST:
            self.writes.append(ui_now)

    def launch(self, first_ui, count, off):
        """DQ bits (8, count), DQS bits (count,) and the driven flag of each UI."""
        dq = np.zeros((LINES, count), dtype=np.int8)
        dqs = np.zeros(count, dtype=np.int8)
        driven = np.zeros(count, dtype=bool)
        if off:
            return dq, dqs, driven
        ui = first_ui + np.arange(count)

        # bursts: preamble, eight data UIs with DQS high in the first, postamble
        kept = []
        for start in self.bursts:
            data = ui - (start + self.PREAMBLE)
            inside = (ui >= start) & (data <= self.BURST)
            driven |= inside
            in_data = (data >= 0) & (data < self.BURST)
            dqs[in_data] = (data[in_data] % 2 == 0)
            if in_data.any():
                used = int(in_data.sum())
                dq[:, in_data] = prbs7_at(self.burst_position, used)
                self.burst_position = (self.burst_position + used) % 127
            if start + self.PREAMBLE + self.BURST >= first_ui + count - 1:
                kept.append(start)
        self.bursts = kept

        # stream: preamble, data from the PRBS7 seed until the stop, postamble
        if self.stream_start is not None:
            end = self.stream_stop if self.stream_stop is not None else math.inf
            data = ui - (self.stream_start + self.PREAMBLE)
            inside = (ui >= self.stream_start) & (ui <= end)
            driven |= inside
            in_data = (data >= 0) & (ui < end)
            dqs[in_data] = (data[in_data] % 2 == 0)
            if in_data.any():
                used = int(in_data.sum())
                dq[:, in_data] = prbs7_at(self.stream_position, used)
                self.stream_position = (self.stream_position + used) % 127
            if self.stream_stop is not None and self.stream_stop < first_ui:
                self.stream_start = None
        return dq, dqs, driven


# HARNESS
class Harness:
    """Plays the DRAM and the analog front end around tb_top: one lane call for each ck100_rx cycle."""

    def __init__(self, dut, lane, rotation=0, latency_ui=READ_LATENCY_UI):
        self.dut = dut
        self.lane = lane
        self.dram = Dram(latency_ui)
        self.queue_dq = np.zeros((LINES, 2 * rotation), dtype=np.int8)
        self.queue_dqs = np.zeros(2 * rotation, dtype=np.int8)
        self.last_dq = np.zeros((LINES, 2), dtype=np.int8)    # the last period, repeated for a backward turn
        self.last_dqs = np.zeros(2, dtype=np.int8)
        self.repeated = 0         # periods repeated for backward turns and not yet taken back
        self.ui = 0
        self.cycle = 0
        self.toggle = 0
        self.codes_seen = None
        self.unwrapped = 0
        self.last_code = 0
        self.last_step = 0
        self.rebased_ui = 0       # UIs the lane runs ahead of the words after its re-basing
        self.rotation_ui = 2 * rotation  # decisions the demux start state holds back
        self.trace = []           # (cycle, PI code, step) at every change of either
        self.bypass = None        # a callable giving words directly, for the FIFO case
        self.rx_sweep_ps = 0.0
        self.running = True
        self.handles = {name: getattr(dut, name) for name in (
            "pi_gray", "dq_deskew", "vref_a", "vref_b", "edge_deskew", "train_step", "dram_cmd_toggle",
            "dram_cmd_kind", "dram_off", "dq_oe", "word_pair", "rx_phase", "rx_reset")}

    def set_lane(self, lane, keep_phase=True):
        """Swap the lane model, keeping the PI's unwrapped position."""
        if keep_phase:
            lane.unwrapped_pi = self.lane.unwrapped_pi
        self.lane = lane
        self.codes_seen = None

    def read_codes(self):
        from model.lane import Codes
        handles = self.handles
        code = gray_to_binary(int(handles["pi_gray"].value))
        deskew = int(handles["dq_deskew"].value)
        vref_a = int(handles["vref_a"].value)
        vref_b = int(handles["vref_b"].value)
        edge = int(handles["edge_deskew"].value)
        key = (code, deskew, vref_a, vref_b, edge)
        if key != self.codes_seen:
            self.codes_seen = key
            self.lane.set_codes(Codes(
                pi=code,
                dq_deskew=[(deskew >> (5 * line)) & 31 for line in range(LINES)],
                edge_deskew=edge,
                vref_a=[(vref_a >> (6 * line)) & 63 for line in range(LINES)],
                vref_b=[(vref_b >> (6 * line)) & 63 for line in range(LINES)]))
        slip = 0
        step = int(handles["train_step"].value)
        if code != self.last_code or step != self.last_step:
            self.trace.append((self.cycle, code, step))
            self.last_step = step
        if code != self.last_code:
            move = (code - self.last_code + 32) % 64 - 32
            self.unwrapped += move
            self.last_code = code

            # The lane is kept within half a turn either side of code 0, where its sampling instants stay
            # inside the UIs it has been given. A whole turn is a whole period that the dividers gain or lose
            # against the DRAM, so it is applied to the decision stream instead.
            turn = self.lane.unwrapped_pi + move
            if turn >= PI_CODES // 2:
                self.lane.unwrapped_pi -= PI_CODES
                slip = 1
            elif turn < -PI_CODES // 2:
                self.lane.unwrapped_pi += PI_CODES
                slip = -1
        return slip

    def step_lane(self, count):
        off = bool(int(self.handles["dram_off"].value)) or bool(int(self.handles["dq_oe"].value))
        dq_bits, dqs_bits, driven = self.dram.launch(self.ui, count, off)
        periods = driven.reshape(-1, 2).any(axis=1)
        dq_out = np.empty((LINES, count), dtype=np.int8)
        dqs_out = np.empty(count, dtype=np.int8)
        start = 0
        while start < periods.size:
            end = start
            while end < periods.size and periods[end] == periods[start]:
                end += 1
            a, b = 2 * start, 2 * end
            dq, dqs = self.lane.step(dq_bits[:, a:b], dqs_bits[a:b], dram_on=bool(periods[start]))
            dq_out[:, a:b] = dq
            dqs_out[a:b] = dqs
            start = end
        self.ui += count
        return dq_out, dqs_out

    async def run(self):
        from cocotb.triggers import RisingEdge
        handles = self.handles
        edge = RisingEdge(self.dut.ck100_rx)
        phase_written = None
        while self.running:
            await edge
            self.cycle += 1
            if self.bypass is not None:
                handles["word_pair"].value = self.bypass()
                phase = int(round(RX_BASE_PS + self.rx_sweep_ps)) % 5000
            else:
                # a command counts from the UI that the words of this cycle start with
                toggle = int(handles["dram_cmd_toggle"].value)
                if toggle != self.toggle:
                    self.toggle = toggle
                    self.dram.command(int(handles["dram_cmd_kind"].value),
                                      self.ui - self.queue_dq.shape[1] - self.rebased_ui + self.rotation_ui)
                # Reset receive dividers start again from the PI's present phase, so the periods gained or
                # lost over whole turns of the PI are gone from the words.
                if int(handles["rx_reset"].value):
                    self.rebased_ui = 0
                    self.repeated = 0
                    self.unwrapped = self.lane.unwrapped_pi
                if self.queue_dq.shape[1] < 16:
                    slip = self.read_codes()
                    self.rebased_ui += 2 * slip
                    if slip > 0 and self.repeated and self.queue_dq.shape[1] >= 2:
                        # take back a period repeated earlier: the next call samples it again, a code later
                        self.queue_dq, self.queue_dqs = self.queue_dq[:, :-2], self.queue_dqs[:-2]
                        self.repeated -= 1
                    elif slip > 0:
                        self.step_lane(2)
                    elif slip < 0:
                        self.queue_dq = np.concatenate((self.queue_dq, self.last_dq), axis=1)
                        self.queue_dqs = np.concatenate((self.queue_dqs, self.last_dqs))
                        self.repeated += 1
                    dq, dqs = self.step_lane(CHUNK_UI)
                    self.last_dq, self.last_dqs = dq[:, -2:], dqs[-2:]
                    self.queue_dq = np.concatenate((self.queue_dq, dq), axis=1)
                    self.queue_dqs = np.concatenate((self.queue_dqs, dqs))
                words_dq, self.queue_dq = self.queue_dq[:, :16], self.queue_dq[:, 16:]
                words_dqs, self.queue_dqs = self.queue_dqs[:16], self.queue_dqs[16:]
                handles["word_pair"].value = pack_pair(words_dq, words_dqs)
                phase = int(round(RX_BASE_PS + self.unwrapped * CODE_PS + self.rx_sweep_ps)) % 5000
            if phase != phase_written:
                handles["rx_phase"].value = phase
                phase_written = phase

    # REGISTER ACCESS
    async def write(self, address, value):
        from cocotb.triggers import RisingEdge
        dut = self.dut
        await RisingEdge(dut.clk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = value & 0xFFFFFFFF
        dut.reg_write.value = 1
        await RisingEdge(dut.clk)
        dut.reg_write.value = 0

    async def read(self, address):
        from cocotb.triggers import ReadOnly, RisingEdge, Timer
        dut = self.dut
        await RisingEdge(dut.clk)
        dut.reg_addr.value = address
        await RisingEdge(dut.clk)
        await ReadOnly()
        value = int(dut.reg_rdata.value)
        await Timer(1, unit="ps")
        return value

    async def cycles(self, count):
        from cocotb.triggers import ClockCycles
        await ClockCycles(self.dut.clk, count)

    async def wait_done(self, limit=TRAINING_CYCLES):
        """Clock cycles until the sequence ends; raises if it never does."""
        from cocotb.triggers import ClockCycles
        waited = 0
        while waited < limit:
            await ClockCycles(self.dut.clk, 64)
            waited += 64
            if int(self.dut.train_done.value) and not int(self.dut.train_busy.value):
                return waited
        raise TimeoutError(f"the sequence did not end within {limit} clk cycles")

    async def results(self):
        """Trained codes, flags and the logic's own measurements, read through the register port."""
        status = await self.read(STATUS)
        flags = await self.read(FLAGS)
        lock = await self.read(LOCK)
        edge = await self.read(EDGE)
        lines = [await self.read(LINE + line) for line in range(LINES)]
        measured = [await self.read(MEASURED + line) for line in range(LINES)]
        pi_code = (status >> 16) & 63
        step_scale = CODE_PS / 256
        return {
            "codes": {
                "pi": pi_code,
                "dq_deskew": [value & 31 for value in lines],
                "edge_deskew": edge & 31,
                "vref_a": [(value >> 8) & 63 for value in lines],
                "vref_b": [(value >> 16) & 63 for value in lines],
            },
            "slips": [(value >> 24) & 15 for value in lines],
            "flags": {
                "no_strobe": bool(status & (1 << 7)),
                "over_range": bool(status & (1 << 8)),
                "deskew_fail": bool(status & (1 << 9)),
                "fifo_error": bool(status & (1 << 10)),
                "locked": bool(status & (1 << 6)),
                "vref_fail": [bool(flags >> index & 1) for index in range(16)],
                "align_fail": [bool(flags >> (16 + index) & 1) for index in range(LINES)],
                "range_fail": [bool(flags >> (24 + index) & 1) for index in range(LINES)],
                "timeout": STEP_NAMES.get((status >> 12) & 15, str((status >> 12) & 15)),
            },
            "figures": {
                "dq_step_ps": [signed(value & 0xFFFF, 16) * step_scale for value in measured],
                "edge_step_ps": signed(edge >> 16, 16) * step_scale,
                "centre_error_ps": [signed((value >> 16) & 0xFF, 8) * CODE_PS / 2 for value in measured],
                "window_width_codes": [(value >> 24) & 63 for value in measured],
                "lock_updates": lock >> 16,
                "lock_code": (lock >> 8) & 63,
                "gate_samples": lock & 0xFF,
            },
        }


def pack_pair(dq, dqs):
    """Sixteen decisions a line into two demux words {dqs, dq}, bit 0 first in time."""
    rows = np.vstack((dq[:, :8], dqs[None, :8], dq[:, 8:], dqs[None, 8:])).astype(np.uint8)
    return int.from_bytes(np.packbits(rows, axis=1, bitorder="little").tobytes(), "little")


async def start(dut, lane, rotation=0, latency_ui=READ_LATENCY_UI, train=True, pi_start=None, bypass=None):
    """Reset, start the clock-domain harness and, unless asked not to, the training sequence."""
    import cocotb
    from cocotb.triggers import ClockCycles, Timer
    harness = Harness(dut, lane, rotation, latency_ui)
    harness.bypass = bypass
    dut.rst_n.value = 0
    dut.train_en.value = 0
    dut.word_pair.value = 0
    dut.rx_phase.value = RX_BASE_PS
    dut.user_read.value = 0
    dut.user_stream.value = 0
    dut.user_write.value = 0
    dut.tx_word.value = 0
    dut.reg_addr.value = 0
    dut.reg_write.value = 0
    dut.reg_wdata.value = 0
    await Timer(20, unit="ns")
    dut.rst_n.value = 1
    cocotb.start_soon(harness.run())
    await ClockCycles(dut.clk, 4)
    if pi_start is not None:
        await harness.write(PI, pi_start | (pi_start << 8))
    if train:
        dut.train_en.value = 1
    return harness


# TRAINING UNDER COCOTB
@cocotb.test()
async def train_once(dut):
    """One training of the byte, set up and reported through the folder in ALTSTROBE_TRAIN_FOLDER."""
    from model.lane import ByteLane, Scenario
    from model.params import Parameters
    folder = Path(os.environ[FOLDER_VARIABLE])
    params = Parameters.from_json(folder / "params.json")
    setup = json.loads((folder / "scenario.json").read_text())
    scenario = Scenario(**setup["scenario"])
    lane = ByteLane(params, scenario, seed=setup["seed"])
    harness = await start(dut, lane)
    cycles = await harness.wait_done()
    result = await harness.results()
    result["figures"]["training_cycles"] = cycles
    result["trace"] = harness.trace
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")


@dataclass
class TrainResult:
    codes: object
    flags: dict
    figures: dict
    slips: list = field(default_factory=list)
    trace: list = field(default_factory=list)


def build(folder, dac_dwell=DAC_DWELL_CYCLES):
    """Compile the logic and its wrapper for Icarus in folder/build."""
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(
        sources=[str(path) for path in RTL] + [str(WRAPPER)],
        hdl_toplevel="tb_top",
        build_dir=str(Path(folder) / "build"),
        build_args=["-g2012"],
        parameters={"DAC_DWELL": dac_dwell},
        timescale=("1ns", "1ps"),
        always=True,
        log_file=str(Path(folder) / "build.log"),
    )
    return runner


def simulate(runner, folder, module, extra_env=None, module_folder=None, testcase=None, name=None):
    """Run one cocotb test module; raises on a simulator or test failure. name, when given, names the
    results and log files in place of the module, so that two runs of one module can share a folder."""
    import xml.etree.ElementTree as ElementTree
    # the runner hands its own sys.path to the simulator's Python
    for path in (module_folder, ROOT):
        if path is not None and str(path) not in sys.path:
            sys.path.insert(0, str(path))
    env = {FOLDER_VARIABLE: str(folder)}
    env.update(extra_env or {})
    name = name or module.rsplit('.', 1)[-1]
    results = Path(folder) / f"{name}.xml"
    runner.test(
        test_module=module,
        hdl_toplevel="tb_top",
        build_dir=str(Path(folder) / "build"),
        test_dir=str(folder),
        extra_env=env,
        results_xml=str(results),
        testcase=testcase,
        log_file=str(Path(folder) / f"{name}.log"),
        seed=1,
    )
    tree = ElementTree.parse(results)
    failed = [case.get("name") for case in tree.iter("testcase")
              if case.find("failure") is not None or case.find("error") is not None]
    if not list(tree.iter("testcase")):
        raise RuntimeError(f"no test ran in {module}")
    if failed:
        raise RuntimeError(f"cocotb test failed: {', '.join(failed)}")


def train(params, scenario, folder, seed=1):
    """Train the byte with the real logic in Icarus around the behavioural lane."""
    from model.lane import Codes
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params.to_json(folder / "params.json")
    (folder / "scenario.json").write_text(json.dumps({"scenario": asdict(scenario), "seed": seed}, indent=1) + "\n")
    result_file = folder / "result.json"
    if result_file.exists():
        result_file.unlink()
    runner = build(folder)
    simulate(runner, folder, "altstrobe.train")
    if not result_file.exists():
        raise RuntimeError(f"training wrote no result in {folder}")
    result = json.loads(result_file.read_text())
    flags = result["flags"]
    return TrainResult(
        codes=Codes(**result["codes"]),
        flags={
            "no_strobe": flags["no_strobe"],
            "over_range": flags["over_range"],
            "vref_fail": flags["vref_fail"],
            "align_fail": flags["align_fail"],
            "timeout": flags["timeout"],
            "deskew_fail": flags["deskew_fail"],
            "range_fail": flags["range_fail"],
            "locked": flags["locked"],
        },
        figures=result["figures"],
        slips=result["slips"],
        trace=result["trace"],
    )


if __name__ == "__main__":
    from model.lane import Scenario
    from model.params import Parameters
    corner = sys.argv[1] if len(sys.argv) > 1 else "typ"
    outcome = train(Parameters.nominal(corner), Scenario(), ROOT / "build" / "train" / corner)
    print(outcome.codes)
    print(outcome.flags)
    print(outcome.figures)
