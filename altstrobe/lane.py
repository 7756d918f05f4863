import math
import os
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from altstrobe import bench, measure, model_bench, prbs, sources
from altstrobe.bench import (BENCHES, BIT_RATE, CK_PERIOD, CLOCK_EDGE, CONTROL_SOURCE_OHM, DRAM_EDGE, PI_CODES, ROOT,
                             UI, Corner, children_cpu, signoff_corner, with_klu, worker_count)
from altstrobe.spice import SimulationError, read_wrdata, run_file

LEAVES = ("pad_esd", "dq_drv", "ser4", "mux2", "clk_div", "sampler", "vref_dac",
          "deskew", "clk_buf", "demux4", "pi")
BEHAVIOURAL_VARIABLE = "ALTSTROBE_BEHAVIOURAL"

# BENCH TIMING
# RESET_RELEASE and PH0_DELAY are set in benches/read.sp and benches/strobe.sp,
# TX_CLOCK_DELAY in benches/write.sp.
RESET_RELEASE = bench.RESET_RELEASE
PH0_DELAY = bench.PH0_DELAY
TX_CLOCK_DELAY = 0.3e-9
READ_DATA_START = bench.READ_DATA_START
AGGRESSOR_EDGE = 60e-12
WORD_BITS = 8
WORD_PERIOD = WORD_BITS * UI
MINIMUM_BITS = 127

# the channel's delay (0.6 ns ladder and 0.195 ns T line) plus the pad's RC
CHANNEL_DELAY = 0.85e-9

# ser4 loads on the falling edge of ck200tx, which rises 0.33 to 0.61 ns after the ck800tx
# edge that clocks it. The gearbox stand-in changes d 0.7 ns after that ck800tx edge, as flops
# on ck200tx would, so the load edge sits near the middle of each word.
TX_DATA_CHANGE_AFTER_CK800 = 0.7e-9
# Bit 0 of word n leaves on the ck800tx edge four periods after the one that raises ck200tx
# for the n-th time: the falling ck200tx load, the ck400 retiming rank and the mux2 retiming.
# From that edge to the pad, mux2 and dq_drv take about 0.5 ns at typ.
TX_LATENCY = 4 * CK_PERIOD
TX_OUTPUT_DELAY = 0.5e-9

# Read words are taken this long after each ck200rx rising edge. The PI loads its code two
# divided periods after reset, which moves the data clock by up to a period near 7 ns (8.3 ns
# at slow), so the first word compared must be sampled after that. Its edge falls 13.8 to
# 14.1 ns into the run with the schematic PI and 15.4 ns at slow with the extracted PI, whose
# code move costs the receive dividers one more data clock edge. Windows open at 13 ns and
# close 3 ns after their last word edge is due, so a first edge from 13 to 16 ns gives
# exactly the windows' count.
RX_WORD_SAMPLE_AFTER_CK200 = 1.0e-9
RX_WINDOW_START = 13.0e-9
RX_WINDOW_SLACK = 3.0e-9
READ_WORDS = 16
STROBE_WORDS = 2
# The word register loads about 450 ps after the y_d edge that clocks the dividers (E0).
# It then holds the rising sampler's bits of y_d edges E-4 to E-1 in r0, r2, r4, r6 and
# the falling sampler's bits of the yb_d edges that follow them in r1, r3, r5, r7.
WORD_FIRST_EDGE_BACK = 4

READ_BLOCKS = {
    "pi": "vam_pi",
    "deskew": "vam_dsk",
    "clk_buf": "vam_ckb",
    "sampler": "vam_smp",
    "demux4": "vam_dmx",
    "clk_div": "vam_div",
    "vref_dac": "vam_ref",
}
STROBE_BLOCKS = {
    "deskew": "vam_dsk",
    "clk_buf": "vam_ckb",
    "sampler": "vam_smp",
    "demux4": "vam_dmx",
}
PATH_BLOCKS = tuple(STROBE_BLOCKS)  # one copy on each path
SHARED_BLOCKS = ("pi", "clk_div", "vref_dac")  # one copy serves both paths
DQ_AT_SAMPLERS = "v(xrx.xdq.dq_in)"
DQS_AT_SAMPLERS = "v(xdqs.dqs_in)"
READ_VECTORS = ([DQ_AT_SAMPLERS, "v(y_d)", "v(yb_d)", "v(ck200rx)", "v(xrx.vref_a)", "v(xrx.vref_b)"]
                + [f"v(r{index})" for index in range(8)] + [f"i({name})" for name in READ_BLOCKS.values()])
