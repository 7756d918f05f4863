import numpy as np
import pytest

from altstrobe import channel, spice

PARTS = channel.ROOT / "benches" / "parts"
VDD = 1.2


@pytest.fixture(scope="module")
def network(tmp_path_factory):
    folder = tmp_path_factory.mktemp("chan3_ac")
    return channel.sparameters(channel.CHECK_FREQUENCIES, folder, channel.NETLIST, full=True)


# NETLIST

def test_committed_netlist_is_current(tmp_path):
    fresh = tmp_path / "chan3.spice"
    channel.write_netlist(fresh)
    assert channel.NETLIST.read_text() == fresh.read_text()


def test_netlist_header_names_generator():
    head = channel.NETLIST.read_text().splitlines()[0]
    assert "Generated" in head and channel.COMMAND in head


def test_fit_hits_targets_before_ngspice():
    line, t_delay = channel.fit()
    assert 0 < t_delay < channel.DELAY
    assert abs(line.impedance(channel.NYQUIST)[0]) == pytest.approx(channel.Z0, rel=0.05)
    assert line.inductive_coupling > channel.CAP_COUPLING


# FREQUENCY DOMAIN

def test_loss_at_nyquist(network):
    assert channel.insertion_loss_db(network) == pytest.approx(channel.LOSS_DB, abs=0.2)


def test_loss_rises_with_frequency(network):
    loss = [channel.insertion_loss_db(network, f) for f in (200e6, 800e6, 2e9, 4e9)]
    assert np.all(np.diff(loss) > 0)


def test_impedance_near_50_ohm(network):
    assert abs(channel.victim_impedance(network)) == pytest.approx(50, abs=5)
    victim = network.subnetwork([1, 4])
    assert 20 * np.log10(abs(np.interp(channel.NYQUIST, victim.f, abs(victim.s[:, 0, 0])))) < -15


def test_delay_near_0p8_ns(network):
    assert channel.victim_delay(network) == pytest.approx(0.8e-9, abs=20e-12)


@pytest.mark.parametrize("aggressor", [0, 2])
def test_far_end_crosstalk_near_3_pct(network, aggressor):
    assert channel.far_end_crosstalk(network, aggressor=aggressor) == pytest.approx(0.03, abs=0.005)


def test_reciprocal_and_passive(network):
    s = network.s
    assert np.allclose(s, np.swapaxes(s, 1, 2), atol=1e-6)
    gain = np.linalg.svd(s, compute_uv=False).max()
    assert gain < 1 + 1e-6


# TIME DOMAIN

def test_pulse_matches_fft_of_s21(network, tmp_path):
    t, spice_pulse = channel.pulse_transient(tmp_path, channel.NETLIST)
    fft_pulse = channel.pulse_response(network.subnetwork([1, 4]), t)

    # peak within 2% and every point within 3% of the peak, which a 10 ps shift already breaks (7%)
    peak = spice_pulse.max()
    assert fft_pulse.max() == pytest.approx(peak, rel=0.02)
    assert np.max(np.abs(fft_pulse - spice_pulse)) < 0.03 * peak

    # far end starts after the line delay and peaks within two UI of it
    arrival = t[np.argmax(spice_pulse > 0.1 * peak)]
    assert arrival == pytest.approx(channel.PULSE_START + channel.DELAY, abs=100e-12)
    assert t[np.argmax(spice_pulse)] < channel.PULSE_START + channel.DELAY + 2 * channel.UI


# DRAM END

def _dram_deck(body, control):
    return "\n".join([
        "dram end check",
        f".include {channel.NETLIST}",
        f".include {PARTS / 'dram_dq.spice'}",
        f"vdd vdd 0 {VDD}",
        *body,
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


def test_dram_write_termination_levels(tmp_path):
    body = [
        "vhigh high 0 1.2",
        "rhigh high pad_h 40",
        "xwrite_h pad_h vdd 0 dram_dq_write",
        "rlow 0 pad_l 40",
        "xwrite_l pad_l vdd 0 dram_dq_write",
    ]
    log = spice.run(_dram_deck(body, ["op", "echo \"high_v = $&v(pad_h)\"", "echo \"low_v = $&v(pad_l)\""]),
                    tmp_path, "dram_write")
    assert spice.measured(log, "high_v") == pytest.approx(0.96, abs=0.005)
    assert spice.measured(log, "low_v") == pytest.approx(0.24, abs=0.005)


def test_dram_read_edge_through_channel(tmp_path):
    body = [
        f"vsrc src 0 pwl(0 0 1n 0 1.08n {VDD})",
        "xread src pad vdd 0 dram_dq_read",
        "xquiet1 0 a1 vdd 0 dram_dq_read",
        "xquiet3 0 a3 vdd 0 dram_dq_read",
        "xline a1 pad a3 b1 rx b3 0 chan3",
        "rterm_up rx vdd 120",
        "rterm_down rx 0 120",
        "rb1 b1 0 50",
        "rb3 b3 0 50",
    ]
    control = ["tran 2p 3n", "set wr_singlescale", "set wr_vecnames", "wrdata read.txt v(pad) v(rx)"]
    spice.run(_dram_deck(body, control), tmp_path, "dram_read")
    data = spice.read_wrdata(tmp_path / "read.txt")
    t, pad = data["time"], data["v(pad)"]

    # before the step the pad sits on the 40/60 ohm divider
    low = np.interp(0.95e-9, t, pad)
    assert low == pytest.approx(0.6 * 40 / 102, abs=0.01)

    # the pad edge is slower than the 80 ps source ramp, and the first step is near the 40/50 ohm divider
    first = np.interp(1.25e-9, t, pad)
    assert first - low == pytest.approx(VDD * 50 / 90, rel=0.1)
    rise = t[(pad > low + 0.8 * (first - low)) & (t > 1e-9)][0] - t[(pad > low + 0.2 * (first - low)) & (t > 1e-9)][0]
    assert 0.6 * 80e-12 < rise < 150e-12
