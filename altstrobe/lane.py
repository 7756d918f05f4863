"""The transistor lane at one corner: code search on block runs, then PRBS7 write and read.

Run by the sign-off as the command bench `lane` (it reads SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD) or by hand through `signoff sim`.
ALTSTROBE_BEHAVIOURAL names leaf blocks (comma separated, or 'all') whose
bench-only stand-ins from benches/parts/behavioural replace the cells; it is for
bringing the bench up and is never set in a sign-off run.
"""

import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from altstrobe import measure, prbs, sources
from altstrobe.spice import SimulationError, read_wrdata, run

ROOT = Path(__file__).resolve().parent.parent
UI = 625e-12
CK_PERIOD = 2 * UI
PHASE_STEP = CK_PERIOD / 8
PI_CODES = 64
DESKEW_CODES = 32
LEAVES = ("pad_esd", "dq_drv", "ser4", "mux2", "clk_div", "sampler", "vref_dac",
          "deskew", "clk_buf", "demux4", "pi")

# BENCH TIMING
CLOCK_EDGE = 40e-12
CLOCK_SOURCE_OHM = 100
CONTROL_SOURCE_OHM = 1000
DRAM_EDGE = 80e-12
AGGRESSOR_EDGE = 60e-12
RESET_RELEASE = 2.0e-9
READ_DATA_START = 8.0e-9
PH0_DELAY = 0.3e-9
TX_CLOCK_DELAY = 0.3e-9
WORD_BITS = 8
WORD_PERIOD = WORD_BITS * UI
LOGIC_LOAD = "2f"
RUN_TIMEOUT_S = 95 * 60

# ser4 loads on the falling edge of ck200tx, which rises 0.33 to 0.61 ns after the ck800tx
# edge that clocks it. The gearbox stand-in changes d 0.7 ns after that ck800tx edge, as flops
# on ck200tx would, so the load edge sits near the middle of each word.
TX_DATA_CHANGE_AFTER_CK800 = 0.7e-9
# read words are taken this long after each ck200rx rising edge
RX_WORD_SAMPLE_AFTER_CK200 = 2.5e-9

READ_BLOCKS = {
    "pi": "vam_pi",
    "deskew": "vam_dsk",
    "clk_buf": "vam_ckb",
    "sampler": "vam_smp",
    "demux4": "vam_dmx",
    "clk_div": "vam_div",
    "vref_dac": "vam_ref",
}


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path
    behavioural: tuple = ()


@dataclass
class Codes:
    pi: int = 0
    dq_deskew: int = 16
    edge_deskew: int = 16
    vref_a: int = 32
    vref_b: int = 32


@dataclass
class ReadResult:
    errors: int
    bits: int
    eye: measure.Eye
    energy_pj: float
    block_mw: dict = field(default_factory=dict)
    sampling_offset_ps: float = 0.0
    edge_offset_ps: float = 0.0
    dqs_rise_ones_pct: float = 0.0
    dqs_fall_ones_pct: float = 0.0


# NETLIST

def gray(code):
    return code ^ (code >> 1)


def bits_of(value, width):
    return [(value >> index) & 1 for index in range(width)]


def netlist_for(corner):
    """The cells' netlist, with bench stand-ins in place of the named leaves.

    Written once before the workers start, so no two runs write the same file."""
    text = corner.netlist.read_text()
    if not corner.behavioural:
        return corner.netlist
    for name in corner.behavioural:
        pattern = re.compile(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n", re.MULTILINE | re.DOTALL | re.IGNORECASE)
        text = pattern.sub("", text)
        stand_in = ROOT / "benches" / "parts" / "behavioural" / f"{name}.spice"
        text += "\n" + stand_in.read_text()
    path = corner.folder / "cells_with_stand_ins.spice"
    path.write_text(text)
    return path


def deck_head(corner, title):
    lines = [
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'cells' / 'lane.spice'}",
        f".include {ROOT / 'benches' / 'parts' / 'chan3.spice'}",
        f".include {ROOT / 'benches' / 'parts' / 'dram_dq.spice'}",
        ".options method=gear",
        "vsupply vdd 0 {vdd}",
    ]
    return lines