STROBE_VECTORS = ([DQS_AT_SAMPLERS, "v(y_e)", "v(yb_e)", "v(ck200rx)", "v(vref_s)"]
                  + [f"v(e{index})" for index in range(8)] + [f"i({name})" for name in STROBE_BLOCKS.values()])
WRITE_VECTORS = ["v(dram)", "v(din)", "i(vam_tx)", "i(vam_drv)"]


# SOLVER
KLU_OPTION = ".options klu\n"
# The operating points of the read and strobe decks fail under KLU at typ (a singular
# matrix in the PI mixers), so those two decks stay on Sparse.
SPARSE_DECKS = ("read.sp", "strobe.sp")


class LatencyError(SimulationError):
    pass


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
    offset_bits: int
    eye: measure.Eye
    energy_pj: float
    block_mw: dict = field(default_factory=dict)
    sampling_offset_ps: float = 0.0


@dataclass
class StrobeResult:
    block_mw: dict
    edge_offset_ps: float
    rise_ones_pct: float
    fall_ones_pct: float


@dataclass
class WriteResult:
    errors: int
    bits: int
    offset_bits: int
    eye: measure.Eye
    energy_pj: float


# PATTERNS

def gray(code):
    return code ^ (code >> 1)


def bits_of(value, width):
    return [(value >> index) & 1 for index in range(width)]


def read_bit_count(stop):
    return int(math.ceil((stop - READ_DATA_START) / UI)) + 1


def read_patterns(bit_count):
    return {
        "victim": prbs.prbs7(bit_count, prbs.SEEDS["victim"]),
        "strobe": [1 - (index % 2) for index in range(bit_count)],
        "left": prbs.prbs15(bit_count, prbs.SEEDS_15["aggressor_left"]),
        "right": prbs.prbs15(bit_count, prbs.SEEDS_15["aggressor_right"]),
    }


# RUN SETUP

def control_source(name, node, level):
    return [f"v{name} {node}_src 0 dc {level:.4g}", f"r{name} {node}_src {node} {CONTROL_SOURCE_OHM}"]


def code_sources(prefix, value, width, vdd):
    lines = []
    for index, bit in enumerate(bits_of(value, width)):
        lines += control_source(f"{prefix}{index}", f"{prefix}{index}", vdd * bit)
    return lines


def all_code_sources(codes, vdd):
    lines = code_sources("g", gray(codes.pi), 6, vdd)
    lines += code_sources("dd", codes.dq_deskew, 5, vdd)
    lines += code_sources("de", codes.edge_deskew, 5, vdd)
    lines += code_sources("va", codes.vref_a, 6, vdd)
    lines += code_sources("vb", codes.vref_b, 6, vdd)
    return lines


def pattern_source(name, node, bits, start, edge, vdd):
    return [f"v{name} {node} 0 {sources.bits_pwl(bits, UI, edge, start, 0.0, vdd)}"]


def run_setup(corner, stop, window, sources_lines):
    lines = [
        "* CORNER AND CELLS",
        f".include {corner.header}",
        f".include {corner.netlist}",
        "* RUN",
        f".csparam stop_time={stop:.6g}",
        f".csparam window_start={window[0]:.6g}",
        f".csparam window_end={window[1]:.6g}",
        "* SOURCES",
    ]
    return "\n".join(lines + sources_lines) + "\n"


