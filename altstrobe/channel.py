import sys
import tempfile
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq, nnls
from scipy.signal import fftconvolve

from altstrobe import spice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "benches" / "parts" / "chan3.spice"
FIGURE = ROOT / "doc" / "channel_loss.png"
COMMAND = "python3 -m altstrobe.channel"

# TARGETS
Z0 = 50.0
DELAY = 0.8e-9
NYQUIST = 800e6
LOSS_DB = 4.0
FEXT = 0.03

# LINE
RDC = 2.0  # whole line, trace and package
TAN_DELTA = 0.02
CAP_COUPLING = 0.03  # Cm / C
FIT_BAND = (10e6, 10e9)
SKIN_CORNERS = np.geomspace(3e6, 30e9, 6)
DIELECTRIC_CORNERS = np.geomspace(3e6, 30e9, 5)

# The ladder keeps three quarters of the delay. With the whole 4 dB in a shorter
# ladder, the skin branches' internal inductance outweighs the external L and the
# ladder no longer looks like 50 ohm. The T lines behind it are uncoupled, so all
# of the crosstalk is set in the ladder.
LADDER_DELAY = 0.6e-9
SECTIONS = 32
T_REL = 10

# PULSE CHECK
UI = 625e-12
PULSE_EDGE = 20e-12
PULSE_START = 100e-12
PULSE_STOP = 5e-9
PULSE_STEP = 1e-12
CHECK_FREQUENCIES = np.arange(1, 801) * 20e6

PORTS = ("n1", "n2", "n3", "f1", "f2", "f3")
VICTIM = ("n2", "f2")


# LOSS LAWS

def skin_resistance(f, rs):
    return RDC + rs * np.sqrt(f)


def dielectric_conductance(f, c):
    return 2 * np.pi * f * c * TAN_DELTA


def branch_shape(f, corners):
    """Response of a unit branch (R||L in series, or series R-C in shunt) with its corner at each of corners."""
    ratio = np.asarray(f, dtype=float)[..., None] / corners
    return 1j * ratio / (1 + 1j * ratio)


def fit_branches(target, corners):
    """Non-negative branch values whose real parts add up to target(f) across FIT_BAND."""
    f = np.geomspace(*FIT_BAND, 200)
    want = target(f)
    values, _ = nnls(branch_shape(f, corners).real / want[:, None], np.ones_like(f))
    return values


# LADDER

class Line:
    """Whole-length ladder values for one skin coefficient and one inductive coupling."""

    def __init__(self, rs, inductive_coupling):
        self.rs = rs
        self.inductive_coupling = inductive_coupling
        self.capacitance = LADDER_DELAY / Z0

        self.skin_r = fit_branches(lambda f: skin_resistance(f, rs) - RDC, SKIN_CORNERS)
        self.skin_l = self.skin_r / (2 * np.pi * SKIN_CORNERS)
        self.dielectric_g = fit_branches(lambda f: dielectric_conductance(f, self.capacitance), DIELECTRIC_CORNERS)
        self.dielectric_c = self.dielectric_g / (2 * np.pi * DIELECTRIC_CORNERS)

        # branch reactance counts toward L and C, so Z0 and delay hold at Nyquist
        omega = 2 * np.pi * NYQUIST
        internal = self.skin_impedance(NYQUIST).imag / omega
        dispersion = self.dielectric_admittance(NYQUIST).imag / omega
        self.inductance = Z0 * LADDER_DELAY - internal
        self.bare_capacitance = self.capacitance - dispersion
        self.mutual_inductance = inductive_coupling * self.inductance
        self.mutual_capacitance = CAP_COUPLING * self.capacitance
        if self.inductance <= 0 or self.bare_capacitance <= 2 * self.mutual_capacitance:
            raise ValueError("ladder too short for its loss")

    def skin_impedance(self, f):
        return RDC + branch_shape(f, SKIN_CORNERS) @ self.skin_r

    def dielectric_admittance(self, f):
        return branch_shape(f, DIELECTRIC_CORNERS) @ self.dielectric_g

    def series(self, f):
        f = np.atleast_1d(f)
        omega = 2 * np.pi * f
        return _tridiagonal(self.skin_impedance(f) + 1j * omega * self.inductance,
                            1j * omega * self.mutual_inductance)

    def shunt(self, f):
        f = np.atleast_1d(f)
        omega = 2 * np.pi * f
        return _tridiagonal(self.dielectric_admittance(f) + 1j * omega * self.bare_capacitance,
                            -1j * omega * self.mutual_capacitance)

    def impedance(self, f):
        """Victim Z0 from the series and shunt values, neighbours at rest."""
        return np.sqrt(self.series(f)[:, 1, 1] / self.shunt(f)[:, 1, 1])

    def ladder_abcd(self, f):
        z = self.series(f) / SECTIONS
        y = self.shunt(f) / SECTIONS
        unit = np.broadcast_to(np.eye(3), z.shape)
        zero = np.zeros_like(z)
        half = np.block([[unit, z / 2], [zero, unit]])
        shunt = np.block([[unit, zero], [y, unit]])
        cell = shunt @ np.block([[unit, z], [zero, unit]])

        chain = half
        for _ in range(SECTIONS - 1):
            chain = chain @ cell
        return chain @ shunt @ half

    def abcd(self, f, t_delay):
        theta = 2 * np.pi * np.atleast_1d(f) * t_delay
        cos = np.cos(theta)[:, None, None] * np.eye(3)
        sin = np.sin(theta)[:, None, None] * np.eye(3)
        tline = np.block([[cos, 1j * Z0 * sin], [1j * sin / Z0, cos]])
        return self.ladder_abcd(f) @ tline


