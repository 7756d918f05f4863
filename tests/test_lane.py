import re
from pathlib import Path

import numpy as np
import pytest

from altstrobe import lane, prbs, sources

ROOT = Path(__file__).resolve().parent.parent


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
    return lane.Corner(name="typ", vdd=1.2, header=header, netlist=netlist, folder=tmp_path)


# PRBS AND CODES

def test_prbs7_period_and_balance():
    bits = prbs.prbs7(2 * prbs.PERIOD)
    assert bits[:prbs.PERIOD] == bits[prbs.PERIOD:]
    assert sum(bits[:prbs.PERIOD]) == 64
    for shift in range(1, prbs.PERIOD):
        assert bits[shift:shift + prbs.PERIOD] != bits[:prbs.PERIOD]


def test_prbs7_rejects_zero_seed():
    with pytest.raises(ValueError):
        prbs.prbs7(10, 0)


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


# COMPARISON

def test_interleave_keeps_order_of_first_stream():
    first = np.array([1, 1, 1])
    second = np.array([0, 0, 0, 0])
    assert list(lane.interleave(first, second)) == [1, 0, 1, 0, 1, 0]
    assert list(lane.interleave(second, first)) == [0, 1, 0, 1, 0, 1]


def test_best_alignment_picks_fewer_errors_in_both_orders():
    reference = prbs.period()
    stream = np.array(prbs.prbs7(200))
    damaged = stream.copy()
    damaged[[5, 50, 120]] ^= 1
    for candidates in ([("clean", stream), ("damaged", damaged)], [("damaged", damaged), ("clean", stream)]):
        errors, label, offset, compared = lane.best_alignment(reference, candidates)
        assert (errors, label, offset, compared) == (0, "clean", 0, 200)


def test_read_bits_interleaved_even_first_recover_prbs():
    sent = prbs.prbs7(300)
    even, odd = np.array(sent[0::2]), np.array(sent[1::2])
    errors, label, offset, compared = lane.best_alignment(
        prbs.period(), [("rising first", lane.interleave(even, odd)), ("falling first", lane.interleave(odd, even))])
    assert label == "rising first" and errors == 0


def test_circular_offset_sign_and_wrap():
    assert lane.circular_offset(100e-12, 0.0, lane.UI) == pytest.approx(100e-12)
    assert lane.circular_offset(0.0, 100e-12, lane.UI) == pytest.approx(-100e-12)
    assert lane.circular_offset(600e-12, 0.0, lane.UI) == pytest.approx(-25e-12)


def test_forward_delay_across_the_wrap():
    # an edge line of 588 ps seen from offsets either side of half a period (slow corner case)
    assert lane.forward(-58.5e-12, 603.3e-12, 1250e-12) == pytest.approx(588.2e-12)
    assert lane.forward(603.3e-12, -58.5e-12, 1250e-12) == pytest.approx(661.8e-12)
    assert lane.forward(100e-12, 100e-12, 1250e-12) == 0.0


def test_phase_of_edges_with_wrap():
    edges = 3e-9 + lane.UI * np.arange(20) + 610e-12
    edges[::2] += 20e-12
    assert lane.phase_of(edges, 3e-9, lane.UI) == pytest.approx(620e-12, abs=1e-14)


def test_read_bits_need_words():
    time = np.linspace(0, 10e-9, 1001)
    waves = {"time": time, "v(ck200rx)": np.zeros_like(time)}
    waves.update({f"v(r{index})": np.zeros_like(time) for index in range(8)})
    with pytest.raises(ValueError):
        lane.read_bits_from_words(waves, 1e-9, 9e-9, 1.2)


# DECKS

def test_read_deck_matches_lane_rx_ports(corner):
    deck, victim = lane.read_deck(corner, lane.Codes(pi=5), 40, 30e-9)
    assert len(instance_nodes(deck, "xrx")) == len(subckt_ports("lane_rx"))
    assert len(instance_nodes(deck, "xpad_dq")) == len(subckt_ports("lane_pad"))
    assert victim == prbs.prbs7(40)
    gray_five = lane.gray(5)
    for bit in range(6):
        level = 1.2 * ((gray_five >> bit) & 1)
        assert re.search(rf"^vg{bit} g{bit}_src 0 dc {level:.4g}$", deck, flags=re.MULTILINE)


def test_write_deck_matches_lane_tx_ports(corner):
    deck, victim = lane.write_deck(corner, 64, 60e-9, 10e-9)
    assert len(instance_nodes(deck, "xtx")) == len(subckt_ports("lane_tx"))
    assert "dram_dq_write" in deck


def test_stand_ins_replace_only_named_cells(corner):
    corner.netlist.write_text(".subckt pi a b\nm1 a b\n.ends pi\n.subckt deskew a b\nm2 a b\n.ends deskew\n")
    corner.behavioural = ("pi",)
    text = lane.netlist_for(corner).read_text()
    assert "m1 a b" not in text and "m2 a b" in text
    assert "behavioural stand-in" in text


def test_unknown_stand_in_is_refused(monkeypatch, tmp_path):
    for name, value in {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path),
                        "SIGNOFF_VDD": "1.2", "ALTSTROBE_BEHAVIOURAL": "pi,nokit_block"}.items():
        monkeypatch.setenv(name, value)
    with pytest.raises(lane.SimulationError):
        lane.corner_from_environment()


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(lane.SimulationError):
        lane.corner_from_environment()
