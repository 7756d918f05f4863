import bisect
import collections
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
HANDED_KEPT_UI = 256   # decisions kept for matching entries when the handed words are recorded

# REGISTER MAP
CONTROL, STATUS, FLAGS, PI, EDGE, LOCK, BITS, MODE = range(8)
LINE = 0x08            # eight registers, one a DQ line
GAIN, INDEX, ERRORS, LANE, VOTES = range(0x10, 0x15)

# CONTROL pulses
START_TRAIN, START_VREF, START_ALIGN, CLEAR_COUNTS, START_CENTRE = (1 << bit for bit in range(5))

PI_LOAD = 1 << 6          # PI: load code[5:0] into the loop
PI_START_WRITE = 1 << 14  # PI: write pi_start[13:8]
MODE_OVERRIDE = 1 << 2
FROZEN, TRAIN_MODE, TRACK, MONITOR = range(4)
SLIP_CODES = 18           # a line's slip code v = 0..17 is a slip of v - 1 bits
GAIN_FRACTION = 256
LANE_SETTLE_CYCLES = 16   # LANE follows an INDEX write as that lane's figures pass

# flags port bits that end a step unsuccessfully: no_strobe, over_range, align, deskew and time-out
FAILURE_FLAGS = 1 << 0 | 1 << 1 | 1 << 3 | 1 << 4 | 1 << 6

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


def bits_word(bits):
    """Bits oldest first into an integer with the oldest in bit 0."""
    return int(sum(int(bit) << index for index, bit in enumerate(bits)))


# every 16-bit window of the PRBS7 is distinct, so a word names its position
PRBS7_WORDS = {bits_word(prbs7_at(position, 16)): position for position in range(127)}


def gray_to_binary(gray):
    value = gray
    shift = gray >> 1
    while shift:
        value ^= shift
        shift >>= 1
    return value


def signed(value, bits):
    return value - (1 << bits) if value >> (bits - 1) else value