def _tridiagonal(own, mutual):
    matrix = np.zeros((len(own), 3, 3), dtype=complex)
    for wire in range(3):
        matrix[:, wire, wire] = own
    for wire in range(2):
        matrix[:, wire, wire + 1] = mutual
        matrix[:, wire + 1, wire] = mutual
    return matrix


def abcd_to_s(abcd):
    """6-port S (near ends, then far ends) of a 3-line chain matrix, Z0 on every port."""
    a, b, c, d = abcd[:, :3, :3], abcd[:, :3, 3:], abcd[:, 3:, :3], abcd[:, 3:, 3:]
    c_inv = np.linalg.inv(c)
    z = np.block([[a @ c_inv, a @ c_inv @ d - b], [c_inv, c_inv @ d]])
    unit = np.eye(6)
    return (z - Z0 * unit) @ np.linalg.inv(z + Z0 * unit)


# FIT

def fit():
    """Fitted ladder and the T line delay that brings the victim to DELAY."""
    f = np.linspace(10e6, NYQUIST, 80)

    def ladder_s(rs, coupling):
        return abcd_to_s(Line(rs, coupling).ladder_abcd(NYQUIST))[0]

    def loss_db(rs, coupling):
        return -20 * np.log10(abs(ladder_s(rs, coupling)[4, 1]))

    def crosstalk(rs, coupling):
        s = ladder_s(rs, coupling)
        return abs(s[4, 0] / s[4, 1])

    # loss and crosstalk barely interact, so alternating 1-D solves converge in a few passes
    rs, coupling = 1e-3, 2 * CAP_COUPLING
    for _ in range(4):
        rs = brentq(lambda value: loss_db(value, coupling) - LOSS_DB, 1e-5, 2e-3, xtol=1e-12)
        coupling = brentq(lambda value: crosstalk(rs, value) - FEXT, CAP_COUPLING, 0.5, xtol=1e-9)

    line = Line(rs, coupling)
    ladder = abcd_to_s(line.ladder_abcd(f))[:, 4, 1]
    t_delay = DELAY - phase_delay(f, ladder)[-1]
    return line, t_delay


# NETLIST

def _value(number):
    return f"{number:.6g}"