def run_deck(corner, deck, folder, setup, name, niceness=0):
    """Run benches/DECK in FOLDER with its lane_run.spice; CPU seconds of the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    def run_once(klu):
        (folder / "lane_run.spice").write_text(setup + (KLU_OPTION if klu else ""))
        run_file(BENCHES / deck, folder, name, niceness)

    if deck in SPARSE_DECKS:
        before = children_cpu()
        run_once(False)
        return children_cpu() - before
    _, cpu = with_klu(run_once, folder, name)
    return cpu


# READ

def rx_timing(words):
    """Stop time and window of a receive run whose window holds exactly `words` word edges."""
    window = (RX_WINDOW_START, RX_WINDOW_START + (words - 1) * WORD_PERIOD + RX_WINDOW_SLACK)
    return window[1] + RX_WORD_SAMPLE_AFTER_CK200 + 0.3e-9, window


def read_timing():
    return rx_timing(READ_WORDS)


def run_read(corner, codes, words=READ_WORDS, name="read"):
    stop, window = rx_timing(words)
    patterns = read_patterns(read_bit_count(stop))
    lines = all_code_sources(codes, corner.vdd)
    lines += pattern_source("dq_data", "dram_dq_src", patterns["victim"], READ_DATA_START, DRAM_EDGE, corner.vdd)
    lines += pattern_source("agl", "agl_src", patterns["left"], READ_DATA_START, DRAM_EDGE, corner.vdd)
    lines += pattern_source("agr", "agr_src", patterns["right"], READ_DATA_START, DRAM_EDGE, corner.vdd)
    folder = corner.folder / name
    cpu = run_deck(corner, "read.sp", folder, run_setup(corner, stop, window, lines), "read")
    waves = read_wrdata(folder / "read.txt")
    return analyse_read(waves, corner.vdd, patterns["victim"], window, words), cpu


def word_sampling_times(time, y_d, word_edges, vdd):
    """Sampling instant of r0 of each word: the y_d rising edge WORD_FIRST_EDGE_BACK edges
    before the one that clocked the dividers for that word."""
    edges = measure.crossings(time, y_d, vdd / 2, 1)
    first = []
    for word_edge in word_edges:
        before = np.flatnonzero(edges < word_edge)
        if before.size <= WORD_FIRST_EDGE_BACK:
            raise SimulationError("read: too few data clock edges before a word")
        first.append(edges[before[-1] - WORD_FIRST_EDGE_BACK])
    return np.array(first)


def word_edges_in(waves, vdd, window, words, what):
    edges = measure.clock_edges(waves["time"], waves["v(ck200rx)"], vdd / 2, rising=True, t_start=window[0], t_end=window[1])
    if edges.size != words:
        raise SimulationError(f"{what}: {edges.size} word edges in the window, the bench's timing gives {words}")
    return edges


def read_words(waves, vdd, window, words=READ_WORDS):
    """Bits of the words loaded at the ck200rx rising edges in the window, in time order."""
    time = waves["time"]
    edges = word_edges_in(waves, vdd, window, words, "read")
    times = edges + RX_WORD_SAMPLE_AFTER_CK200
    if times[-1] > time[-1]:
        raise SimulationError("read: the run stops before the last word is taken")
    words = np.array([measure.sample(time, waves[f"v(r{index})"], times, vdd / 2) for index in range(8)])
    return words.T.reshape(-1), edges


def require(waves, vectors, what):
    missing = [name for name in ["time"] + list(vectors) if name not in waves]
    if missing:
        raise SimulationError(f"{what}: no {', '.join(missing)} in the waveforms")


def compare_bits(sent, received, expected, what):
    """Errors of the received bits against the sent ones at the shift the bench's timing gives.

    Fails when another shift matches better or when a quarter of the bits differ, as
    for a stream that is not the one sent."""
    try:
        shift, errors, compared = measure.align_with(sent, received, max_shift=expected + 16)
    except ValueError as error:
        raise LatencyError(f"{what}: the bits align nowhere ({error})") from error
    print(f"note: {what} bits align {shift} bits into the sent stream, {errors} of {compared} differ")
    if errors > compared // 4:
        raise LatencyError(f"{what}: {errors} of {compared} bits differ at the best shift, "
                           "so the stream is not the one sent")
    check_offset(shift, expected, what)
    return shift, errors, compared


def check_offset(found, expected, what):
    if found != expected:
        raise LatencyError(f"{what}: the bits align {found} bits into the sent stream, the bench's timing puts them at {expected}")


def check_centre(centre, expected, what):
    if abs(centre - expected) >= UI / 2:
        raise LatencyError(f"{what}: the eye centre lies {centre * 1e12:.0f} ps after the bit leaves, "
                           f"the bench's timing puts it at {expected * 1e12:.0f} ps")


def phase_of(times, reference_time, period):
    return float(np.angle(np.mean(np.exp(2j * np.pi * (np.asarray(times) - reference_time) / period))) % (2 * np.pi)) / (2 * np.pi) * period


def forward(later, earlier, period):
    """How far `later` lies after `earlier` on a circle of `period`, in [0, period)."""
    return (later - earlier) % period


def circular_offset(a, b, period):
    """a - b wrapped into [-period/2, period/2)."""
    return (a - b + period / 2) % period - period / 2


def block_power(waves, ammeters, vdd, window):
    time = waves["time"]
    return {block: 1e3 * measure.average_power_w(time, waves[f"i({ammeter})"], vdd, *window)
            for block, ammeter in ammeters.items()}


def analyse_read(waves, vdd, sent, window, words=READ_WORDS):
    """Errors, eye and energy of a read, against the sent victim bits."""
    require(waves, READ_VECTORS, "read")
    time = waves["time"]
    sent = np.asarray(sent, dtype=int)

    # eye at the sampler input
    level = float(np.mean(waves["v(xrx.vref_a)"][(time >= window[0]) & (time <= window[1])]))
    eye = measure.eye(time, waves[DQ_AT_SAMPLERS], UI, level, sent, READ_DATA_START, READ_DATA_START + 0.5e-9, window[1])
    check_centre(eye.centre_s, CHANNEL_DELAY + DRAM_EDGE / 2 + UI / 2, "read")

    # sampling clocks against the eye centre
    centre = READ_DATA_START + eye.centre_s
    offsets = [circular_offset(phase_of(measure.clock_edges(time, waves[node], vdd / 2, True, *window), centre, UI), 0.0, UI)
               for node in ("v(y_d)", "v(yb_d)")]
    sampling_offset = max(offsets, key=abs)

    # words against the sent bits
    # The latency is read on the last word, whose sampling edges all come after the PI
    # has loaded its code (near 8.3 ns at slow); the first word's can come before it.
    received, word_edges = read_words(waves, vdd, window, words)
    last_sample = word_sampling_times(time, waves["v(y_d)"], word_edges[-1:], vdd)[0]
    expected = int(round((last_sample - centre) / UI)) - (len(word_edges) - 1) * WORD_BITS
    shift, errors, compared = compare_bits(sent, received, expected, "read")

    block_mw = block_power(waves, READ_BLOCKS, vdd, (word_edges[0], word_edges[-1]))
    return ReadResult(errors=errors, bits=compared, offset_bits=shift, eye=eye,
                      energy_pj=sum(block_mw.values()) * 1e-3 / BIT_RATE * 1e12,
                      block_mw=block_mw, sampling_offset_ps=sampling_offset * 1e12)


# DQS PATH

def strobe_timing():
    return rx_timing(STROBE_WORDS)


def run_strobe(corner, codes):
    stop, window = strobe_timing()
    patterns = read_patterns(read_bit_count(stop))
    lines = all_code_sources(codes, corner.vdd)
    lines += pattern_source("dqs_data", "dram_dqs_src", patterns["strobe"], READ_DATA_START, DRAM_EDGE, corner.vdd)
    folder = corner.folder / "strobe"
    cpu = run_deck(corner, "strobe.sp", folder, run_setup(corner, stop, window, lines), "strobe")
    waves = read_wrdata(folder / "strobe.txt")
    return analyse_strobe(waves, corner.vdd, window), cpu


def analyse_strobe(waves, vdd, window):
    require(waves, STROBE_VECTORS, "strobe")
    time = waves["time"]
    level = float(np.mean(waves["v(vref_s)"][(time >= window[0]) & (time <= window[1])]))
    strobe_cross = measure.crossings(time, waves[DQS_AT_SAMPLERS], level)
    strobe_cross = strobe_cross[(strobe_cross >= window[0]) & (strobe_cross <= window[1])]
    if strobe_cross.size < 8:
        raise SimulationError(f"strobe: DQS crosses its reference {strobe_cross.size} times in the window")
    edge_rise = measure.clock_edges(time, waves["v(y_e)"], vdd / 2, True, *window)
    edge_offset = circular_offset(phase_of(edge_rise, 0.0, UI), phase_of(strobe_cross, 0.0, UI), UI)

    # DQS toggles every UI, so each edge sampler always meets one polarity of transition and
    # reads half ones when it sits on the crossing
    word_edges = word_edges_in(waves, vdd, window, STROBE_WORDS, "strobe")
    times = word_edges + RX_WORD_SAMPLE_AFTER_CK200
    if times[-1] > time[-1]:
        raise SimulationError("strobe: the run stops before the last word is taken")
    votes = np.array([measure.sample(time, waves[f"v(e{index})"], times, vdd / 2) for index in range(8)])
    return StrobeResult(block_mw=block_power(waves, STROBE_BLOCKS, vdd, (word_edges[0], word_edges[-1])),
                        edge_offset_ps=edge_offset * 1e12,
                        rise_ones_pct=100.0 * float(np.mean(votes[0::2])),
                        fall_ones_pct=100.0 * float(np.mean(votes[1::2])))


# WRITE

def tx_first_ck200_edge():
    """The ck800tx rising edge that first raises ck400tx and ck200tx after reset."""
    edges_after_reset = math.ceil((RESET_RELEASE + CLOCK_EDGE - TX_CLOCK_DELAY) / CK_PERIOD)
    return TX_CLOCK_DELAY + edges_after_reset * CK_PERIOD


def write_timing(bit_count_wanted=MINIMUM_BITS + 1):
    """Stop time, first bit's launch at din, and the window compared at the DRAM."""
    first_edge = tx_first_ck200_edge()
    launch = first_edge + TX_LATENCY
    window_start = launch + TX_OUTPUT_DELAY + CHANNEL_DELAY + 2 * UI
    window_end = window_start + bit_count_wanted * UI
    return window_end + 2 * UI, launch, (window_start, window_end)


