"""Bench sources as ngspice PWL text: data with real edges, and control levels."""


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
