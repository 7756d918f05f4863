from dataclasses import dataclass

import numpy as np

MINIMUM_EYE_CROSSINGS = 8


@dataclass(frozen=True)
class Eye:
    width_s: float
    width_ui: float
    centre_s: float  # phase from t_start, in [0, ui)
    height_v: float
    crossings: int
    samples: int


# INPUT CHECKS

def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and value must be 1-D arrays")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} samples, value has {v.size}")
    if t.size < 2:
        raise ValueError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not sorted")
    if t[-1] <= t[0]:
        raise ValueError("waveform spans no time")
    return t, v


def _number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number: {value!r}") from error
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def _window(t, t_start, t_end):
    t_start = _number("t_start", t_start)
    t_end = _number("t_end", t_end)
    if t_end <= t_start:
        raise ValueError(f"window end {t_end} is not after its start {t_start}")
    if t_start < t[0] or t_end > t[-1]:
        raise ValueError(f"window {t_start} to {t_end} lies outside the waveform ({t[0]} to {t[-1]})")
    return t_start, t_end


def _count(name, value, minimum):
    number = _number(name, value)
    if number != int(number) or number < minimum:
        raise ValueError(f"{name} must be a whole number from {minimum}, not {value!r}")
    return int(number)


def _bits(name, bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D bit list")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{name} holds a value other than 0 and 1")
    return bits.astype(int)


def _best(errors, margin, what):
    margin = _count("margin", margin, 0)
    best = int(np.argmin(errors))
    close = np.flatnonzero(errors <= errors[best] + margin)
    if close.size > 1:
        raise ValueError(f"{what} undecided: {close.size} candidates within {margin} of {errors[best]} errors")
    return best


# EDGES

def crossings(t, v, level, direction=0):
    """Times where v crosses level, linearly interpolated; direction +1 rising, -1 falling, 0 both.

    A sample exactly at level counts as above it. The result may be empty."""
    t, v = _waveform(t, v)
    level = _number("level", level)
    if direction not in (-1, 0, 1):
        raise ValueError(f"direction must be -1, 0 or 1, not {direction}")

    above = v >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    chosen = {1: rising, -1: falling, 0: rising | falling}[direction]
    index = np.flatnonzero(chosen)

    before = v[index] - level
    after = v[index + 1] - level
    return t[index] + (t[index + 1] - t[index]) * before / (before - after)


def clock_edges(t, v, level, rising=True, t_start=None, t_end=None):
    """Rising (or falling) edge times of a clock within [t_start, t_end]."""
    edges = crossings(t, v, level, 1 if rising else -1)
    low = -np.inf if t_start is None else _number("t_start", t_start)
    high = np.inf if t_end is None else _number("t_end", t_end)
    if high <= low:
        raise ValueError(f"window end {high} is not after its start {low}")

    edges = edges[(edges >= low) & (edges <= high)]
    if edges.size == 0:
        kind = "rising" if rising else "falling"
        raise ValueError(f"no {kind} edge through {level} between {low} and {high}")
    return edges


# EYE

def eye(t, v, ui, level, t_start, t_end):
    """Data eye at threshold level over [t_start, t_end], folded on ui."""
    t, v = _waveform(t, v)
    ui = _number("ui", ui)
    if ui <= 0:
        raise ValueError("ui must be positive")
    level = _number("level", level)
    t_start, t_end = _window(t, t_start, t_end)

    # crossing phases
    times = crossings(t, v, level)
    times = times[(times >= t_start) & (times <= t_end)]
    if times.size < MINIMUM_EYE_CROSSINGS:
        raise ValueError(f"{times.size} crossings in the window, the eye needs {MINIMUM_EYE_CROSSINGS}")
    phases = np.sort(np.mod(times - t_start, ui))

    # largest circular gap
    gaps = np.append(np.diff(phases), phases[0] + ui - phases[-1])
    widest = int(np.argmax(gaps))
    width = gaps[widest]
    centre = np.mod(phases[widest] + width / 2, ui)

    # height at the centre of every whole UI
    count = int(np.floor((t_end - t_start - centre) / ui)) + 1
    instants = t_start + centre + ui * np.arange(max(count, 0))
    values = np.interp(instants, t, v)
    ones = values[values > level]
    zeros = values[values <= level]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError(f"eye centre samples hold {ones.size} ones and {zeros.size} zeros, need both")

    return Eye(
        width_s=float(width),
        width_ui=float(width / ui),
        centre_s=float(centre),
        height_v=float(ones.min() - zeros.max()),
        crossings=int(times.size),
        samples=int(values.size),
    )