def gearbox_sources(victim, first_edge, vdd):
    """Word n is held from the ck800tx edge that raises ck200tx for the n-th time."""
    words = [victim[index:index + WORD_BITS] for index in range(0, len(victim), WORD_BITS)]
    change = first_edge + TX_DATA_CHANGE_AFTER_CK800
    lines = []
    for bit in range(WORD_BITS):
        stream = [word[bit] if bit < len(word) else 0 for word in words]
        shape = sources.pwl_points(stream, WORD_PERIOD, CLOCK_EDGE, change, 0.0, vdd)
        lines.append(f"vd{bit} d{bit}_src 0 {sources.pwl(shape)}")
    return lines


def run_write(corner):
    stop, launch, window = write_timing()
    first_edge = tx_first_ck200_edge()
    words = math.ceil((stop - first_edge) / WORD_PERIOD) + 1
    victim = prbs.prbs7(words * WORD_BITS, prbs.SEEDS["victim"])
    lines = gearbox_sources(victim, first_edge, corner.vdd)
    left = prbs.prbs15(len(victim), prbs.SEEDS_15["aggressor_left"])
    right = prbs.prbs15(len(victim), prbs.SEEDS_15["aggressor_right"])
    lines += pattern_source("agl", "agl_src", left, launch, AGGRESSOR_EDGE, corner.vdd)
    lines += pattern_source("agr", "agr_src", right, launch, AGGRESSOR_EDGE, corner.vdd)
    folder = corner.folder / "write"
    cpu = run_deck(corner, "write.sp", folder, run_setup(corner, stop, window, lines), "write")
    waves = read_wrdata(folder / "write.txt")
    return analyse_write(waves, corner.vdd, victim, launch, window), cpu


