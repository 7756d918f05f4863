"""Known answers for rtl/train_datapath.sv under cocotb: sweeps fed point by point, results against the
reference arithmetic below, which restates the line fits, byte centre and deskew divisions of the sequencer
as it was first written (parallel 40-bit products), and the over-range check of step 8."""
import json
import os
import random
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer

SHAPE = (0, 12, 24, 36, 45, 53, 59, 63, 64, 63, 59, 53, 45, 36, 24, 12)
LINE_CODES = (0, 8, 16, 24, 31)
GAIN_LIMIT = (1 << 17) - 1
RESULTS = Path(os.environ.get("DATAPATH_RESULTS", "."))


def signed(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def shape(half_code):
    value = SHAPE[half_code % 16]
    return -value if half_code % 32 >= 16 else value


def rounded_quotient(numerator, divisor):
    """round(|n| / d) as the logic takes it, saturating at 127, with the sign of n."""
    quotient = min((abs(numerator) + divisor // 2) // divisor, 127)
    return -quotient if numerator < 0 else quotient


# REFERENCE ARITHMETIC
def scan(bits, laps):
    """Longest run walked `laps` times round, the first of equal runs kept; returns (length, end)."""
    best, end, run = 0, 0, 0
    for position in range(laps * len(bits)):
        run = min(run + 1, 64) if bits[position % len(bits)] else 0
        if run > best:
            best, end = run, position
    return best, end


def fit(centres, edge_starts, lock_code, edge_at_16, widths):
    """Slopes, gain and codes from five sweeps: centres[line][sweep] in half codes modulo 64, edge_starts modulo
    128. Returns a dict of what the datapath should report."""
    lines = []
    for line in range(9):
        values, bits = (centres[line], 6) if line < 8 else (edge_starts, 7)
        unwrapped = [values[0]]
        for value in values[1:]:
            unwrapped.append(unwrapped[-1] + signed(value - unwrapped[-1], bits))
        lines.append(unwrapped)

    numerator = denominator = 0
    sums = []
    for unwrapped in lines:
        s = [shape(value + 2 * lock_code) for value in unwrapped]
        sum_y = sum(unwrapped)
        sum_xy = sum(x * y for x, y in zip(LINE_CODES, unwrapped))
        sum_s = sum(s)
        sum_xs = sum(x * v for x, v in zip(LINE_CODES, s))
        sum_sy = sum(a * b for a, b in zip(s, unwrapped))
        sum_ss = sum(a * a for a in s)
        numerator += 3044 * sum_sy - (1857 * sum_s * sum_y - 79 * sum_s * sum_xy - 79 * sum_xs * sum_y
                                      + 5 * sum_xs * sum_xy)
        denominator += 3044 * sum_ss - (1857 * sum_s * sum_s - 158 * sum_s * sum_xs + 5 * sum_xs * sum_xs)
        sums.append((sum_y, sum_xy, sum_s, sum_xs))
    gain = 0
    if denominator > 0:
        gain = min((abs(numerator) << 16) // denominator, GAIN_LIMIT)
        gain = -gain if numerator < 0 else gain

    slopes = []
    for sum_y, sum_xy, sum_s, sum_xs in sums:
        weight = 5 * sum_xs - 79 * sum_s
        line_numerator = 5 * sum_xy - 79 * sum_y - ((gain * weight) >> 16)
        slopes.append(-((line_numerator * 2756) >> 16))
    fit_bad = any(slope < 16 or slope > 2047 for slope in slopes) or any(w == 0 for w in widths)

    offsets = [signed(centres[line][2] - centres[0][2], 6) for line in range(8)]
    offset_mid = (min(offsets) + max(offsets)) >> 1
    byte_shift = signed(centres[0][2] + offset_mid - edge_at_16, 6)
    pi_shift = (byte_shift + 1) >> 1
    edge_offset = (signed(edge_at_16, 7) + 1) >> 1
    result = {"slopes": slopes, "gain": gain, "fit_bad": fit_bad, "edge_offset": edge_offset}
    if fit_bad:
        return result

    edge_target = 16 - rounded_quotient(pi_shift * 256, slopes[8])
    if edge_target < 0:
        edge_code, pi_final = 0, (16 * slopes[8] + 128) >> 8
    elif edge_target > 31:
        edge_code, pi_final = 31, (-15 * slopes[8] - 128) >> 8
    else:
        edge_code, pi_final = edge_target, pi_shift
    codes = []
    for line in range(8):
        target = 16 + rounded_quotient(128 * (byte_shift + offsets[line] - offset_mid - 2 * pi_final), slopes[line])
        codes.append(min(max(target, 0), 31))
    result.update({"edge_code": edge_code, "pi_final_shift": signed(pi_final, 7), "codes": codes})
    return result


def final_codes(windows, codes, slopes, track_offset):
    """Line codes after the last centring pass: windows[line] = (first passing point, last) of 41, or None."""
    moved = []
    for line, window in enumerate(windows):
        if window is None:
            moved.append(codes[line])
            continue
        first, last = window
        error = 2 * last - (last - first + 1) - 40
        target = codes[line] + rounded_quotient(128 * error - track_offset, slopes[line])
        moved.append(min(max(target, 0), 31))
    return moved


def range_flags(centres, lock_code, gain, slopes, slips, windows):
    """Step 8: each bit's fitted centre at line code 16, folded to line 0's and unwrapped by its slip, against
    the reach of every line; returns the flagged lines."""
    ranks = [sum(other <= slip for other in slips) for slip in slips]
    byte_slip = min(slip for slip, rank in zip(slips, ranks) if rank >= 4)
    skews = []
    for line in range(8):
        values = centres[line]
        move = [signed(values[i] - values[i - 1], 6) for i in range(1, 5)]
        unwrapped = [-move[1] - move[0], -move[1], 0, move[2], move[2] + move[3]]
        sum_s = sum(shape(value + 2 * lock_code) for value in values)
        fitted = 128 * sum(unwrapped) - ((gain * sum_s) >> 9) - slopes[line]
        offset = signed(values[2] - centres[0][2], 6)
        skews.append(fitted + 640 * offset + 40960 * (slips[line] - byte_slip))
    high = [skew + 80 * slope for skew, slope in zip(skews, slopes)]
    low = [skew - 75 * slope for skew, slope in zip(skews, slopes)]
    return [low[line] > min(high) or high[line] < max(low) or windows[line] is None for line in range(8)]


# STIMULUS
def window_bits(end, length, size):
    bits = [0] * size
    for step in range(length):
        bits[(end - step) % size] = 1
    return bits


def sweep_maps(rng, centres, edge_start, fall_start):
    """Pass maps of one centring sweep whose folded windows have the given centres. The two UIs' windows differ
    by a point at one edge, which the fold must take out."""
    maps = []
    widths = []
    for centre in centres:
        length = rng.choice((28, 29, 30, 31))
        if (centre + length - 1) % 2:
            length -= 1
        end = ((centre + length - 1) // 2) % 32
        first = window_bits(end, length, 32)
        second = list(first)
        side = rng.choice((-1, 0, 1))
        if side < 0:
            first[(end - length) % 32] = 1
        elif side > 0:
            second[(end + 1) % 32] = 1
        maps.append(first + second)
        widths.append(length)
    rise = window_bits((edge_start + 31) % 64, 32, 64)
    fall = window_bits((fall_start + 31) % 64, 32, 64)
    # a sampler near its threshold reads the other way now and then, next to an edge
    for bits in (rise, fall):
        if rng.random() < 0.5:
            bits[(edge_start + rng.choice((-2, -1, 1, 32, 33))) % 64] ^= 1
    return maps, rise, fall, widths


def byte_case(rng):
    """Centres of a plausible byte: a common start, per-line skew, a slope near the model's and a PI INL."""
    lock_code = rng.randrange(64)
    slope = rng.uniform(0.4, 1.05)        # PI codes per line code
    inl = rng.uniform(-1.2, 1.2)          # half codes at the sine's peak
    base = rng.uniform(0, 64)
    edge_base = rng.uniform(0, 128)
    fall_gap = rng.randrange(-3, 4)
    sweeps = []
    for x in LINE_CODES:
        centres = []
        for line in range(8):
            value = base + 2 * rng.uniform(-3, 3) + 2 * line - 2 * slope * x
            value += inl * shape(round(value) + 2 * lock_code) / 64
            centres.append(round(value) % 64)
        edge = edge_base - 2 * slope * x
        edge += inl * shape(round(edge) + 2 * lock_code) / 64
        edge_half = round(edge) % 128
        if edge_half % 2 == 0:
            edge_half = (edge_half + 1) % 128
        sweeps.append((centres, edge_half, fall_gap))
    return lock_code, sweeps


# DRIVER
class Driver:
    def __init__(self, dut):
        self.dut = dut
        self.writes = []
        self.inputs = ("scan_clear", "point_valid", "point_index", "point_last", "point_pass", "rise_high",
                       "fall_low", "final_pass", "sweep_slot", "lock_code", "line_codes", "track_offset", "slips",
                       "fit_start", "fix_start", "range_start", "abort")

    async def reset(self):
        dut = self.dut
        for name in self.inputs:
            getattr(dut, name).value = 0
        dut.rst_n.value = 0
        await Timer(25, unit="ns")
        dut.rst_n.value = 1
        await ClockCycles(dut.clk, 2)

    async def pulse(self, name, cycles_after=3):
        signal = getattr(self.dut, name)
        signal.value = 1
        await RisingEdge(self.dut.clk)
        signal.value = 0
        await ClockCycles(self.dut.clk, cycles_after)

    async def sweep(self, slot, maps, rise, fall, final=False):
        dut = self.dut
        count = len(maps[0])
        dut.sweep_slot.value = slot
        dut.final_pass.value = int(final)
        await self.pulse("scan_clear")
        for index in range(count):
            dut.point_index.value = index
            dut.point_last.value = int(index == count - 1)
            dut.point_pass.value = sum(maps[line][index] << line for line in range(8))
            dut.rise_high.value = rise[index] if rise else 0
            dut.fall_low.value = fall[index] if fall else 0
            await self.pulse("point_valid", cycles_after=0)
            await self.until_idle("scan_busy")

    async def until_idle(self, name, limit=20000):
        for _ in range(limit):
            await RisingEdge(self.dut.clk)
            await ReadOnly()
            if self.dut.code_write.value == 1:
                self.writes.append((int(self.dut.code_line.value), int(self.dut.code_value.value)))
            if getattr(self.dut, name).value == 0:
                await Timer(1, unit="ps")
                return
        raise TimeoutError(f"{name} stayed high for {limit} cycles")

    async def command(self, name):
        self.writes = []
        await self.pulse(name, cycles_after=0)
        await self.until_idle("busy")
        return self.writes


def record(name, passed, details):
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / f"{name}.json").write_text(json.dumps({"passed": passed, "details": details}, indent=1) + "\n")


# CASES
async def centring(driver, rng, lock_code, sweeps):
    """Five centring sweeps and the fit; returns the centres the logic should hold, the reference's answer and
    what the logic gave."""
    dut = driver.dut
    dut.lock_code.value = lock_code
    centres = [[0] * 5 for _ in range(8)]
    edge_starts = []
    edge_at_16 = 0
    widths = []
    for slot, (line_centres, edge_half, fall_gap) in enumerate(sweeps):
        edge_start = (edge_half + 1) // 2 % 64
        fall_start = (edge_start + fall_gap) % 64
        maps, rise, fall, _ = sweep_maps(rng, line_centres, edge_start, fall_start)
        for line in range(8):
            folded = [a and b for a, b in zip(maps[line][:32], maps[line][32:])]
            length, end = scan(folded, 4)
            centres[line][slot] = (2 * end - (length - 1)) % 64
            if slot == 2:
                widths.append(0 if length >= 32 else length)
        rise_length, rise_end = scan(rise, 2)
        fall_length, fall_end = scan(fall, 2)
        rise_half = (2 * (rise_end - rise_length + 1) - 1) % 128
        fall_half = (2 * (fall_end - fall_length + 1) - 1) % 128
        edge_starts.append(rise_half)
        if slot == 2:
            edge_at_16 = (rise_half + (signed(fall_half - rise_half, 7) >> 1)) % 128
        await driver.sweep(slot, maps, rise, fall)
    expected = fit(centres, edge_starts, lock_code, edge_at_16, widths)
    writes = await driver.command("fit_start")
    slopes = [int(dut.dq_step.value) >> (16 * line) & 0xFFFF for line in range(8)]
    slopes.append(int(dut.edge_step.value))
    found = {"slopes": slopes, "fit_bad": bool(dut.fit_bad.value),
             "edge_offset": signed(int(dut.edge_offset.value), 7)}
    want = {"slopes": [min(max(s, 0), 2047) for s in expected["slopes"]], "fit_bad": expected["fit_bad"],
            "edge_offset": expected["edge_offset"]}
    if not expected["fit_bad"]:
        codes = dict(writes)
        found["codes"] = [codes.get(line) for line in range(8)]
        found["edge_code"] = codes.get(8)
        found["pi_final_shift"] = signed(int(dut.pi_final_shift.value), 7)
        want.update({key: expected[key] for key in ("codes", "edge_code", "pi_final_shift")})
    return centres, expected, found, want


async def step_8(driver, slips):
    dut = driver.dut
    dut.slips.value = sum(slip << (4 * line) for line, slip in enumerate(slips))
    await driver.command("range_start")
    return [bool(int(dut.range_bad.value) >> line & 1) for line in range(8)]


@cocotb.test()
async def random_bytes(dut):
    """Twelve bytes through the centring sweeps, the fit, the last pass and step 8."""
    cocotb.start_soon(Clock(dut.clk, 10, unit="ns").start())
    driver = Driver(dut)
    rng = random.Random(7)
    mismatches = []
    for case in range(12):
        await driver.reset()
        lock_code, sweeps = byte_case(rng)
        centres, expected, found, want = await centring(driver, rng, lock_code, sweeps)
        if found != want:
            mismatches.append({"case": case, "stage": "fit", "found": found, "expected": want})
            continue
        if expected["fit_bad"]:
            continue

        # last centring pass
        line_codes = expected["codes"]
        dut.line_codes.value = sum(code << (5 * line) for line, code in enumerate(line_codes))
        track_offset = rng.randrange(-128, 128)
        dut.track_offset.value = track_offset & 0x1FF
        windows = []
        maps = []
        for line in range(8):
            if case == 5 and line == 3:
                windows.append(None)
                maps.append([0] * 41)
                continue
            first = 20 - rng.randrange(13, 18)
            last = 20 + rng.randrange(13, 18)
            bits = [1] * (first - 1) + [0] + [1] * (last - first + 1) + [0] * (40 - last)
            windows.append((first, last))
            maps.append(bits)
        await driver.sweep(0, maps, None, None, final=True)
        writes = await driver.command("fix_start")
        fixed = list(line_codes)
        for line, value in writes:
            fixed[line] = value
        want_fixed = final_codes(windows, line_codes, expected["slopes"][:8], track_offset)
        errors = [signed(int(dut.centre_error.value) >> (8 * line), 8) for line in range(8)]
        want_errors = [0 if w is None else 2 * w[1] - (w[1] - w[0] + 1) - 40 for w in windows]
        if fixed != want_fixed or errors != want_errors:
            mismatches.append({"case": case, "stage": "fix", "found": [fixed, errors],
                               "expected": [want_fixed, want_errors]})
            continue

        slips = [8] * 8
        if case % 3 == 1:
            slips[rng.randrange(8)] = 9
        if case % 3 == 2:
            slips[rng.randrange(8)] = 7
        flags = await step_8(driver, slips)
        want_flags = range_flags(centres, lock_code, expected["gain"], expected["slopes"][:8], slips, windows)
        if flags != want_flags:
            mismatches.append({"case": case, "stage": "range", "found": flags, "expected": want_flags})
    record("random_bytes", not mismatches, mismatches)


@cocotb.test()
async def range_edges(dut):
    """Straight lines of one PI code a line code, and line 4 late by 31 or 31.5 codes, which centring sees one
    code or half a code early and word alignment one slip late. The reach is 31 x 257/256 codes, so the first
    trains and the second is flagged."""
    cocotb.start_soon(Clock(dut.clk, 10, unit="ns").start())
    driver = Driver(dut)
    rng = random.Random(11)
    outcome = {}
    mismatches = []
    for name, lateness in (("inside", 62), ("outside", 63)):
        await driver.reset()
        sweeps = []
        for x in LINE_CODES:
            centres = [(20 + 2 * (16 - x) + (lateness - 64 if line == 4 else 0)) % 64 for line in range(8)]
            sweeps.append((centres, (41 + 2 * (16 - x)) % 128 | 1, 1))
        centres, expected, found, want = await centring(driver, rng, 0, sweeps)
        if found != want:
            mismatches.append({"case": name, "stage": "fit", "found": found, "expected": want})
            continue
        windows = [(5, 35)] * 8
        dut.line_codes.value = sum(code << (5 * line) for line, code in enumerate(expected["codes"]))
        await driver.sweep(0, [[1] * 4 + [0] + [1] * 31 + [0] * 5 for _ in range(8)], None, None, final=True)
        await driver.command("fix_start")
        slips = [8, 8, 8, 8, 9, 8, 8, 8]
        flags = await step_8(driver, slips)
        want_flags = range_flags(centres, 0, expected["gain"], expected["slopes"][:8], slips, windows)
        outcome[name] = {"flags": flags, "slopes": found["slopes"], "gain": expected["gain"]}
        if flags != want_flags:
            mismatches.append({"case": name, "stage": "range", "found": flags, "expected": want_flags})
    passed = not mismatches and not any(outcome["inside"]["flags"]) and outcome["outside"]["flags"][4]
    record("range_edges", passed, {"mismatches": mismatches, "outcome": outcome})