def netlist_text(line, t_delay):
    n = SECTIONS
    text = [
        f"* Generated by {COMMAND}, do not edit",
        f"* Rdc {_value(RDC)} ohm, Rs {_value(line.rs)} ohm/sqrt(Hz), tan_delta {_value(TAN_DELTA)}, "
        f"kL {_value(line.inductive_coupling)}, kC {_value(CAP_COUPLING)}",
        f"* ladder of {_value(LADDER_DELAY * 1e9)} ns in {n} sections, then {_value(t_delay * 1e9)} ns of T line",
        ".subckt chan3 n1 n2 n3 f1 f2 f3 ref",
    ]
    skin = list(zip(line.skin_r, line.skin_l))
    dielectric = list(zip(line.dielectric_g, line.dielectric_c))

    for wire in (1, 2, 3):
        text += ["", f"* LINE {wire}"]
        neighbours = 2 if wire == 2 else 1
        ground = line.bare_capacitance - neighbours * line.mutual_capacitance
        for j in range(n + 1):
            scale = 0.5 if j in (0, n) else 1.0
            start = f"n{wire}" if j == 0 else f"s{wire}_{j}"
            end = f"e{wire}" if j == n else f"s{wire}_{j + 1}"
            text.append(f"r{wire}_{j} {start} a{wire}_{j} {_value(scale * RDC / n)}")
            text.append(f"l{wire}_{j} a{wire}_{j} b{wire}_{j}_0 {_value(scale * line.inductance / n)}")
            for m, (resistance, inductance) in enumerate(skin):
                left = f"b{wire}_{j}_{m}"
                right = end if m == len(skin) - 1 else f"b{wire}_{j}_{m + 1}"
                text.append(f"rs{wire}_{j}_{m} {left} {right} {_value(scale * resistance / n)}")
                text.append(f"ls{wire}_{j}_{m} {left} {right} {_value(scale * inductance / n)}")
            if j == n:
                break

            node = f"s{wire}_{j + 1}"
            text.append(f"c{wire}_{j + 1} {node} ref {_value(ground / n)}")
            for m, (conductance, capacitance) in enumerate(dielectric):
                inner = f"d{wire}_{j + 1}_{m}"
                text.append(f"rd{wire}_{j + 1}_{m} {node} {inner} {_value(n / conductance)}")
                text.append(f"cd{wire}_{j + 1}_{m} {inner} ref {_value(capacitance / n)}")
        text.append(f"t{wire} e{wire} ref f{wire} ref z0={_value(Z0)} td={_value(t_delay)} rel={T_REL}")

    text += ["", "* COUPLING"]
    for left, right in ((1, 2), (2, 3)):
        for j in range(n + 1):
            text.append(f"k{left}{right}_{j} l{left}_{j} l{right}_{j} {_value(line.inductive_coupling)}")
        for j in range(1, n + 1):
            text.append(f"cm{left}{right}_{j} s{left}_{j} s{right}_{j} {_value(line.mutual_capacitance / n)}")
    text.append(".ends chan3")
    return "\n".join(text) + "\n"


def write_netlist(path=NETLIST):
    line, t_delay = fit()
    Path(path).write_text(netlist_text(line, t_delay))
    return line, t_delay


# NGSPICE RUNS

def _sweep(freqs):
    freqs = np.asarray(freqs, dtype=float)
    if len(freqs) < 2 or freqs[0] <= 0:
        raise ValueError("need two or more positive frequencies")
    if np.allclose(np.diff(freqs), freqs[1] - freqs[0], rtol=1e-6):
        return f"lin {len(freqs)} {freqs[0]:.9g} {freqs[-1]:.9g}"
    per_decade = 1 / np.log10(freqs[1] / freqs[0])
    if np.allclose(np.diff(np.log10(freqs)), 1 / per_decade) and abs(per_decade - round(per_decade)) < 1e-6:
        return f"dec {round(per_decade)} {freqs[0]:.9g} {freqs[-1]:.9g}"
    raise ValueError("frequencies must be evenly spaced, linearly or per decade")


def _terminated(netlist, drives=None):
    """chan3 with a 50 ohm source resistor on every port, each source at rest unless given in drives."""
    drives = drives or {}
    deck = [f".include {Path(netlist).resolve()}", f"x1 {' '.join(PORTS)} 0 chan3"]
    for port in PORTS:
        deck.append(f"v{port} s{port} 0 {drives.get(port, 'dc 0 ac 0')}")
        deck.append(f"r{port} s{port} {port} {_value(Z0)}")
    return deck