def analyse_write(waves, vdd, sent, launch, window):
    """Bits at the DRAM end, taken at the eye centre, against the words sent."""
    require(waves, WRITE_VECTORS, "write")
    time = waves["time"]
    sent = np.asarray(sent, dtype=int)
    eye = measure.eye(time, waves["v(dram)"], UI, vdd / 2, sent, launch, window[0] - UI, window[1] + UI)
    check_centre(eye.centre_s, TX_OUTPUT_DELAY + CHANNEL_DELAY + UI / 2, "write")

    first = int(math.ceil((window[0] - launch - eye.centre_s) / UI))
    last = int(math.floor((window[1] - launch - eye.centre_s) / UI))
    times = launch + eye.centre_s + UI * np.arange(first, last + 1)
    received = measure.sample(time, waves["v(dram)"], times, vdd / 2)
    shift, errors, compared = compare_bits(sent, received, first, "write")

    span = (window[0], window[1])
    energy = sum(block_power(waves, {"tx": "vam_tx", "drv": "vam_drv"}, vdd, span).values()) * 1e-3 / BIT_RATE * 1e12
    return WriteResult(errors=errors, bits=compared, offset_bits=shift, eye=eye, energy_pj=energy)


# LANE

def corner_from_environment():
    if os.environ.get(BEHAVIOURAL_VARIABLE, "").strip():
        raise SimulationError(f"{BEHAVIOURAL_VARIABLE} is set: the sign-off lane runs the cells only "
                              "(make lane-behavioural runs the stand-ins)")
    return signoff_corner()


def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, float):
            print(f"{name} = {value:.4g}")
        else:
            print(f"{name} = {value}")


