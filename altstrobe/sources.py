"""Bench sources as ngspice text: data with real edges, clocks and control levels."""
import math

import numpy as np


def _fmt(value):
    return f"{value:.6g}"


def pwl_points(bits, ui, edge, start, low, high, hold=None):
    """Corner points of a bit stream: bit k occupies [start + k*ui, start + (k+1)*ui).

    Each change starts at the bit boundary and takes `edge` seconds, so the
    waveform crosses mid-level at the boundary plus edge/2."""
    if edge <= 0 or edge >= ui:
        raise ValueError("edge must lie between 0 and one UI")
    levels = [high if bit else low for bit in bits]
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            boundary = start + index * ui
            points.append((boundary, levels[index - 1]))
            points.append((boundary + edge, levels[index]))
    end = start + len(levels) * ui if hold is None else hold
    points.append((end, levels[-1]))
    return points


def pwl(points, per_line=6):
    pairs = [f"{_fmt(time)} {_fmt(value)}" for time, value in points]
    lines = []
    for index in range(0, len(pairs), per_line):
        lines.append("+ " + "  ".join(pairs[index:index + per_line]))
    return "pwl(\n" + "\n".join(lines) + " )"


def bits_pwl(bits, ui, edge, start, low, high):
    return pwl(pwl_points(bits, ui, edge, start, low, high))


def step_pwl(level_before, level_after, time, edge):
    return pwl([(0.0, level_before), (time, level_before), (time + edge, level_after)])


def clock_pulse(period, edge, delay, low, high):
    """pulse() text of a 50% clock whose rising edge starts at `delay`."""
    width = period / 2 - edge
    return f"pulse({_fmt(low)} {_fmt(high)} {_fmt(delay)} {_fmt(edge)} {_fmt(edge)} {_fmt(width)} {_fmt(period)})"


# SMOOTH CLOCKS
# A pulse source puts four breakpoints in every period, and each restarts the step at a few
# ps. Eight phases at 800 MHz then set about half the time points of a lane deck. The
# phases come instead from tanh of a sine, with the pulse's mid-level crossings and its
# 20-80% time, and low until a quarter period before the first rise.

def smooth_clock_sharpness(period, edge):
    """Gain on the sine that gives the 20-80% time of a linear edge of `edge` seconds."""
    if not 0 < edge < period / 2:
        raise ValueError("edge must lie between 0 and half a period")
    return math.atanh(0.6) / math.sin(math.pi * 0.6 * edge / period)


def smooth_clock_level(time, period, edge, delay, low, high):
    """Level of the smooth clock at `time` (seconds, array or scalar)."""
    rise = delay + edge / 2
    angle = 2 * math.pi * (np.asarray(time, dtype=float) - rise) / period
    shape = np.where(np.asarray(time) < rise - period / 4, -1.0, np.sin(angle))
    return (low + high) / 2 + (high - low) / 2 * np.tanh(smooth_clock_sharpness(period, edge) * shape)


def smooth_clock(period, edge, delay, low, high):
    """B-source value of the smooth clock that stands in for clock_pulse(period, edge, delay, low, high)."""
    rise = delay + edge / 2
    sharpness = smooth_clock_sharpness(period, edge)
    shape = f"(time < {rise - period / 4:.10g} ? -1 : sin({2 * math.pi / period:.10g}*(time-{rise:.10g})))"
    return f"v={_fmt((low + high) / 2)}+{_fmt((high - low) / 2)}*tanh({sharpness:.5g}*{shape})"