# BITS

def sample(t, v, times, level):
    """Bits of v at the given times (linear interpolation) against level, as a 0/1 int array."""
    t, v = _waveform(t, v)
    level = _number("level", level)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.ndim != 1 or times.size == 0:
        raise ValueError("sample times must be a non-empty 1-D array")
    if not np.all(np.isfinite(times)):
        raise ValueError("a sample time is not finite")
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError(f"sample times {times.min()} to {times.max()} reach outside the waveform")
    return (np.interp(times, t, v) > level).astype(int)


def align(reference, received, margin=0):
    """Offset into one period of a periodic reference that best matches received.

    received[k] is compared with reference[(offset + k) % period] over the whole
    stream. Returns (offset, errors, compared). Raises unless every other offset
    has more than margin errors beyond the best."""
    reference = _bits("reference", reference)
    received = _bits("received", received)
    period = reference.size
    if period < 2:
        raise ValueError("the reference period needs at least two bits")
    if received.size < period:
        raise ValueError(f"received has {received.size} bits, shorter than the {period}-bit period")

    repeated = np.resize(reference, received.size + period - 1)
    errors = np.array([
        np.count_nonzero(repeated[offset:offset + received.size] != received)
        for offset in range(period)
    ])
    offset = _best(errors, margin, "alignment")
    return offset, int(errors[offset]), int(received.size)


def align_with(sent, received, max_shift, margin=0):
    """Shift 0..max_shift for which received[k] best matches sent[k + shift].

    Every shift is judged on the same leading run of received bits, so that no
    shift wins by comparing fewer. Errors and the compared count are then given
    over the whole overlap at the chosen shift. Returns (shift, errors, compared)."""
    sent = _bits("sent", sent)
    received = _bits("received", received)
    max_shift = _count("max_shift", max_shift, 0)
    common = min(received.size, sent.size - max_shift)
    if common < 1:
        raise ValueError(f"{sent.size} sent bits leave nothing to compare at a shift of {max_shift}")

    errors = np.array([
        np.count_nonzero(sent[shift:shift + common] != received[:common])
        for shift in range(max_shift + 1)
    ])
    shift = _best(errors, margin, "shift")

    compared = min(received.size, sent.size - shift)
    wrong = np.count_nonzero(sent[shift:shift + compared] != received[:compared])
    return shift, int(wrong), int(compared)


# ENERGY

def _integral(t, y, t_start, t_end):
    inside = (t > t_start) & (t < t_end)
    times = np.concatenate(([t_start], t[inside], [t_end]))
    values = np.concatenate(([np.interp(t_start, t, y)], y[inside], [np.interp(t_end, t, y)]))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))


def _supply_energy(t, current, vdd, t_start, t_end):
    t, current = _waveform(t, current)
    vdd = np.asarray(vdd, dtype=float)
    if vdd.ndim > 0 and vdd.shape != t.shape:
        raise ValueError(f"vdd has {vdd.size} samples, time has {t.size}")
    if not np.all(np.isfinite(vdd)):
        raise ValueError("vdd is not finite")
    t_start, t_end = _window(t, t_start, t_end)
    return _integral(t, vdd * current, t_start, t_end), t_end - t_start


def energy_pj_per_bit(t, current, vdd, t_start, t_end, bits):
    """Supply energy over [t_start, t_end] per bit, in pJ.

    current is positive from the supply into the block. vdd is a number or a
    waveform on the same time grid."""
    bits = _count("bits", bits, 1)
    energy, _ = _supply_energy(t, current, vdd, t_start, t_end)
    return energy / bits * 1e12


def average_power_w(t, current, vdd, t_start, t_end):
    """Mean supply power over [t_start, t_end], in W, current positive into the block."""
    energy, span = _supply_energy(t, current, vdd, t_start, t_end)
    return energy / span


# CLOCK

def duty_cycle(t, v, level, t_start, t_end):
    """High-time share of a clock in percent, over the whole periods between its
    first and last rising edges in [t_start, t_end]."""
    t, v = _waveform(t, v)
    t_start, t_end = _window(t, t_start, t_end)
    rising = clock_edges(t, v, level, True, t_start, t_end)
    if rising.size < 2:
        raise ValueError("one rising edge in the window, a period needs two")
    first, last = rising[0], rising[-1]

    # Crossings alternate in sign, which pairs every rising edge in the span
    # with the falling edge after it.
    edges = crossings(t, v, level)
    edges = edges[(edges >= first) & (edges <= last)]
    high = np.sum(edges[1::2] - edges[0:-1:2])
    return float(high / (last - first) * 100)