def wrapped(code):
    """A PI code difference the short way round."""
    return (code + PI_CODES // 2) % PI_CODES - PI_CODES // 2


# REGISTER FIELDS
def status_fields(value):
    bit = lambda index: bool(value >> index & 1)  # noqa: E731
    return {"step": value & 15, "busy": bit(4), "done": bit(5), "locked": bit(6), "no_strobe": bit(7),
            "over_range": bit(8), "deskew_fail": bit(9), "fifo_error": bit(10), "retried": bit(11),
            "fail_step": value >> 12 & 15, "code": value >> 16 & 63, "mode": value >> 22 & 3, "timeout": bit(24),
            "refused": bit(25), "turns": signed(value >> 26 & 15, 4)}


def line_fields(value):
    slip_code = value >> 24 & 31
    return {"deskew": value & 31, "vref_a": value >> 8 & 63, "vref_b": value >> 16 & 63, "slip_code": slip_code,
            "slip": slip_code - 1}


def line_word(deskew=16, vref_a=32, vref_b=32, slip=0):
    if not -1 <= slip < SLIP_CODES - 1:
        raise ValueError(f"slip {slip} lies outside -1 to {SLIP_CODES - 2}")
    return (slip + 1) << 24 | vref_b << 16 | vref_a << 8 | deskew


def pi_word(code=None, start=None):
    """PI register word: code loads the loop, start writes pi_start; either may be left out."""
    value = 0
    if code is not None:
        value |= PI_LOAD | code & 63
    if start is not None:
        value |= PI_START_WRITE | (start & 63) << 8
    return value


def mode_word(mode):
    """MODE register word; None releases the override and leaves the sequencer's mode in effect."""
    return 0 if mode is None else MODE_OVERRIDE | mode & 3


def gain_step_ps(gain):
    """A line step in ps from a gain in PI codes a line code with eight fractional bits."""
    return gain / GAIN_FRACTION * CODE_PS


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
        self.burst_data = []      # first data UI of every burst so far, in order

    def command(self, kind, ui_now):
        start = ui_now + self.latency
        if kind == READ_BURST:
            self.bursts.append(start)
            self.burst_data.append(start + self.PREAMBLE)
        elif kind == STREAM_START:
            self.stream_start = start
            self.stream_stop = None
            self.stream_position = 0
        elif kind == STREAM_STOP and self.stream_start is not None:
            self.stream_stop = start + self.PREAMBLE
        elif kind == WRITE_BURST:
            self.writes.append(ui_now)

    def burst_of(self, ui):
        """Number (from 1) of the burst whose data occupies UI `ui`, or 0."""
        index = bisect.bisect_right(self.burst_data, ui) - 1
        if index >= 0 and ui < self.burst_data[index] + self.BURST:
            return index + 1
        return 0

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


# ENTRIES AGAINST WHAT WAS HANDED
WORD_WEIGHTS = 1 << np.arange(16, dtype=np.int64)


def window_words(stream):
    """Every 16-bit window of a line's handed decisions as a word, oldest bit in bit 0: entry k is stream[k:k+16]."""
    stream = np.asarray(stream, dtype=np.int64)
    if stream.size < 16:
        return np.zeros(0, dtype=np.int64)
    return np.lib.stride_tricks.sliding_window_view(stream, 16) @ WORD_WEIGHTS


def match_entry(streams, first_index, data, slip_codes, starts):
    """First handed decision of the entry on rd_data, among candidate starts, or None when no candidate or
    more than one reproduces every line. streams holds the handed decisions (8, N) from first_index on.

    A line's slip code v takes the entry, the one before it and the last bit of the one before that, shifted
    down by v, so an entry starting at handed decision s shows decisions s - 17 + v onwards on that line."""
    found = []
    words = [window_words(streams[line]) for line in range(LINES)]
    for start in starts:
        offset = start - first_index
        if offset - 17 < 0 or offset + 16 > streams.shape[1]:
            continue
        if all(words[line][offset - 17 + slip_codes[line]] == (data >> (16 * line)) & 0xFFFF
               for line in range(LINES)):
            found.append(start)
    return found[0] if len(found) == 1 else None


def sender_errors(entries, compared):
    """Entries of a user read stream against the DRAM's PRBS7, which starts again from its seed with each stream.

    entries holds (n, rd_data) for the n-th entry after the stream was asked for. The first entry in which five
    lines or more hold PRBS7 words of one latency L (bits, the n-th entry then holding position 16 n - L) fixes
    L, and the bits of `compared` entries from there are checked on every line."""
    latency, first = None, None
    for number, data in entries:
        latencies = [(16 * number - PRBS7_WORDS[word]) % 127
                     for word in ((data >> (16 * line)) & 0xFFFF for line in range(LINES)) if word in PRBS7_WORDS]
        if latencies:
            value, votes = collections.Counter(latencies).most_common(1)[0]
            if votes >= 5:
                latency, first = value, number
                break
    errors = [0] * LINES
    checked = 0
    if latency is None:
        return {"latency_bits": None, "errors": [16 * compared] * LINES, "entries": 0}
    for number, data in entries:
        if not first <= number < first + compared:
            continue
        expected = bits_word(prbs7_at((16 * number - latency) % 127, 16))
        for line in range(LINES):
            errors[line] += bin(((data >> (16 * line)) & 0xFFFF) ^ expected).count("1")
        checked += 1
    if checked < compared:
        errors = [value + 16 * (compared - checked) for value in errors]
    return {"latency_bits": latency, "errors": errors, "entries": checked}


def step_cycles(trace, busy_trace, end_cycle, failures=()):
    """Cycles of every visit to a step, in order, from a harness trace of (cycle, code, step), the cycles at
    which train_busy changed and those at which a failure flag rose. A visit ends at the next step, when the
    sequencer stops being busy or when a failure is flagged, whichever comes first: the sequencer's own
    clean-up after a failure (codes and the PI put back) is not the step's."""
    falls = [cycle for cycle, busy in busy_trace if not busy]
    visits = []
    for cycle, _, step in trace:
        if not visits or visits[-1][0] != step:
            visits.append([step, cycle])
    spans = []
    for index, (step, cycle) in enumerate(visits):
        end = visits[index + 1][1] if index + 1 < len(visits) else end_cycle
        for events in (falls, failures):
            event = next((value for value in events if value > cycle), None)
            if event is not None:
                end = min(end, event)
        if step:
            spans.append((STEP_NAMES.get(step, str(step)), end - cycle))
    return spans


# HARNESS
class Harness:
    """Plays the DRAM and the analog front end around tb_top: one lane call for each ck100_rx cycle."""

    def __init__(self, dut, lane, rotation=0, latency_ui=READ_LATENCY_UI):
        self.dut = dut
        self.lane = lane
        self.dram = Dram(latency_ui)
        self.queue_dq = np.zeros((LINES, 2 * rotation), dtype=np.int8)
        self.queue_dqs = np.zeros(2 * rotation, dtype=np.int8)
        self.queue_tag = np.zeros(2 * rotation, dtype=np.int32)
        self.last_dq = np.zeros((LINES, 2), dtype=np.int8)    # the last period, repeated for a backward turn
        self.last_dqs = np.zeros(2, dtype=np.int8)
        self.last_tag = np.zeros(2, dtype=np.int32)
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
        self.busy_trace = []      # (cycle, train_busy) at every change
        self.failures = []        # cycles at which a failure flag rose on the flags port
        self.flags_seen = 0
        self.bypass = None        # a callable giving words directly, for the FIFO case
        self.rx_sweep_ps = 0.0
        self.running = True
        self.tagging = False      # tag each DQS decision with the burst whose data UI it samples the edge of
        self.recording = False    # keep the handed decisions for matching entries
        self.handed_first = 0     # handed index of the first kept decision
        self.handed_count = 0
        self.handed_dq = np.zeros((LINES, 0), dtype=np.int8)
        self.handed_tag = np.zeros(0, dtype=np.int32)
        self.crossing_s = {}
        self.handles = {name: getattr(dut, name) for name in (
            "pi_gray", "dq_deskew", "vref_a", "vref_b", "edge_deskew", "train_step", "dram_cmd_toggle",
            "dram_cmd_kind", "dram_off", "dq_oe", "word_pair", "rx_phase", "rx_reset", "train_busy", "flags")}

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
            move = wrapped(code - self.last_code)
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

    def strobe_tags(self, lane, first_period, periods):
        """Burst number of the UI whose leading edge each DQS decision of these periods samples, or 0."""
        params = lane.params
        if id(params) not in self.crossing_s:
            step = np.asarray(params.victim_step_v)
            self.crossing_s[id(params)] = float(np.argmax(step >= step[-1] / 2)) * params.response_step_s
        strobe = LINES + 2
        instants = ((first_period - lane.latency_periods + np.arange(periods))[:, None] * 2 * params.ui_s
                    + lane.clock[LINES][None, :]).ravel()
        arrival = params.launch_s + lane.line_skew[strobe] + self.crossing_s[id(params)]
        uis = np.rint((instants - arrival) / params.ui_s).astype(int)
        return np.array([self.dram.burst_of(int(ui)) for ui in uis], dtype=np.int32)

    def step_lane(self, count):
        off = bool(int(self.handles["dram_off"].value)) or bool(int(self.handles["dq_oe"].value))
        dq_bits, dqs_bits, driven = self.dram.launch(self.ui, count, off)
        periods = driven.reshape(-1, 2).any(axis=1)
        dq_out = np.empty((LINES, count), dtype=np.int8)
        dqs_out = np.empty(count, dtype=np.int8)
        tags = np.zeros(count, dtype=np.int32)
        start = 0
        while start < periods.size:
            end = start
            while end < periods.size and periods[end] == periods[start]:
                end += 1
            a, b = 2 * start, 2 * end
            first_period = self.lane.period_count
            dq, dqs = self.lane.step(dq_bits[:, a:b], dqs_bits[a:b], dram_on=bool(periods[start]))
            dq_out[:, a:b] = dq
            dqs_out[a:b] = dqs
            if self.tagging:
                tags[a:b] = self.strobe_tags(self.lane, first_period, end - start)
            start = end
        self.ui += count
        return dq_out, dqs_out, tags

    def record_handed(self, words_dq, words_tag):
        self.handed_dq = np.concatenate((self.handed_dq, words_dq), axis=1)
        self.handed_tag = np.concatenate((self.handed_tag, words_tag))
        self.handed_count += words_dq.shape[1]
        extra = self.handed_dq.shape[1] - HANDED_KEPT_UI
        if extra > 0:
            self.handed_dq = self.handed_dq[:, extra:]
            self.handed_tag = self.handed_tag[extra:]
            self.handed_first += extra

    async def run(self):
        from cocotb.triggers import RisingEdge
        handles = self.handles
        edge = RisingEdge(self.dut.ck100_rx)
        phase_written = None
        while self.running:
            await edge
            self.cycle += 1
            busy = int(handles["train_busy"].value)
            if not self.busy_trace or self.busy_trace[-1][1] != busy:
                self.busy_trace.append((self.cycle, busy))
            flags = int(handles["flags"].value) & FAILURE_FLAGS
            if flags & ~self.flags_seen:
                self.failures.append(self.cycle)
            self.flags_seen = flags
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
                        self.queue_tag = self.queue_tag[:-2]
                        self.repeated -= 1
                    elif slip > 0:
                        self.step_lane(2)
                    elif slip < 0:
                        self.queue_dq = np.concatenate((self.queue_dq, self.last_dq), axis=1)
                        self.queue_dqs = np.concatenate((self.queue_dqs, self.last_dqs))
                        self.queue_tag = np.concatenate((self.queue_tag, self.last_tag))
                        self.repeated += 1
                    dq, dqs, tags = self.step_lane(CHUNK_UI)
                    self.last_dq, self.last_dqs, self.last_tag = dq[:, -2:], dqs[-2:], tags[-2:]
                    self.queue_dq = np.concatenate((self.queue_dq, dq), axis=1)
                    self.queue_dqs = np.concatenate((self.queue_dqs, dqs))
                    self.queue_tag = np.concatenate((self.queue_tag, tags))
                words_dq, self.queue_dq = self.queue_dq[:, :16], self.queue_dq[:, 16:]
                words_dqs, self.queue_dqs = self.queue_dqs[:16], self.queue_dqs[16:]
                words_tag, self.queue_tag = self.queue_tag[:16], self.queue_tag[16:]
                handles["word_pair"].value = pack_pair(words_dq, words_dqs)
                if self.recording:
                    self.record_handed(words_dq, words_tag)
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

    async def command(self, train=False, vref=False, align=False, clear=False, centre=False):
        value = ((START_TRAIN if train else 0) | (START_VREF if vref else 0) | (START_ALIGN if align else 0)
                 | (CLEAR_COUNTS if clear else 0) | (START_CENTRE if centre else 0))
        await self.write(CONTROL, value)

    async def set_mode(self, mode):
        """Loop mode override, taken only while the sequencer is idle; None releases it."""
        await self.write(MODE, mode_word(mode))

    async def status(self):
        return status_fields(await self.read(STATUS))

    async def lines(self):
        return [line_fields(await self.read(LINE + line)) for line in range(LINES)]

    async def error_counts(self):
        counts = []
        for line in range(LINES):
            await self.write(INDEX, line)
            counts.append(await self.read(ERRORS) & 0xFFFF)
        return counts

    async def bit_count(self, line=0):
        await self.write(INDEX, line)
        return await self.read(BITS)

    async def committed_codes(self):
        lines = await self.lines()
        edge = await self.read(EDGE)
        return {"dq_deskew": [line["deskew"] for line in lines], "edge_deskew": edge & 31,
                "vref_a": [line["vref_a"] for line in lines], "vref_b": [line["vref_b"] for line in lines],
                "slips": [line["slip"] for line in lines]}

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

    async def read_stream(self, compared=48, lead_cycles=48):
        """A user read stream after the sequencer's own has stopped, compared with what the DRAM sent."""
        from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer
        dut = self.dut

        # a user read makes an idle sequencer drop its own stream, so the user's starts the sequence afresh
        dut.user_read.value = 1
        await RisingEdge(dut.clk)
        dut.user_read.value = 0
        await ClockCycles(dut.clk, 64)
        dut.user_stream.value = 1
        entries = []
        number = 0
        for _ in range(lead_cycles + compared + 8):
            await RisingEdge(dut.clk)
            await ReadOnly()
            if int(dut.rd_valid.value):
                entries.append((number, int(dut.rd_data.value)))
                number += 1
            await Timer(1, unit="ps")
        dut.user_stream.value = 0
        await ClockCycles(dut.clk, 64)
        return sender_errors(entries, compared)

    async def results(self):
        """Trained codes, flags and the logic's own measurements, read through the register port."""
        status = status_fields(await self.read(STATUS))
        flags = await self.read(FLAGS)
        lock = await self.read(LOCK)
        gain = await self.read(GAIN)
        codes = await self.committed_codes()
        centres, widths = [], []
        for line in range(LINES):
            await self.write(INDEX, line)
            await self.cycles(LANE_SETTLE_CYCLES)
            value = await self.read(LANE)
            centres.append((value & 0xFF) / 2)
            widths.append(value >> 8 & 63)
        return {
            "codes": {
                "pi": status["code"],
                "dq_deskew": codes["dq_deskew"],
                "edge_deskew": codes["edge_deskew"],
                "vref_a": codes["vref_a"],
                "vref_b": codes["vref_b"],
            },
            "slips": codes["slips"],
            "flags": {
                "no_strobe": status["no_strobe"],
                "over_range": status["over_range"],
                "deskew_fail": status["deskew_fail"],
                "fifo_error": status["fifo_error"],
                "locked": status["locked"],
                "retried": status["retried"],
                "vref_fail": [bool(flags >> index & 1) for index in range(16)],
                "align_fail": [bool(flags >> (16 + index) & 1) for index in range(LINES)],
                "range_fail": [bool(flags >> (24 + index) & 1) for index in range(LINES)],
                "timeout": status["timeout"],
                "fail_step": STEP_NAMES.get(status["fail_step"], str(status["fail_step"])),
                "refused": status["refused"],
            },
            "figures": {
                "dq_step_ps": gain_step_ps(gain & 0xFFFF),
                "edge_step_ps": gain_step_ps(gain >> 16),
                "lane_centre_codes": centres,
                "window_width_codes": widths,
                "lock_updates": lock >> 16,
                "lock_code": (lock >> 8) & 63,
                "gate_samples": lock & 0xFF,
                "turns": status["turns"],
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
        await harness.write(PI, pi_word(start=pi_start))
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
            "fail_step": flags["fail_step"],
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
