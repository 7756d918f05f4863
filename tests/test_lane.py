import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from altstrobe import bringup, lane, prbs, sources
from altstrobe.spice import SimulationError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
PERIOD = lane.CK_PERIOD


def subckt_ports(name):
    text = (ROOT / "cells" / "lane.spice").read_text().replace("\n+", " ")
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, flags=re.MULTILINE)
    return match.group(1).split()


def instance_nodes(deck, instance):
    text = deck.replace("\n+", " ")
    match = re.search(rf"^{instance}\s+(.*)$", text, flags=re.MULTILINE)
    return match.group(1).split()[:-1]


@pytest.fixture
def corner(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* corner\n")
    netlist.write_text("* cells\n")
    return lane.Corner(name="typ", vdd=VDD, header=header, netlist=netlist, folder=tmp_path)


# SYNTHETIC WAVEFORMS

def grid(stop):
    return np.linspace(0.0, stop, int(stop / 2e-12) + 1)


def nrz(time, bits, start, delay, edge=60e-12, low=0.0, high=VDD):
    points = sources.pwl_points(bits, lane.UI, edge, start + delay, low, high, hold=time[-1])
    return np.interp(time, *zip(*points))


def square(time, first_rise, period=PERIOD):
    phase = np.mod(time - first_rise, period)
    wave = np.where(phase < period / 2, VDD, 0.0)
    wave[time < first_rise] = 0.0
    return wave


def steps(time, change_times, values):
    wave = np.zeros_like(time)
    for when, value in zip(change_times, values):
        wave[time >= when] = value * VDD
    return wave


def synthetic_read(word_delay=0, swap=False, stuck=None, victim=None, current=1e-3, glitch=None, words=lane.READ_WORDS):
    """A read with ideal clocks: y_d rises at the eye centres of even bits, the words
    load 450 ps after every fourth y_d edge and hold the bits the lane's demux would."""
    stop, window = lane.rx_timing(words)
    count = lane.read_bit_count(stop)
    sent = prbs.prbs7(count) if victim is None else victim[:count]
    time = grid(stop)
    centre_delay = lane.CHANNEL_DELAY + lane.DRAM_EDGE / 2 + lane.UI / 2
    waves = {"time": time, lane.DQ_AT_SAMPLERS: nrz(time, sent, lane.READ_DATA_START, lane.CHANNEL_DELAY, lane.DRAM_EDGE)}
    first_rise = lane.READ_DATA_START + centre_delay + 2 * lane.UI
    waves["v(y_d)"] = square(time, first_rise)
    if glitch is not None:
        # an extra rise while the PI moves to its code
        waves["v(y_d)"][(time >= glitch) & (time < glitch + 100e-12)] = VDD
    waves["v(yb_d)"] = square(time, first_rise + PERIOD / 2)
    waves["v(xrx.vref_a)"] = np.full_like(time, VDD / 2)
    waves["v(xrx.vref_b)"] = np.full_like(time, VDD / 2)

    rises = first_rise + PERIOD * np.arange(int((stop - first_rise) / PERIOD) + 1)
    word_edges = rises[4::4] + 450e-12
    waves["v(ck200rx)"] = np.zeros_like(time)
    for edge in word_edges:
        waves["v(ck200rx)"][(time >= edge) & (time < edge + 2.5e-9)] = VDD
    sent_index = lambda when: int(round((when - lane.READ_DATA_START - centre_delay) / lane.UI))
    for index in range(8):
        values = []
        for edge in word_edges:
            back = rises[rises < edge][-1 - lane.WORD_FIRST_EDGE_BACK]
            when = back + (index // 2) * PERIOD + (index % 2) * PERIOD / 2
            position = sent_index(when) - 8 * word_delay
            values.append(sent[position] if position >= 0 else 0)
        waves[f"v(r{index})"] = steps(time, word_edges + 300e-12, values)
    if swap:
        for index in range(0, 8, 2):
            waves[f"v(r{index})"], waves[f"v(r{index + 1})"] = waves[f"v(r{index + 1})"], waves[f"v(r{index})"]
    if stuck is not None:
        waves[f"v(r{stuck})"] = np.zeros_like(time)
    for ammeter in lane.READ_BLOCKS.values():
        waves[f"i({ammeter})"] = np.full_like(time, current)
    return waves, sent, window


def test_read_latency_holds_past_a_clock_glitch_before_the_first_word():
    waves, sent, window = synthetic_read()
    _, word_edges = lane.read_words(waves, VDD, window)
    first = lane.word_sampling_times(waves["time"], waves["v(y_d)"], word_edges[:1], VDD)[0]
    glitched, sent, window = synthetic_read(glitch=first + 700e-12)
    result = lane.analyse_read(glitched, VDD, sent, window)
    assert result.errors == 0
    assert result.offset_bits == lane.analyse_read(waves, VDD, sent, window).offset_bits


# PRBS AND CODES

def test_prbs7_period_and_balance():
    bits = prbs.prbs7(2 * prbs.PERIOD)
    assert bits[:prbs.PERIOD] == bits[prbs.PERIOD:]
    assert sum(bits[:prbs.PERIOD]) == 64
    for shift in range(1, prbs.PERIOD):
        assert bits[shift:shift + prbs.PERIOD] != bits[:prbs.PERIOD]


def test_prbs15_period_and_balance():
    bits = prbs.prbs15(2 * prbs.PERIOD_15, prbs.SEEDS_15["aggressor_left"])
    assert bits[:prbs.PERIOD_15] == bits[prbs.PERIOD_15:]
    assert sum(bits[:prbs.PERIOD_15]) == 2 ** 14
    assert bits[1:prbs.PERIOD_15 + 1] != bits[:prbs.PERIOD_15]


def test_prbs_rejects_zero_seed():
    with pytest.raises(ValueError):
        prbs.prbs7(10, 0)
    with pytest.raises(ValueError):
        prbs.prbs15(10, 0)


def test_aggressors_are_not_the_victim():
    patterns = lane.read_patterns(200)
    victim = np.array(patterns["victim"])
    for name in ("left", "right"):
        aggressor = np.array(patterns[name])
        for shift in range(prbs.PERIOD):
            assert np.count_nonzero(np.roll(victim[:prbs.PERIOD], shift) != aggressor[:prbs.PERIOD]) > 30
    assert patterns["left"] != patterns["right"]


def test_gray_steps_change_one_bit():
    for code in range(64):
        step = lane.gray(code) ^ lane.gray((code + 1) % 64)
        assert bin(step).count("1") == 1
    assert lane.gray(31) == 0b010000 and lane.gray(32) == 0b110000


def test_bits_of_is_lsb_first():
    assert lane.bits_of(0b000110, 6) == [0, 1, 1, 0, 0, 0]


# SOURCES

def test_pwl_crosses_mid_level_at_boundary_plus_half_edge():
    points = sources.pwl_points([0, 1, 1, 0], 625e-12, 40e-12, 1e-9, 0.0, 1.2)
    times = np.array([point[0] for point in points])
    values = np.array([point[1] for point in points])
    rise = np.interp(0.6, values[1:3], times[1:3])
    assert rise == pytest.approx(1e-9 + 625e-12 + 20e-12, abs=1e-15)
    assert values[-1] == 0.0


def test_pwl_rejects_edge_longer_than_ui():
    with pytest.raises(ValueError):
        sources.pwl_points([0, 1], 625e-12, 700e-12, 0.0, 0.0, 1.2)


def smooth_crossings(period=1.25e-9, edge=40e-12, delay=300e-12):
    time = np.linspace(0.0, 4e-9, 400001)
    level = sources.smooth_clock_level(time, period, edge, delay, 0.0, 1.2)
    return time, level


def test_smooth_clock_matches_pulse_crossings_and_edge():
    time, level = smooth_crossings()
    rising = time[1:][(level[:-1] < 0.6) & (level[1:] >= 0.6)]
    falling = time[1:][(level[:-1] >= 0.6) & (level[1:] < 0.6)]
    assert rising[:3] == pytest.approx(320e-12 + 1.25e-9 * np.arange(3), abs=2e-14)
    assert falling[:3] == pytest.approx(945e-12 + 1.25e-9 * np.arange(3), abs=2e-14)
    low = time[1:][(level[:-1] < 0.24) & (level[1:] >= 0.24)][0]
    high = time[1:][(level[:-1] < 0.96) & (level[1:] >= 0.96)][0]
    assert high - low == pytest.approx(24e-12, abs=2e-14)
    assert np.all(level[time < 7.5e-12] < 1e-6)


def test_smooth_clock_text_carries_the_same_numbers():
    text = sources.smooth_clock(1.25e-9, 40e-12, 300e-12, 0.0, 1.2)
    assert text.startswith("v=0.6+0.6*tanh(")
    sharpness = float(re.search(r"tanh\(([0-9.]+)\*", text).group(1))
    assert sharpness == pytest.approx(sources.smooth_clock_sharpness(1.25e-9, 40e-12), rel=1e-4)
    assert sharpness == pytest.approx(11.5, abs=0.05)
    assert "time < 7.5e-12" in text and "time-3.2e-10" in text and "5026548246" in text


def test_smooth_clock_rejects_edge_past_half_period():
    with pytest.raises(ValueError):
        sources.smooth_clock(1.25e-9, 700e-12, 0.0, 0.0, 1.2)


# READ ANALYSIS

def test_read_known_answer():
    waves, sent, window = synthetic_read()
    result = lane.analyse_read(waves, VDD, sent, window)
    assert result.errors == 0
    assert result.bits == 128
    assert result.eye.width_ui == pytest.approx(1.0, abs=0.002)
    assert result.eye.height_v == pytest.approx(VDD)
    assert result.sampling_offset_ps == pytest.approx(0.0, abs=1.0)
    # 1 mA at 1.2 V on each of seven ammeters: 1.2 mW and 0.75 pJ a bit each
    assert result.block_mw == pytest.approx({block: 1.2 for block in lane.READ_BLOCKS})
    assert result.energy_pj == pytest.approx(7 * 0.75)


def test_read_energy_follows_the_current():
    waves, sent, window = synthetic_read(current=2e-3)
    assert lane.analyse_read(waves, VDD, sent, window).energy_pj == pytest.approx(7 * 1.5)


def test_read_with_swapped_samplers_fails():
    waves, sent, window = synthetic_read(swap=True)
    with pytest.raises(lane.LatencyError):
        lane.analyse_read(waves, VDD, sent, window)


def test_read_with_a_stuck_output_counts_its_errors():
    waves, sent, window = synthetic_read(stuck=3)
    clean, _, _ = synthetic_read()
    result = lane.analyse_read(waves, VDD, sent, window)
    ones = int(round(np.mean(clean["v(r3)"][waves["time"] > window[0] + 3e-9] > VDD / 2) * 16))
    assert result.errors > 0
    assert abs(result.errors - ones) <= 2


def test_read_one_word_late_fails_the_latency_check():
    waves, sent, window = synthetic_read(word_delay=1)
    with pytest.raises(lane.LatencyError):
        lane.analyse_read(waves, VDD, sent, window)


def test_read_of_an_aggressor_stream_fails():
    stop, _ = lane.read_timing()
    aggressor = lane.read_patterns(lane.read_bit_count(stop))["left"]
    waves, _, window = synthetic_read(victim=aggressor)
    victim = lane.read_patterns(lane.read_bit_count(stop))["victim"]
    with pytest.raises(lane.LatencyError):
        lane.analyse_read(waves, VDD, victim, window)


def test_aligning_an_aggressor_stream_fails():
    victim = prbs.prbs7(300)
    aggressor = prbs.prbs15(150, prbs.SEEDS_15["aggressor_right"])
    with pytest.raises(lane.LatencyError):
        lane.compare_bits(victim, aggressor, expected=10, what="read")


def test_compare_bits_takes_the_expected_shift():
    victim = prbs.prbs7(300)
    assert lane.compare_bits(victim, victim[12:140], expected=12, what="read") == (12, 0, 128)
    with pytest.raises(lane.LatencyError):
        lane.compare_bits(victim, victim[15:143], expected=12, what="read")


def test_read_with_missing_vector_fails():
    waves, sent, window = synthetic_read()
    del waves["v(r5)"]
    with pytest.raises(lane.SimulationError):
        lane.analyse_read(waves, VDD, sent, window)


def test_missing_or_garbled_waveform_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "read.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(dq)\n0 0.1\n1e-12 nan\n2e-12 0.3\n")
    with pytest.raises(SimulationError):
        read_wrdata(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time v(dq)\n0 0.1\n1e-12\n")
    with pytest.raises(SimulationError):
        read_wrdata(short)


# DQS AND WRITE ANALYSIS

def synthetic_strobe(edge_late):
    stop, window = lane.strobe_timing()
    time = grid(stop)
    strobe = [1 - (index % 2) for index in range(lane.read_bit_count(stop))]
    waves = {"time": time, lane.DQS_AT_SAMPLERS: nrz(time, strobe, lane.READ_DATA_START, lane.CHANNEL_DELAY, lane.DRAM_EDGE)}
    crossing = lane.READ_DATA_START + lane.CHANNEL_DELAY + lane.DRAM_EDGE / 2
    waves["v(y_e)"] = square(time, crossing + 4 * PERIOD + edge_late)
    waves["v(yb_e)"] = square(time, crossing + 4 * PERIOD + edge_late + PERIOD / 2)
    waves["v(vref_s)"] = np.full_like(time, VDD / 2)
    word_edges = 3.9e-9 + lane.WORD_PERIOD * np.arange(int(stop / lane.WORD_PERIOD))
    waves["v(ck200rx)"] = np.zeros_like(time)
    for edge in word_edges:
        waves["v(ck200rx)"][(time >= edge) & (time < edge + 2.5e-9)] = VDD
    # rising sampler late on a rising DQS reads ones, the falling one reads zeros
    for index in range(8):
        waves[f"v(e{index})"] = np.full_like(time, VDD if index % 2 == 0 else 0.0)
    for index, ammeter in enumerate(lane.STROBE_BLOCKS.values()):
        waves[f"i({ammeter})"] = np.full_like(time, (index + 1) * 1e-3)
    return waves, window


@pytest.mark.parametrize("late", [30e-12, -50e-12])
def test_strobe_known_answer(late):
    waves, window = synthetic_strobe(late)
    result = lane.analyse_strobe(waves, VDD, window)
    assert result.edge_offset_ps == pytest.approx(late * 1e12, abs=1.0)
    assert (result.rise_ones_pct, result.fall_ones_pct) == (100.0, 0.0)
    assert list(result.block_mw.values()) == pytest.approx([1.2, 2.4, 3.6, 4.8])


def test_read_energy_adds_the_dqs_path():
    waves, sent, window = synthetic_read()
    read = lane.analyse_read(waves, VDD, sent, window)
    strobe_waves, strobe_window = synthetic_strobe(0.0)
    strobe = lane.analyse_strobe(strobe_waves, VDD, strobe_window)
    write = lane.WriteResult(errors=0, bits=128, offset_bits=3, eye=read.eye, energy_pj=1.0)
    figures = lane.lane_figures(lane.Codes(), write, read, strobe, {"read": 10.0})
    # seven blocks at 1.2 mW in the read, and 1.2 + 2.4 + 3.6 + 4.8 mW of the DQS path
    assert figures["dqs_path_mw"] == pytest.approx(12.0)
    assert (figures["deskew_data_mw"], figures["deskew_dqs_mw"]) == pytest.approx((1.2, 1.2))
    assert (figures["demux4_data_mw"], figures["demux4_dqs_mw"]) == pytest.approx((1.2, 4.8))
    assert figures["pi_shared_mw"] == pytest.approx(1.2)
    assert figures["read_power_mw"] == pytest.approx(7 * 1.2 + 12.0)
    assert figures["read_energy_pj"] == pytest.approx((7 * 1.2 + 12.0) * 0.625)
    assert figures["errors"] == 0 and figures["read_cpu_s"] == 10.0


READ_MW = {"pi": 2.2, "deskew": 0.31, "clk_buf": 0.52, "sampler": 0.27, "demux4": 0.18, "clk_div": 0.09, "vref_dac": 0.16}
STROBE_MW = {"deskew": 0.29, "clk_buf": 0.48, "sampler": 0.25, "demux4": 0.17}


def test_power_split_shares_sum_to_the_read_power():
    split = lane.power_split(READ_MW, STROBE_MW)
    shares = [value for name, value in split.items()
              if name.endswith(("_data_mw", "_dqs_mw", "_shared_mw"))]
    assert len(shares) == 2 * len(lane.PATH_BLOCKS) + len(lane.SHARED_BLOCKS)
    assert sum(shares) == pytest.approx(split["read_power_mw"], rel=1e-12)
    assert split["read_power_mw"] == pytest.approx(sum(READ_MW.values()) + sum(STROBE_MW.values()), rel=1e-12)
    assert split["data_path_mw"] + split["dqs_path_mw"] + split["shared_mw"] == split["read_power_mw"]
    assert split["dqs_path_mw"] == pytest.approx(sum(STROBE_MW.values()), rel=1e-12)
    assert split["shared_mw"] == pytest.approx(2.2 + 0.09 + 0.16, rel=1e-12)


def test_power_split_counts_each_ammeter_once():
    split = lane.power_split(READ_MW, STROBE_MW)
    for block in lane.PATH_BLOCKS:
        assert (split[f"{block}_data_mw"], split[f"{block}_dqs_mw"]) == (READ_MW[block], STROBE_MW[block])
        assert f"{block}_shared_mw" not in split
    for block in lane.SHARED_BLOCKS:
        assert split[f"{block}_shared_mw"] == READ_MW[block]
        assert f"{block}_data_mw" not in split and f"{block}_dqs_mw" not in split


@pytest.mark.parametrize("read_mw, strobe_mw", [
    ({name: value for name, value in READ_MW.items() if name != "vref_dac"}, STROBE_MW),
    (READ_MW, dict(STROBE_MW, pi=1.0)),
])
def test_power_split_refuses_other_ammeters(read_mw, strobe_mw):
    with pytest.raises(SimulationError):
        lane.power_split(read_mw, strobe_mw)


def synthetic_write(extra_delay=0.0):
    stop, launch, window = lane.write_timing()
    time = grid(stop)
    sent = prbs.prbs7(int((stop - launch) / lane.UI) + 8)
    delay = lane.TX_OUTPUT_DELAY + lane.CHANNEL_DELAY + extra_delay - 30e-12
    waves = {"time": time, "v(dram)": nrz(time, sent, launch, delay, 60e-12, 0.24, 0.96)}
    waves["v(din)"] = nrz(time, sent, launch, lane.TX_OUTPUT_DELAY / 2)
    waves["i(vam_tx)"] = np.full_like(time, 1e-3)
    waves["i(vam_drv)"] = np.full_like(time, 1e-3)
    return waves, sent, launch, window


def test_write_known_answer():
    waves, sent, launch, window = synthetic_write()
    result = lane.analyse_write(waves, VDD, sent, launch, window)
    assert (result.errors, result.bits) == (0, 128)
    assert result.eye.height_v == pytest.approx(0.72)
    assert result.energy_pj == pytest.approx(1.5)


def test_write_two_bits_late_fails_the_latency_check():
    waves, sent, launch, window = synthetic_write(extra_delay=2 * lane.UI)
    with pytest.raises(lane.LatencyError):
        lane.analyse_write(waves, VDD, sent, launch, window)


# DECKS

def test_read_data_path_ports_match():
    deck = (ROOT / "benches" / "read.sp").read_text()
    assert len(instance_nodes(deck, "xrx")) == len(subckt_ports("lane_rx"))
    assert len(instance_nodes(deck, "xpad_dq")) == len(subckt_ports("lane_pad"))


def test_strobe_and_write_ports_match():
    deck = (ROOT / "benches" / "strobe.sp").read_text()
    for instance, subckt in (("xclk", "lane_clocks"), ("xwords", "lane_word_clocks"),
                             ("xedge", "lane_edge_clock"), ("xdqs", "lane_dqs")):
        assert len(instance_nodes(deck, instance)) == len(subckt_ports(subckt))
    deck = (ROOT / "benches" / "write.sp").read_text()
    assert len(instance_nodes(deck, "xtx")) == len(subckt_ports("lane_tx"))


def test_decks_save_what_the_analysis_reads():
    for deck, vectors in (("read.sp", lane.READ_VECTORS), ("strobe.sp", lane.STROBE_VECTORS),
                          ("write.sp", lane.WRITE_VECTORS)):
        text = (ROOT / "benches" / deck).read_text().replace("\n+", " ")
        written = re.search(r"^wrdata \S+ (.*)$", text, flags=re.MULTILINE).group(1).split()
        assert set(vectors) <= set(written), deck


def test_run_setup_gives_codes_and_patterns(corner):
    lines = lane.all_code_sources(lane.Codes(pi=5, vref_a=40), VDD)
    setup = lane.run_setup(corner, 90e-9, (8e-9, 88e-9), lines)
    assert ".csparam stop_time=9e-08" in setup and ".csparam window_start=8e-09" in setup
    gray_five = lane.gray(5)
    for bit in range(6):
        level = VDD * ((gray_five >> bit) & 1)
        assert re.search(rf"^vg{bit} g{bit}_src 0 dc {level:.4g}$", setup, flags=re.MULTILINE)
        level = VDD * ((40 >> bit) & 1)
        assert re.search(rf"^vva{bit} va{bit}_src 0 dc {level:.4g}$", setup, flags=re.MULTILINE)


def test_read_timing_gives_enough_bits():
    stop, window = lane.read_timing()
    assert lane.READ_WORDS * lane.WORD_BITS >= lane.MINIMUM_BITS
    assert window[1] - window[0] == pytest.approx((lane.READ_WORDS - 1) * lane.WORD_PERIOD + lane.RX_WINDOW_SLACK)
    assert stop < 93e-9


@pytest.mark.parametrize("timing, words", [(lane.read_timing, lane.READ_WORDS), (lane.strobe_timing, lane.STROBE_WORDS)])
@pytest.mark.parametrize("first", [13.05e-9, 14.0e-9, 15.4e-9, 15.95e-9])
def test_windows_hold_their_words_for_every_first_edge(timing, words, first):
    stop, window = timing()
    edges = first + lane.WORD_PERIOD * np.arange(words + 2)
    inside = edges[(edges >= window[0]) & (edges <= window[1])]
    assert inside.size == words
    assert inside[-1] + lane.RX_WORD_SAMPLE_AFTER_CK200 < stop


# SIGN-OFF ENVIRONMENT

def signoff_environment(tmp_path):
    return {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"}


def test_stand_ins_are_refused(monkeypatch, tmp_path):
    for name, value in signoff_environment(tmp_path).items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("ALTSTROBE_BEHAVIOURAL", "all")
    with pytest.raises(lane.SimulationError):
        lane.corner_from_environment()


def test_sign_off_lane_exits_non_zero_with_stand_ins(tmp_path):
    environment = dict(os.environ, **signoff_environment(tmp_path), ALTSTROBE_BEHAVIOURAL="pi")
    result = subprocess.run([sys.executable, "-m", "altstrobe.lane"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "ALTSTROBE_BEHAVIOURAL" in result.stderr
    assert not list(tmp_path.iterdir())


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("ALTSTROBE_BEHAVIOURAL", raising=False)
    with pytest.raises(lane.SimulationError):
        lane.corner_from_environment()


# BRING-UP

def test_bring_up_swaps_only_the_named_cells():
    netlist = ".subckt pi a b\nm1 a b\n.ends pi\n.subckt deskew a b\nm2 a b\n.ends deskew\n"
    text = bringup.stand_in_netlist(netlist, ("pi",))
    assert "m1 a b" not in text and "m2 a b" in text
    assert "behavioural stand-in" in text


def test_bring_up_refuses_unknown_or_missing_cells():
    with pytest.raises(SimulationError):
        bringup.chosen_leaves("pi,nokit_block")
    with pytest.raises(SimulationError):
        bringup.chosen_leaves(",")
    with pytest.raises(SimulationError):
        bringup.stand_in_netlist(".subckt deskew a b\n.ends deskew\n", ("pi",))
    assert bringup.chosen_leaves("all") == lane.LEAVES


# TRAINED CODES

def test_trained_codes_take_bit_zero():
    class Trained:
        pass
    trained = Trained()
    trained.codes = Trained()
    trained.codes.pi, trained.codes.edge_deskew = 41, 7
    trained.codes.dq_deskew = [3] + [16] * 7
    trained.codes.vref_a, trained.codes.vref_b = [30] + [32] * 7, [35] + [32] * 7
    assert lane.lane_codes(trained) == lane.Codes(pi=41, dq_deskew=3, edge_deskew=7, vref_a=30, vref_b=35)


@pytest.mark.parametrize("matched, transistor, expected", [(0.6, 0.5, 20.0), (0.5, 0.6, 100 / 6)])
def test_eye_agreement_against_the_transistor_eye(matched, transistor, expected):
    assert lane.eye_agreement_pct(matched, transistor) == pytest.approx(expected)


def test_eye_agreement_needs_an_open_eye():
    with pytest.raises(SimulationError):
        lane.eye_agreement_pct(0.6, 0.0)


@pytest.mark.parametrize("text", ["0", "-1", "two", ""])
def test_worker_count_must_be_whole_and_positive(monkeypatch, text):
    monkeypatch.setenv("ALTSTROBE_WORKERS", text)
    with pytest.raises(SimulationError):
        lane.worker_count()


def test_worker_count_defaults_to_three(monkeypatch):
    monkeypatch.delenv("ALTSTROBE_WORKERS", raising=False)
    assert lane.worker_count() == 3


def test_deck_timing_matches_the_analysis():
    for deck in ("read.sp", "strobe.sp"):
        text = (ROOT / "benches" / deck).read_text()
        hit = re.search(r"^bph0 ph0_src 0 v=\{vdd/2\}\*\(1\+tanh\(([0-9.]+)\*\(time < ([-0-9.e]+) \? -1 : "
                        r"sin\(5026548246\*\(time-([-0-9.e]+)\)\)\)\)\)$", text, flags=re.MULTILINE)
        assert hit
        assert float(hit.group(1)) == pytest.approx(sources.smooth_clock_sharpness(1.25e-9, lane.CLOCK_EDGE), abs=0.01)
        assert float(hit.group(3)) == pytest.approx(lane.PH0_DELAY + lane.CLOCK_EDGE / 2, abs=1e-15)
        assert float(hit.group(2)) == pytest.approx(lane.PH0_DELAY + lane.CLOCK_EDGE / 2 - 1.25e-9 / 4, abs=1e-15)
        assert re.search(r"^vrst rst_src 0 pwl\(0 \{vdd\} 2n \{vdd\} 2\.04n 0\)$", text, flags=re.MULTILINE)
    text = (ROOT / "benches" / "write.sp").read_text()
    assert re.search(r"^vck800 ck800tx_src 0 pulse\(0 \{vdd\} 300p 40p 40p 585p 1250p\)$", text, flags=re.MULTILINE)
    assert re.search(r"^vrst rst_src 0 pwl\(0 \{vdd\} 2n \{vdd\} 2\.04n 0\)$", text, flags=re.MULTILINE)
    assert (lane.PH0_DELAY, lane.TX_CLOCK_DELAY, lane.RESET_RELEASE) == (0.3e-9, 0.3e-9, 2.0e-9)
    assert lane.CLOCK_EDGE == 40e-12


# SOLVER

def failing_run(folder, log, calls):
    def run_once(klu):
        calls.append(klu)
        if klu:
            (folder / "read.log").write_text(log)
            raise SimulationError("read: ngspice exited 1")
        return "sparse result"
    return run_once


def test_klu_run_that_succeeds_runs_once(tmp_path):
    calls = []
    result, _ = lane.with_klu(lambda klu: calls.append(klu) or "klu result", tmp_path, "read")
    assert (result, calls) == ("klu result", [True])


def test_operating_point_failed_under_klu_runs_again_with_sparse(tmp_path, capsys):
    calls = []
    log = "Warning: Dynamic gmin stepping failed\nError: Transient op failed, timestep too small\n"
    result, _ = lane.with_klu(failing_run(tmp_path, log, calls), tmp_path, "read")
    assert (result, calls) == ("sparse result", [True, False])
    assert "repeated with Sparse" in capsys.readouterr().out


def test_other_failures_under_klu_stand(tmp_path):
    calls = []
    run_once = failing_run(tmp_path, "read: the data clock is not running before the window\n", calls)
    with pytest.raises(SimulationError):
        lane.with_klu(run_once, tmp_path, "read")
    assert calls == [True]


def test_failure_under_klu_without_a_log_stands(tmp_path):
    calls = []

    def run_once(klu):
        calls.append(klu)
        raise SimulationError("ngspice is not on PATH")

    with pytest.raises(SimulationError):
        lane.with_klu(run_once, tmp_path, "read")
    assert calls == [True]


def test_write_asks_for_klu_and_the_decks_with_the_pi_do_not(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(lane, "run_file", lambda deck, folder, name, niceness=0: seen.append(
        (Path(folder) / "lane_run.spice").read_text()) or ("", 1.0))
    for deck in ("write.sp", "read.sp", "strobe.sp"):
        lane.run_deck(None, deck, tmp_path, "* setup\n", deck[:-3])
    assert seen == ["* setup\n.options klu\n", "* setup\n", "* setup\n"]


def test_block_transients_ask_for_klu_once(tmp_path):
    from altstrobe import blocks
    corner = lane.Corner(name="typ", vdd=VDD, header=tmp_path / "h", netlist=tmp_path / "n", folder=tmp_path)
    for deck in (blocks.clock_deck(corner), blocks.pad_deck(corner)):
        assert deck.count(".options method=trap\n") == 1