def control_source(name, node, level):
    return [f"v{name} {node}_src 0 dc {level:.4g}", f"r{name} {node}_src {node} {CONTROL_SOURCE_OHM}"]


def code_sources(prefix, value, width, vdd):
    lines = []
    for index, bit in enumerate(bits_of(value, width)):
        lines += control_source(f"{prefix}{index}", f"{prefix}{index}", vdd * bit)
    return lines


def reset_source(vdd):
    ramp = sources.step_pwl(vdd, 0.0, RESET_RELEASE, CLOCK_EDGE)
    return [f"vrst rst_src 0 {ramp}", f"rrst rst_src rst {CONTROL_SOURCE_OHM}"]


def clock_source(name, node, delay, vdd):
    pulse = sources.clock_pulse(CK_PERIOD, CLOCK_EDGE, delay, 0.0, vdd)
    return [f"v{name} {node}_src 0 {pulse}", f"r{name} {node}_src {node} {CLOCK_SOURCE_OHM}"]


def data_source(name, node, bits, start, edge, vdd, ohm=None):
    shape = sources.bits_pwl(bits, UI, edge, start, 0.0, vdd)
    if ohm is None:
        return [f"v{name} {node} 0 {shape}"]
    return [f"v{name} {node}_src 0 {shape}", f"r{name} {node}_src {node} {ohm}"]


def mid_termination(name, node):
    # a neighbour's on-die termination: 120 ohm each way and its pad capacitance
    return [f"r{name}_up {node} vdd 120", f"r{name}_dn {node} 0 120", f"c{name} {node} 0 200f"]


# READ DECK

def sampling_clock_sources(codes, vdd):
    lines = []
    for phase in range(8):
        lines += clock_source(f"ph{phase}", f"ph{phase}", PH0_DELAY + phase * PHASE_STEP, vdd)
    lines += reset_source(vdd)
    lines += code_sources("g", gray(codes.pi), 6, vdd)
    lines += code_sources("dd", codes.dq_deskew, 5, vdd)
    lines += code_sources("de", codes.edge_deskew, 5, vdd)
    return lines


def read_patterns(bit_count):
    return {
        "victim": prbs.prbs7(bit_count, prbs.SEEDS["victim"]),
        "strobe": [1 - (index % 2) for index in range(bit_count)],
        "left": prbs.prbs7(bit_count, prbs.SEEDS["aggressor_left"]),
        "right": prbs.prbs7(bit_count, prbs.SEEDS["aggressor_right"]),
    }


def dram_read_end(patterns, vdd):
    """DRAM driving DQ and DQS through their channels, with the PHY's pads on the near ends."""
    lines = ["* DRAM END"]
    lines += data_source("dq_data", "dram_dq_src", patterns["victim"], READ_DATA_START, DRAM_EDGE, vdd)
    lines += data_source("dqs_data", "dram_dqs_src", patterns["strobe"], READ_DATA_START, DRAM_EDGE, vdd)
    lines.append("xdram_dq dram_dq_src dram_dq vdd 0 dram_dq_read")
    lines.append("xdram_dqs dram_dqs_src dram_dqs vdd 0 dram_dq_read")
    lines += data_source("agl", "agl_far", patterns["left"], READ_DATA_START, DRAM_EDGE, vdd, ohm=40)
    lines += data_source("agr", "agr_far", patterns["right"], READ_DATA_START, DRAM_EDGE, vdd, ohm=40)
    lines += ["rqsl qsl_far 0 40", "rqsr qsr_far 0 40"]

    lines.append("* CHANNELS")
    lines.append("xch_dq agl_near dq agr_near agl_far dram_dq agr_far 0 chan3")
    lines.append("xch_dqs qsl_near dqs qsr_near qsl_far dram_dqs qsr_far 0 chan3")
    for name in ("agl_near", "agr_near", "qsl_near", "qsr_near"):
        lines += mid_termination(name, name)

    lines.append("* PADS IN TERMINATION")
    lines += control_source("oe", "oe", 0.0)
    lines += control_source("odt", "odt", vdd)
    lines += control_source("din", "din_idle", 0.0)
    lines.append("xpad_dq din_idle oe odt dq vdd_trm vdd_esd 0 lane_pad")
    lines.append("xpad_dqs din_idle oe odt dqs vdd_trm vdd_esd 0 lane_pad")
    return lines


