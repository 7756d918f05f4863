from dataclasses import dataclass

import numpy as np

@dataclass(frozen=True)
class Eye:
    width_s: float
    width_ui: float
    centre_s: float  # from a sent bit's start at the source to its eye centre at the node
    height_v: float
    middle_v: float  # halfway between the lowest one and the highest zero at the centre
    bits: int
    is_open: bool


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

def _fold(t, v, sent, first_bit_time, ui, delay, offsets):
    """Waveform at bit j's time first_bit_time + j*ui + delay + offset, one row an offset."""
    instants = first_bit_time + ui * np.arange(sent.size)[None, :] + delay + offsets[:, None]
    return np.interp(instants, t, v)


def bit_delay(t, v, sent, first_bit_time, ui, level, t_start, t_end, max_delay_ui=8, phases=64):
    """Lag of the waveform behind the sent bits, from 0 to max_delay_ui UI, at which
    the sent bits best match it: the middle of the UI that correlates best."""
    lags = np.arange(max_delay_ui * phases) * ui / phases
    chosen = np.flatnonzero((first_bit_time + ui * np.arange(sent.size) + lags[-1] + ui <= t_end)
                            & (first_bit_time + ui * np.arange(sent.size) >= t_start))
    if chosen.size < 16:
        raise ValueError(f"{chosen.size} sent bits fall in the window at every delay, the eye needs 16")
    signs = 2 * sent[chosen] - 1
    instants = first_bit_time + ui * chosen[None, :] + lags[:, None] + ui / 2
    score = np.mean((np.interp(instants, t, v) - level) * signs[None, :], axis=1)
    return float(lags[int(np.argmax(score))] + ui / 2)


def eye(t, v, ui, level, sent, first_bit_time, t_start, t_end, max_delay_ui=8, step_ui=1e-3):
    """Eye of v against the bits sent, at threshold level, over [t_start, t_end].

    Sent bit j leaves the source over [first_bit_time + j*ui, +ui) and reaches the
    node after a lag found by bit_delay. The waveform is folded on the UI at each
    bit's time: at every phase the height is the lowest sent one less the highest
    sent zero, and the phase is open when level lies strictly between the two.
    Width is the longest run of open phases and height is taken at its middle.
    With no open phase the eye is closed: width 0, and height is twice the best
    signed margin to level, which is then at most 0."""
    t, v = _waveform(t, v)
    ui = _number("ui", ui)
    if ui <= 0:
        raise ValueError("ui must be positive")
    level = _number("level", level)
    first_bit_time = _number("first_bit_time", first_bit_time)
    t_start, t_end = _window(t, t_start, t_end)
    sent = _bits("sent", sent)
    delay = bit_delay(t, v, sent, first_bit_time, ui, level, t_start, t_end, max_delay_ui)

    # bits whose whole UI lies in the window
    bit_times = first_bit_time + ui * np.arange(sent.size) + delay
    inside = (bit_times - ui >= t_start) & (bit_times + ui <= t_end)
    ones = inside & (sent == 1)
    zeros = inside & (sent == 0)
    if np.count_nonzero(ones) == 0 or np.count_nonzero(zeros) == 0:
        raise ValueError(f"the window holds {np.count_nonzero(ones)} sent ones and {np.count_nonzero(zeros)} zeros, need both")

    # Fold over a UI either side of the lag, because a flat correlation puts the
    # lag anywhere in the open part of the eye. Beyond the eye a bit meets its
    # neighbour's waveform, which closes every phase there.
    count = 2 * int(round(1 / step_ui))
    offsets = (np.arange(count) / count - 0.5) * 2 * ui
    folded = _fold(t, v, sent, first_bit_time, ui, delay, offsets)
    lowest_one = folded[:, ones].min(axis=1)
    highest_zero = folded[:, zeros].max(axis=1)
    height = lowest_one - highest_zero
    margin = np.minimum(lowest_one - level, level - highest_zero)

    open_phase = margin > 0
    if not np.any(open_phase):
        best = int(np.argmax(margin))
        return Eye(width_s=0.0, width_ui=0.0, centre_s=float(delay + offsets[best]),
                   height_v=float(2 * margin[best]), middle_v=float((lowest_one[best] + highest_zero[best]) / 2), bits=int(np.count_nonzero(inside)), is_open=False)

    # longest run of open phases, its ends interpolated on the margin
    edges = np.diff(np.concatenate(([0], open_phase.astype(int), [0])))
    starts, stops = np.flatnonzero(edges == 1), np.flatnonzero(edges == -1) - 1
    longest = int(np.argmax(stops - starts))
    first, last = starts[longest], stops[longest]
    spacing = 2 * ui / count
    left = offsets[first] - (spacing * margin[first] / (margin[first] - margin[first - 1]) if first > 0 else 0.0)
    right = offsets[last] + (spacing * margin[last] / (margin[last] - margin[last + 1]) if last < count - 1 else 0.0)
    width = right - left
    middle = (left + right) / 2
    centre_height = float(np.interp(middle, offsets, height))
    centre_middle = float(np.interp(middle, offsets, (lowest_one + highest_zero) / 2))
    return Eye(width_s=float(width), width_ui=float(width / ui), centre_s=float(delay + middle),
               height_v=centre_height, middle_v=centre_middle, bits=int(np.count_nonzero(inside)), is_open=True)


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