def power_split(read_mw, strobe_mw):
    """Read power by block and path (mW), from the read deck's and the strobe deck's ammeters.

    The read deck charges the data path's copy of each path block and the shared blocks,
    which serve both paths. The strobe deck charges the DQS path's copies alone."""
    if set(read_mw) != set(PATH_BLOCKS + SHARED_BLOCKS) or set(strobe_mw) != set(PATH_BLOCKS):
        raise SimulationError(f"ammeters read {sorted(read_mw)} and {sorted(strobe_mw)}, not the lane's blocks")
    split = {}
    for block in PATH_BLOCKS:
        split[f"{block}_data_mw"] = read_mw[block]
        split[f"{block}_dqs_mw"] = strobe_mw[block]
    for block in SHARED_BLOCKS:
        split[f"{block}_shared_mw"] = read_mw[block]
    split["data_path_mw"] = sum(read_mw[block] for block in PATH_BLOCKS)
    split["dqs_path_mw"] = sum(strobe_mw[block] for block in PATH_BLOCKS)
    split["shared_mw"] = sum(read_mw[block] for block in SHARED_BLOCKS)
    split["read_power_mw"] = split["data_path_mw"] + split["dqs_path_mw"] + split["shared_mw"]
    return split


def lane_figures(codes, write, read, strobe, cpu):
    """Figures of one corner. Read energy adds the DQS path's power from its own run."""
    figures = {
        "pi_code": codes.pi,
        "dq_deskew_code": codes.dq_deskew,
        "edge_deskew_code": codes.edge_deskew,
        "vref_a_code": codes.vref_a,
        "vref_b_code": codes.vref_b,
        "write_errors": write.errors,
        "write_bits": write.bits,
        "write_offset_bits": write.offset_bits,
        "write_eye_width_ui": write.eye.width_ui,
        "write_eye_height_mv": write.eye.height_v * 1e3,
        "write_energy_pj": write.energy_pj,
        "read_errors": read.errors,
        "read_bits": read.bits,
        "read_offset_bits": read.offset_bits,
        "read_eye_width_ui": read.eye.width_ui,
        "read_eye_height_mv": read.eye.height_v * 1e3,
        "sampling_offset_ps": read.sampling_offset_ps,
        "edge_offset_ps": strobe.edge_offset_ps,
        "dqs_rise_ones_pct": strobe.rise_ones_pct,
        "dqs_fall_ones_pct": strobe.fall_ones_pct,
    }
    split = power_split(read.block_mw, strobe.block_mw)
    figures.update(split)
    figures["read_energy_pj"] = split["read_power_mw"] * 1e-3 / BIT_RATE * 1e12
    figures["errors"] = write.errors + read.errors
    for name, seconds in cpu.items():
        figures[f"{name}_cpu_s"] = seconds
    return figures


def lane_codes(trained):
    return Codes(pi=int(trained.codes.pi), dq_deskew=int(trained.codes.dq_deskew[0]),
                 edge_deskew=int(trained.codes.edge_deskew), vref_a=int(trained.codes.vref_a[0]),
                 vref_b=int(trained.codes.vref_b[0]))


def eye_agreement_pct(matched_ui, transistor_ui):
    if transistor_ui <= 0:
        raise SimulationError("the transistor read eye is closed, so the model's eye has nothing to agree with")
    return 100.0 * abs(matched_ui - transistor_ui) / transistor_ui


def cpu_used():
    """CPU seconds of this process and of the children it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_lane(corner):
    """Codes, then the write, read and DQS runs at one corner; the corner's figures."""
    corner.folder.mkdir(parents=True, exist_ok=True)
    cpu = {}
    # codes first, then the read, which is the longest run, ahead of the others
    with ProcessPoolExecutor(max_workers=worker_count()) as pool:
        before = cpu_used()
        trained = model_bench.trained_at_corner(corner)
        print("note: codes trained by the logic on the model at this corner")
        codes = lane_codes(trained)
        figures = {f"model_{name}": value for name, value in trained.figures.items()}
        cpu["codes"] = cpu_used() - before
        read_job = pool.submit(run_read, corner, codes)
        strobe_job = pool.submit(run_strobe, corner, codes)
        write_job = pool.submit(run_write, corner)
        write, cpu["write"] = write_job.result()
        strobe, cpu["strobe"] = strobe_job.result()
        read, cpu["read"] = read_job.result()
    figures.update(lane_figures(codes, write, read, strobe, cpu))
    figures["model_matched_eye_ui"] = float(trained.matched_eye_ui)
    figures["eye_agreement_pct"] = eye_agreement_pct(float(trained.matched_eye_ui), read.eye.width_ui)
    return figures


def main():
    print_figures(run_lane(corner_from_environment()))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        sys.exit(1)