def read_deck(corner, codes, bit_count, stop):
    vdd = corner.vdd
    patterns = read_patterns(bit_count)
    lines = deck_head(corner, "* altstrobe read lane")

    lines.append("* SUPPLIES")
    for ammeter in ("vam_pi", "vam_dsk", "vam_ckb", "vam_smp", "vam_dmx", "vam_div", "vam_ref", "vam_trm", "vam_esd"):
        lines.append(f"{ammeter} vdd vdd_{ammeter[4:]} dc 0")

    lines.append("* PHASES AND CONTROLS")
    lines += sampling_clock_sources(codes, vdd)
    lines += code_sources("va", codes.vref_a, 6, vdd)
    lines += code_sources("vb", codes.vref_b, 6, vdd)
    lines += dram_read_end(patterns, vdd)

    lines.append("* PHY")
    ports = ["dq", "dqs"] + [f"ph{index}" for index in range(8)] + [f"g{index}" for index in range(6)] + ["rst"]
    ports += [f"dd{index}" for index in range(5)] + [f"de{index}" for index in range(5)]
    ports += [f"va{index}" for index in range(6)] + [f"vb{index}" for index in range(6)]
    ports += ["ck200rx"] + [f"r{index}" for index in range(8)] + [f"e{index}" for index in range(8)]
    ports += ["vdd_pi", "vdd_dsk", "vdd_ckb", "vdd_smp", "vdd_dmx", "vdd_div", "vdd_ref", "0"]
    lines.append("xrx " + " ".join(ports) + " lane_rx")
    for name in ["ck200rx"] + [f"r{index}" for index in range(8)] + [f"e{index}" for index in range(8)]:
        lines.append(f"cl_{name} {name} 0 {LOGIC_LOAD} ; gearbox flop input")

    vectors = ["v(dq)", "v(dqs)", "v(ck200rx)", "v(xrx.y_d)", "v(xrx.yb_d)", "v(xrx.y_e)", "v(xrx.yb_e)",
               "v(xrx.vref_a)", "v(xrx.vref_b)", "v(xrx.vref_s)"]
    vectors += [f"v(r{index})" for index in range(8)] + [f"v(e{index})" for index in range(8)]
    vectors += [f"i({ammeter})" for ammeter in READ_BLOCKS.values()]
    lines += control_block(vectors, stop, "read.txt")
    return "\n".join(lines) + "\n", patterns["victim"]


# SEARCH DECKS

# clock loads that the clock deck stands in for: a sampler clock pin, two demux4 clock
# pins and a clk_div on y_d, the same less the divider on yb_d, a sampler on each edge clock
CLOCK_LOADS = {"y_d": "30f", "yb_d": "25f", "y_e": "15f", "yb_e": "15f"}


def clock_deck(corner, codes, stop):
    vdd = corner.vdd
    lines = deck_head(corner, "* altstrobe sampling clocks")
    lines += ["vam_pi vdd vdd_pi dc 0", "vam_dsk vdd vdd_dsk dc 0", "vam_ckb vdd vdd_ckb dc 0"]
    lines += sampling_clock_sources(codes, vdd)
    ports = [f"ph{index}" for index in range(8)] + [f"g{index}" for index in range(6)] + ["rst"]
    ports += [f"dd{index}" for index in range(5)] + [f"de{index}" for index in range(5)]
    ports += ["y_d", "yb_d", "y_e", "yb_e", "vdd_pi", "vdd_dsk", "vdd_ckb", "0"]
    lines.append("xclk " + " ".join(ports) + " lane_clocks")
    for node, load in CLOCK_LOADS.items():
        lines.append(f"cl_{node} {node} 0 {load} ; equivalent of the capture blocks' clock pins")
    lines += control_block(["v(y_d)", "v(yb_d)", "v(y_e)", "v(yb_e)"], stop, "clocks.txt")
    return "\n".join(lines) + "\n"