def sparameters(freqs, folder=None, netlist=NETLIST, full=False):
    """S-parameters of chan3 from ngspice .ac runs, 50 ohm on every port.

    Returns the victim 2-port (n2, f2) or, with full, the 6-port in PORTS order."""
    ports = PORTS if full else VICTIM
    deck = ["chan3 s-parameters"] + _terminated(netlist)
    deck += [".control", "set wr_singlescale", "set wr_vecnames"]

    # 2 V behind 50 ohm is a 1 V incident wave, so S is the port voltage less 1 V on the driven port
    for column, port in enumerate(ports):
        if column:
            deck.append(f"alter @v{ports[column - 1]}[acmag] = 0")
        deck += [f"alter @v{port}[acmag] = 2", f"ac {_sweep(freqs)}"]
        names = []
        for name in ports:
            incident = " - 1" if name == port else ""
            deck.append(f"let re_{name} = real(v({name})){incident}")
            deck.append(f"let im_{name} = imag(v({name}))")
            names += [f"re_{name}", f"im_{name}"]
        deck.append(f"wrdata s_{port}.txt {' '.join(names)}")
    deck += [".endc", ".end", ""]

    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(folder or scratch)
        spice.run("\n".join(deck), folder, "chan3_ac")
        s = np.zeros((len(freqs), len(ports), len(ports)), dtype=complex)
        for column, port in enumerate(ports):
            data = spice.read_wrdata(folder / f"s_{port}.txt")
            if len(data["frequency"]) != len(freqs) or not np.allclose(data["frequency"], freqs, rtol=1e-6):
                raise spice.SimulationError("ngspice swept other frequencies than asked")
            for row, name in enumerate(ports):
                s[:, row, column] = data[f"re_{name}"] + 1j * data[f"im_{name}"]

    frequency = skrf.Frequency.from_f(np.asarray(freqs, dtype=float), unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=Z0, name="chan3")


def pulse_source(t):
    """One-UI pulse of 1 V, 50% to 50%, with PULSE_EDGE ramps."""
    rise = np.clip((t - PULSE_START) / PULSE_EDGE, 0, 1)
    fall = np.clip((t - PULSE_START - UI) / PULSE_EDGE, 0, 1)
    return rise - fall


def pulse_transient(folder=None, netlist=NETLIST):
    """Victim far-end voltage from an ngspice transient, pulse_source behind 50 ohm into n2."""
    pulse = (f"pulse(0 1 {_value(PULSE_START)} {_value(PULSE_EDGE)} {_value(PULSE_EDGE)} "
             f"{_value(UI - PULSE_EDGE)} 1)")
    deck = ["chan3 pulse response"] + _terminated(netlist, {"n2": pulse})
    deck += [".control", f"tran {_value(PULSE_STEP)} {_value(PULSE_STOP)}",
             "set wr_singlescale", "set wr_vecnames", "wrdata pulse.txt v(f2)", ".endc", ".end", ""]
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(folder or scratch)
        spice.run("\n".join(deck), folder, "chan3_pulse")
        data = spice.read_wrdata(folder / "pulse.txt")
    return data["time"], data["v(f2)"]


def pulse_response(network, t, row=1, column=0):
    """Voltage at port row for pulse_source behind 50 ohm at port column, from an FFT of S.

    The default row and column pick S21 of the victim 2-port."""
    through = network.s[:, row, column]
    frequency = network.frequency
    path = skrf.Network(frequency=frequency, s=through, z0=Z0).extrapolate_to_dc(kind="cubic")

    # pad to about 1 ps steps so the 20 ps edges are resolved
    pad = max(0, int(np.ceil(1 / (2 * PULSE_STEP * frequency.step))) - len(path))
    time, impulse = path.impulse_response(window=None, pad=pad)
    step = time[1] - time[0]
    causal = time > -step / 2
    time, impulse = time[causal], impulse[causal]

    # the source divides into the matched line, so the incident wave is half the pulse
    response = fftconvolve(0.5 * pulse_source(time), impulse)[: len(time)]
    return np.interp(t, time, response)


# FIGURES

def _at(network, f, row, column):
    s = network.s[:, row, column]
    return np.interp(f, network.f, s.real) + 1j * np.interp(f, network.f, s.imag)


def phase_delay(f, s21):
    return -np.unwrap(np.angle(s21)) / (2 * np.pi * f)


def insertion_loss_db(network, f=NYQUIST):
    """Victim loss from the victim 2-port or the 6-port."""
    row, column = (4, 1) if network.nports == 6 else (1, 0)
    return -20 * np.log10(abs(_at(network, f, row, column)))


def victim_delay(network, f=NYQUIST):
    row, column = (4, 1) if network.nports == 6 else (1, 0)
    return np.interp(f, network.f, phase_delay(network.f, network.s[:, row, column]))


def victim_impedance(network, f=NYQUIST):
    """Z0 = sqrt(B/C) of the victim's chain matrix, the other lines terminated."""
    victim = network.subnetwork([1, 4]) if network.nports == 6 else network
    a = victim.a
    b = np.interp(f, victim.f, a[:, 0, 1].real) + 1j * np.interp(f, victim.f, a[:, 0, 1].imag)
    c = np.interp(f, victim.f, a[:, 1, 0].real) + 1j * np.interp(f, victim.f, a[:, 1, 0].imag)
    return np.sqrt(b / c)


def far_end_crosstalk(network, f=NYQUIST, aggressor=0):
    """Victim far-end wave from one aggressor, as a fraction of the victim's own through wave.

    Every port sees 50 ohm and the lines are driven at their near ends, so this is
    |S(f2,n1)| / |S(f2,n2)| of the 6-port (or n3 for the other aggressor)."""
    return abs(_at(network, f, 4, aggressor) / _at(network, f, 4, 1))


def plot_loss(path=FIGURE, folder=None):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    network = sparameters(np.arange(1, 201) * 20e6, folder, full=True)
    f_ghz = network.f / 1e9
    loss = -20 * np.log10(abs(network.s[:, 4, 1]))
    crosstalk = 100 * abs(network.s[:, 4, 0] / network.s[:, 4, 1])

    loss_nyquist = insertion_loss_db(network)
    crosstalk_nyquist = 100 * far_end_crosstalk(network)

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6, 5), sharex=True)
    upper.plot(f_ghz, loss, color="C0")
    upper.plot(NYQUIST / 1e9, loss_nyquist, "o", color="C3")
    upper.annotate(f"{loss_nyquist:.2f} dB at 800 MHz", (NYQUIST / 1e9, loss_nyquist),
                   xytext=(10, -4), textcoords="offset points")
    upper.set_ylabel("victim insertion loss (dB)")
    upper.set_ylim(bottom=0)
    upper.grid(True, alpha=0.3)

    lower.plot(f_ghz, crosstalk, color="C1")
    lower.plot(NYQUIST / 1e9, crosstalk_nyquist, "o", color="C3")
    lower.annotate(f"{crosstalk_nyquist:.2f}% at 800 MHz", (NYQUIST / 1e9, crosstalk_nyquist),
                   xytext=(10, -4), textcoords="offset points")
    lower.set_ylabel("FEXT, one aggressor (%)")
    lower.set_xlabel("frequency (GHz)")
    lower.set_xlim(0, 4)
    lower.grid(True, alpha=0.3)

    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={"Software": None})
    pyplot.close(figure)
    return network


def main():
    line, t_delay = write_netlist(NETLIST)
    network = plot_loss(FIGURE)
    print(f"rs = {line.rs:.6g}")
    print(f"inductive_coupling = {line.inductive_coupling:.6g}")
    print(f"t_delay_ps = {t_delay * 1e12:.2f}")
    print(f"loss_db = {insertion_loss_db(network):.3f}")
    print(f"delay_ps = {victim_delay(network) * 1e12:.1f}")
    print(f"impedance_ohm = {abs(victim_impedance(network)):.2f}")
    print(f"far_end_crosstalk_pct = {100 * far_end_crosstalk(network):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