def pad_deck(corner, bit_count, stop):
    vdd = corner.vdd
    lines = deck_head(corner, "* altstrobe read pads")
    lines += ["vam_trm vdd vdd_trm dc 0", "vam_esd vdd vdd_esd dc 0"]
    lines += dram_read_end(read_patterns(bit_count), vdd)
    for node in ("dq", "dqs"):
        lines.append(f"cl_{node} {node} 0 10f ; equivalent of two sampler inputs and the route")
    lines += control_block(["v(dq)", "v(dqs)"], stop, "pads.txt")
    return "\n".join(lines) + "\n"


def dac_deck(corner):
    """Operating point of the reference DAC at its two end codes, with the samplers' gates on it."""
    vdd = corner.vdd
    lines = deck_head(corner, "* altstrobe reference end points")
    lines.append("vam_ref vdd vdd_ref dc 0")
    lines += code_sources("va", 0, 6, vdd)
    lines += code_sources("vb", 63, 6, vdd)
    ports = [f"va{index}" for index in range(6)] + [f"vb{index}" for index in range(6)]
    lines.append("xref " + " ".join(ports) + " vref_a vref_b vref_s vdd_ref 0 vref_dac")
    lines += [".control", "op", "print v(vref_a) v(vref_b) v(vref_s)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# WRITE DECK

def write_deck(corner, bit_count, stop, first_word_edge):
    vdd = corner.vdd
    victim = prbs.prbs7(bit_count, prbs.SEEDS["victim"])
    words = [victim[index:index + WORD_BITS] for index in range(0, bit_count, WORD_BITS)]
    left = prbs.prbs7(bit_count, prbs.SEEDS["aggressor_left"])
    right = prbs.prbs7(bit_count, prbs.SEEDS["aggressor_right"])
    lines = deck_head(corner, "* altstrobe write lane")

    lines.append("* SUPPLIES")
    lines += ["vam_tx vdd vdd_tx dc 0", "vam_drv vdd vdd_drv dc 0", "vam_esd vdd vdd_esd dc 0"]

    lines.append("* CLOCK AND CONTROLS")
    lines += clock_source("ck800", "ck800tx", TX_CLOCK_DELAY, vdd)
    lines += reset_source(vdd)
    lines += control_source("oe", "oe", vdd)
    lines += control_source("odt", "odt", 0.0)

    lines.append("* GEARBOX STAND-IN")
    # word n is held from the ck800tx edge that raises ck200tx for the n-th time
    change = first_word_edge + TX_DATA_CHANGE_AFTER_CK800
    for bit in range(WORD_BITS):
        stream = [word[bit] if bit < len(word) else 0 for word in words]
        shape = sources.pwl_points(stream, WORD_PERIOD, CLOCK_EDGE, change, 0.0, vdd)
        lines += [f"vd{bit} d{bit}_src 0 {sources.pwl(shape)}", f"rd{bit} d{bit}_src d{bit} {CONTROL_SOURCE_OHM}"]

    lines.append("* PHY")
    lines.append("xtx d0 d1 d2 d3 d4 d5 d6 d7 ck800tx rst din vdd_tx 0 lane_tx")
    lines.append("xpad din oe odt dq vdd_drv vdd_esd 0 lane_pad")

    lines.append("* CHANNEL AND DRAM END")
    lines += data_source("agl", "agl_near", left, first_word_edge, AGGRESSOR_EDGE, vdd, ohm=40)
    lines += data_source("agr", "agr_near", right, first_word_edge, AGGRESSOR_EDGE, vdd, ohm=40)
    lines.append("xch agl_near dq agr_near agl_far dram agr_far 0 chan3")
    lines.append("xdram dram vdd 0 dram_dq_write")
    lines.append("xdram_agl agl_far vdd 0 dram_dq_write")
    lines.append("xdram_agr agr_far vdd 0 dram_dq_write")

    vectors = ["v(dram)", "v(dq)", "v(din)", "v(xtx.ck200)", "i(vam_tx)", "i(vam_drv)"]
    lines += control_block(vectors, stop, "write.txt")
    return "\n".join(lines) + "\n", victim


def control_block(vectors, stop, output):
    return [
        ".control",
        "save " + " ".join(vectors),
        f"tran 1p {stop:.6g} 0 10p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {output} " + " ".join(vectors),
        ".endc",
        ".end",
    ]


# MEASUREMENT

def read_bits_from_words(waves, t_first, t_last, vdd):
    """Bits of the eight read outputs, sampled after each ck200rx rising edge in the window."""
    time = waves["time"]
    edges = measure.clock_edges(time, waves["v(ck200rx)"], vdd / 2, rising=True, t_start=t_first, t_end=t_last)
    times = edges + RX_WORD_SAMPLE_AFTER_CK200
    times = times[times < time[-1]]
    if len(times) < 2:
        raise SimulationError("read: fewer than two words after the data arrived")
    rising = np.array([measure.sample(time, waves[f"v(r{index})"], times, vdd / 2) for index in range(0, 8, 2)])
    falling = np.array([measure.sample(time, waves[f"v(r{index})"], times, vdd / 2) for index in range(1, 8, 2)])
    even = rising.T.reshape(-1)
    odd = falling.T.reshape(-1)
    return even, odd


def interleave(first, second):
    count = min(len(first), len(second))
    out = np.empty(2 * count, dtype=int)
    out[0::2] = first[:count]
    out[1::2] = second[:count]
    return out


def best_alignment(reference, candidates):
    """Alignment of each candidate stream; the one with fewest errors is kept."""
    results = []
    for label, stream in candidates:
        offset, errors, compared = measure.align(reference, stream)
        results.append((errors, label, offset, compared))
    results.sort(key=lambda item: (item[0], item[1]))
    return results[0]


def phase_of(times, reference_time, period):
    return float(np.angle(np.mean(np.exp(2j * np.pi * (np.asarray(times) - reference_time) / period))) % (2 * np.pi)) / (2 * np.pi) * period


def forward(later, earlier, period):
    """How far `later` lies after `earlier` on a circle of `period`, in [0, period)."""
    return (later - earlier) % period


def circular_offset(a, b, period):
    """a - b wrapped into [-period/2, period/2)."""
    return (a - b + period / 2) % period - period / 2


def analyse_read(waves, vdd, bit_count, codes):
    time = waves["time"]
    arrive = READ_DATA_START + 2e-9
    t_end = READ_DATA_START + bit_count * UI - 2 * WORD_PERIOD
    level = float(np.mean(waves["v(xrx.vref_a)"][time > arrive]))
    eye = measure.eye(time, waves["v(dq)"], UI, level, arrive, t_end)

    # sampling phase against the eye centre
    y_rise = measure.clock_edges(time, waves["v(xrx.y_d)"], vdd / 2, rising=True, t_start=arrive, t_end=t_end)
    yb_rise = measure.clock_edges(time, waves["v(xrx.yb_d)"], vdd / 2, rising=True, t_start=arrive, t_end=t_end)
    centre = arrive + eye.centre_s
    offsets = [circular_offset(phase_of(y_rise, centre, UI), 0.0, UI),
               circular_offset(phase_of(yb_rise, centre, UI), 0.0, UI)]
    sampling_offset = max(offsets, key=abs)

    strobe_level = float(np.mean(waves["v(xrx.vref_s)"][time > arrive]))
    strobe_cross = measure.crossings(time, waves["v(dqs)"], strobe_level)
    strobe_cross = strobe_cross[(strobe_cross > arrive) & (strobe_cross < t_end)]
    edge_rise = measure.clock_edges(time, waves["v(xrx.y_e)"], vdd / 2, rising=True, t_start=arrive, t_end=t_end)
    edge_offset = circular_offset(phase_of(edge_rise, 0.0, UI), phase_of(strobe_cross, 0.0, UI), UI)

    even, odd = read_bits_from_words(waves, arrive + WORD_PERIOD, t_end, vdd)
    reference = prbs.period(prbs.SEEDS["victim"])
    errors, label, offset, compared = best_alignment(
        reference, [("rising first", interleave(even, odd)), ("falling first", interleave(odd, even))])

    # DQS toggles every UI, so each edge sampler always meets one polarity of transition and
    # reads half ones when it sits on the crossing
    votes_time = measure.clock_edges(time, waves["v(ck200rx)"], vdd / 2, rising=True, t_start=arrive + WORD_PERIOD, t_end=t_end)
    votes = np.array([measure.sample(time, waves[f"v(e{index})"], votes_time + RX_WORD_SAMPLE_AFTER_CK200, vdd / 2)
                      for index in range(8)])
    rise_ones = 100.0 * float(np.mean(votes[0::2]))
    fall_ones = 100.0 * float(np.mean(votes[1::2]))

    bits_in_window = int((t_end - arrive - WORD_PERIOD) // UI)
    window = (arrive + WORD_PERIOD, arrive + WORD_PERIOD + bits_in_window * UI)
    block_mw = {}
    energy = 0.0
    for block, ammeter in READ_BLOCKS.items():
        current = waves[f"i({ammeter})"]
        block_mw[block] = 1e3 * measure.average_power_w(time, current, vdd, *window)
        energy += measure.energy_pj_per_bit(time, current, vdd, window[0], window[1], bits_in_window)
    return ReadResult(errors=errors, bits=compared, eye=eye, energy_pj=energy, block_mw=block_mw,
                      sampling_offset_ps=sampling_offset * 1e12, edge_offset_ps=edge_offset * 1e12,
                      dqs_rise_ones_pct=rise_ones, dqs_fall_ones_pct=fall_ones), label


def analyse_write(waves, vdd, first_bit_time, bit_count):
    time = waves["time"]
    t_start = first_bit_time
    t_end = time[-1] - 2 * UI
    eye = measure.eye(time, waves["v(dram)"], UI, vdd / 2, t_start, t_end)
    count = int((t_end - t_start - eye.centre_s) // UI)
    times = t_start + eye.centre_s + UI * np.arange(count)
    bits = measure.sample(time, waves["v(dram)"], times, vdd / 2)
    offset, errors, compared = measure.align(prbs.period(prbs.SEEDS["victim"]), bits)
    return errors, compared, eye


# CODE SEARCH

def search_run(corner, kind, codes=None):
    folder = corner.folder / f"search_{kind}"
    if kind.startswith("clock"):
        run(clock_deck(corner, codes, READ_DATA_START + 4e-9), folder, "clocks")
        return read_wrdata(folder / "clocks.txt")
    if kind == "pads":
        bit_count = 48
        run(pad_deck(corner, bit_count, READ_DATA_START + bit_count * UI), folder, "pads")
        return read_wrdata(folder / "pads.txt")
    log = run(dac_deck(corner), folder, "dac")
    values = {}
    for name in ("vref_a", "vref_b", "vref_s"):
        hit = re.search(rf"^v\({name}\)\s*=\s*([-+0-9.eE]+)", log, flags=re.MULTILINE)
        if not hit:
            raise SimulationError(f"dac: v({name}) missing from the log")
        values[name] = float(hit.group(1))
    return values


def clock_phase(waves, node, vdd):
    time = waves["time"]
    edges = measure.clock_edges(time, waves[node], vdd / 2, rising=True, t_start=READ_DATA_START - 2e-9, t_end=time[-1])
    return phase_of(edges, 0.0, CK_PERIOD)


def search_codes(corner, pool):
    """Codes from block runs at the corner: two clock-path runs, the pads alone, the DAC."""
    vdd = corner.vdd
    first = Codes(pi=0, dq_deskew=16, edge_deskew=0)
    second = Codes(pi=32, dq_deskew=16, edge_deskew=DESKEW_CODES - 1)
    jobs = {
        "clock_a": pool.submit(search_run, corner, "clock_a", first),
        "clock_b": pool.submit(search_run, corner, "clock_b", second),
        "pads": pool.submit(search_run, corner, "pads"),
        "dac": pool.submit(search_run, corner, "dac"),
    }
    results = {name: job.result() for name, job in jobs.items()}
    pads, dac = results["pads"], results["dac"]

    # eye and strobe at the pads
    time = pads["time"]
    arrive = READ_DATA_START + 2e-9
    t_end = time[-1] - UI
    mid = dac["vref_s"]
    eye = measure.eye(time, pads["v(dq)"], UI, mid, arrive, t_end)
    centre = arrive + eye.centre_s
    count = int((t_end - centre) // UI)
    at_centre = np.interp(centre + UI * np.arange(count), time, pads["v(dq)"])
    ones, zeros = at_centre[at_centre > mid], at_centre[at_centre < mid]
    middle = (ones.min() + zeros.max()) / 2
    strobe = measure.crossings(time, pads["v(dqs)"], mid)
    strobe_phase = phase_of(strobe[(strobe > arrive) & (strobe < t_end)], 0.0, UI)

    # PI phase per code and the edge line's range, from the two clock runs
    data_0 = clock_phase(results["clock_a"], "v(y_d)", vdd)
    data_32 = clock_phase(results["clock_b"], "v(y_d)", vdd)
    per_code = forward(data_32, data_0, CK_PERIOD) / 32
    if not 0.5 * CK_PERIOD / PI_CODES < per_code < 1.5 * CK_PERIOD / PI_CODES:
        raise SimulationError(f"PI moved {per_code * 1e12:.1f} ps a code between codes 0 and 32")
    pi_code = int(round(forward(centre, data_0, UI) / per_code)) % PI_CODES

    edge_0 = circular_offset(clock_phase(results["clock_a"], "v(y_e)", vdd), data_0, CK_PERIOD)
    edge_31 = circular_offset(clock_phase(results["clock_b"], "v(y_e)", vdd), data_32, CK_PERIOD)
    # the line spans less than a clock period, so its delay is the difference taken forward
    edge_step = forward(edge_31, edge_0, CK_PERIOD) / (DESKEW_CODES - 1)
    if not 0 < edge_step < UI / (DESKEW_CODES - 1):
        raise SimulationError(f"the edge line moved {edge_step * 1e12:.1f} ps a code")
    edge_at_zero = data_0 + pi_code * per_code + edge_0
    shift = forward(strobe_phase, edge_at_zero, UI)
    edge_code = int(round(shift / edge_step))
    if edge_code > DESKEW_CODES - 1:
        # past the line's end: the nearer of its end or code 0 one UI later
        edge_code = DESKEW_CODES - 1 if shift - edge_step * (DESKEW_CODES - 1) < UI - shift else 0

    # reference code at the eye's vertical middle
    vref_low, vref_high = dac["vref_a"], dac["vref_b"]
    vref_code = int(round((middle - vref_low) / (vref_high - vref_low) * 63))
    vref_code = min(max(vref_code, 0), 63)

    found = Codes(pi=pi_code, dq_deskew=16, edge_deskew=edge_code, vref_a=vref_code, vref_b=vref_code)
    figures = {
        "pi_ps_per_code": per_code * 1e12,
        "edge_deskew_step_ps": edge_step * 1e12,
        "vref_low_mv": vref_low * 1e3,
        "vref_high_mv": vref_high * 1e3,
        "pad_eye_middle_mv": middle * 1e3,
        "pad_eye_width_ui": eye.width_ui,
    }
    return found, figures


# LANE

def run_read(corner, codes, bit_count):
    stop = READ_DATA_START + bit_count * UI
    deck, _ = read_deck(corner, codes, bit_count, stop)
    folder = corner.folder / "read"
    run(deck, folder, "read", timeout_s=RUN_TIMEOUT_S)
    waves = read_wrdata(folder / "read.txt")
    return analyse_read(waves, corner.vdd, bit_count, codes)


def tx_first_ck200_edge():
    """The ck800tx rising edge that first raises ck400tx and ck200tx after reset."""
    edges_after_reset = math.ceil((RESET_RELEASE + CLOCK_EDGE - TX_CLOCK_DELAY) / CK_PERIOD)
    return TX_CLOCK_DELAY + edges_after_reset * CK_PERIOD


def run_write(corner, bit_count):
    first_rise = tx_first_ck200_edge()
    words = math.ceil(bit_count / WORD_BITS) + 3
    stop = first_rise + (words + 1) * WORD_PERIOD
    deck, _ = write_deck(corner, words * WORD_BITS, stop, first_rise)
    folder = corner.folder / "write"
    # the read is the longer run and comes last, so the write yields to it
    run(deck, folder, "write", timeout_s=RUN_TIMEOUT_S, niceness=5)
    waves = read_wrdata(folder / "write.txt")
    return analyse_write(waves, corner.vdd, first_rise + 3 * WORD_PERIOD, bit_count)


def corner_from_environment():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        name = os.environ.get("SIGNOFF_CORNER", "unnamed")
    except KeyError as error:
        raise SimulationError(f"{error.args[0]} is not set; run the lane through signoff") from error
    behavioural = os.environ.get("ALTSTROBE_BEHAVIOURAL", "").strip()
    if behavioural == "all":
        chosen = LEAVES
    else:
        chosen = tuple(name for name in behavioural.split(",") if name)
        unknown = set(chosen) - set(LEAVES)
        if unknown:
            raise SimulationError(f"no leaf block named {', '.join(sorted(unknown))}")
    return Corner(name=name, vdd=vdd, header=header, netlist=netlist, folder=folder, behavioural=chosen)


def main():
    corner = corner_from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    corner.netlist = netlist_for(corner)
    read_bits = int(os.environ.get("ALTSTROBE_READ_BITS", "176"))
    write_bits = int(os.environ.get("ALTSTROBE_WRITE_BITS", "160"))
    if corner.behavioural:
        print(f"note: bench stand-ins in place of {', '.join(corner.behavioural)}")
    with ProcessPoolExecutor(max_workers=4) as pool:
        write_job = pool.submit(run_write, corner, write_bits)
        codes, search = search_codes(corner, pool)
        for name, value in search.items():
            print(f"{name} = {value:.4g}")
        print(f"pi_code = {codes.pi}")
        print(f"dq_deskew_code = {codes.dq_deskew}")
        print(f"edge_deskew_code = {codes.edge_deskew}")
        print(f"vref_a_code = {codes.vref_a}")
        print(f"vref_b_code = {codes.vref_b}")
        read_job = pool.submit(run_read, corner, codes, read_bits)
        write_errors, write_compared, write_eye = write_job.result()
        read, order = read_job.result()

    print(f"write_errors = {write_errors}")
    print(f"write_bits = {write_compared}")
    print(f"write_eye_width_ui = {write_eye.width_ui:.4f}")
    print(f"write_eye_height_mv = {write_eye.height_v * 1e3:.1f}")
    print(f"read_errors = {read.errors}")
    print(f"read_bits = {read.bits}")
    print(f"note: read bits interleaved {order}")
    print(f"read_eye_width_ui = {read.eye.width_ui:.4f}")
    print(f"read_eye_height_mv = {read.eye.height_v * 1e3:.1f}")
    print(f"sampling_offset_ps = {read.sampling_offset_ps:.1f}")
    print(f"edge_offset_ps = {read.edge_offset_ps:.1f}")
    print(f"dqs_rise_ones_pct = {read.dqs_rise_ones_pct:.1f}")
    print(f"dqs_fall_ones_pct = {read.dqs_fall_ones_pct:.1f}")
    for block, power in read.block_mw.items():
        print(f"{block}_mw = {power:.4f}")
    print(f"read_energy_pj = {read.energy_pj:.4f}")
    print(f"errors = {write_errors + read.errors}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        sys.exit(1)
