import math
from dataclasses import dataclass, field

import numpy as np

from model.params import DAC_CODES, DESKEW_CODES, PERIOD_S, PI_CODES

DQ_LINES = 8
SAMPLERS = 2 * DQ_LINES + 2
DQS_MODES = ("toggle", "high", "low", "mid")
LOOKUP_STEP_S = 0.5e-12
SETTLED_V = 20e-6
DRIFT_REBUILD_S = 0.25e-12


@dataclass
class Codes:
    pi: int = 0  # binary
    dq_deskew: list = field(default_factory=lambda: [16] * DQ_LINES)
    edge_deskew: int = 16
    vref_a: list = field(default_factory=lambda: [32] * DQ_LINES)
    vref_b: list = field(default_factory=lambda: [32] * DQ_LINES)

    def check(self):
        _code("pi", self.pi, PI_CODES)
        _code("edge_deskew", self.edge_deskew, DESKEW_CODES)
        for name, limit in (("dq_deskew", DESKEW_CODES), ("vref_a", DAC_CODES), ("vref_b", DAC_CODES)):
            values = getattr(self, name)
            if len(values) != DQ_LINES:
                raise ValueError(f"{name} has {len(values)} codes, not {DQ_LINES}")
            for value in values:
                _code(name, value, limit)

    def copy(self):
        return Codes(pi=int(self.pi), dq_deskew=[int(value) for value in self.dq_deskew],
                     edge_deskew=int(self.edge_deskew), vref_a=[int(value) for value in self.vref_a],
                     vref_b=[int(value) for value in self.vref_b])


@dataclass
class Scenario:
    skew_s: list = field(default_factory=lambda: [0.0] * DQ_LINES)
    common_offset_s: float = 0.0  # DQ after DQS
    duty_error: list = field(default_factory=lambda: [0.0] * DQ_LINES)  # even UIs (1 + e) UI long, odd (1 - e)
    dqs_duty: float = 0.5  # share of DQS held in the UIs that start at even indices
    dqs_mode: str = "toggle"
    sampler_offset_v: list = field(default_factory=lambda: [0.0] * SAMPLERS)
    drift_s_per_period: float = 0.0
    dqs_offset_s: float = 0.0  # DQS after its nominal launch
    noise: bool = True

    def check(self):
        if len(self.skew_s) != DQ_LINES or len(self.duty_error) != DQ_LINES:
            raise ValueError(f"skew_s and duty_error need {DQ_LINES} entries")
        if len(self.sampler_offset_v) != SAMPLERS:
            raise ValueError(f"sampler_offset_v needs {SAMPLERS} entries")
        if self.dqs_mode not in DQS_MODES:
            raise ValueError(f"dqs_mode must be one of {', '.join(DQS_MODES)}, not {self.dqs_mode!r}")
        if not 0.3 < self.dqs_duty < 0.7:
            raise ValueError(f"dqs_duty {self.dqs_duty} lies outside 0.3 to 0.7")
        if any(abs(value) >= 0.5 for value in self.duty_error):
            raise ValueError("a duty error reaches half a UI")
        values = list(self.skew_s) + list(self.duty_error) + list(self.sampler_offset_v)
        values += [self.common_offset_s, self.drift_s_per_period, self.dqs_duty, self.dqs_offset_s]
        if not all(math.isfinite(value) for value in values):
            raise ValueError("a scenario value is not finite")


def _code(name, value, limit):
    if int(value) != value or not 0 <= value < limit:
        raise ValueError(f"{name} code {value!r} lies outside 0 to {limit - 1}")


def _bits(name, bits, shape):
    bits = np.asarray(bits)
    if bits.shape != shape:
        raise ValueError(f"{name} has shape {bits.shape}, not {shape}")
    if np.any((bits != 0) & (bits != 1)):
        raise ValueError(f"{name} holds a value other than 0 and 1")
    return bits.astype(float)


class ByteLane:
    """The read byte at its sampler decisions: eight DQ and one DQS through the channel.

    Each pad is the superposition of its own step response and its two
    neighbours' crosstalk over every UI boundary held. The outer lines' outer
    neighbours carry random data of their own. unwrapped_pi counts the PI code
    over whole turns, so a forward turn moves every clock a period later; a
    caller that models the dividers may take 64 off it and drop a period itself.
    The decisions a call returns are those of the periods latency_periods
    before its own, so that no instant needs a UI that is not launched yet.
    A caller that compares lanes built with different skews can hold
    latency_periods at the largest of theirs, so that their decisions line up."""

    def __init__(self, params, scenario, seed=1, latency_periods=None):
        scenario.check()
        self.params = params
        self.scenario = scenario
        self.random = np.random.default_rng(seed)
        self.ui = params.ui_s

        # step tables, resampled finely enough to look up without interpolating
        stored = np.arange(len(params.victim_step_v)) * params.response_step_s
        fine = np.arange(0.0, stored[-1] + LOOKUP_STEP_S / 2, LOOKUP_STEP_S)
        tables = [np.interp(fine, stored, np.asarray(values, dtype=float))
                  for values in (params.victim_step_v, params.left_step_v, params.right_step_v)]

        # tails cut once every table has settled, to keep the history short
        moving = np.zeros(fine.size, dtype=bool)
        for table in tables:
            moving |= np.abs(table - table[-1]) > SETTLED_V
        last = min(int(np.flatnonzero(moving)[-1]) + 2, fine.size) if moving.any() else 2
        tables = [table[:last] for table in tables]
        self.table_size = last
        self.table = np.concatenate(tables + [np.zeros(last)])
        self.history = int(math.ceil((fine[last - 1] + 2 * PERIOD_S) / self.ui)) + 2
        self.swing = params.swing_v

        # lines: outer neighbour, DQ0..DQ7, outer neighbour, DQS, a quiet line
        self.lines = DQ_LINES + 4
        strobe, quiet = DQ_LINES + 2, DQ_LINES + 3
        victims = np.r_[1:DQ_LINES + 1, strobe]
        left = np.r_[0:DQ_LINES, quiet]
        right = np.r_[2:DQ_LINES + 2, quiet]
        self.sources = np.concatenate((victims, left, right))
        self.rows = np.tile(np.arange(DQ_LINES + 1), 3)
        kind = np.repeat(np.arange(3), DQ_LINES + 1)
        kind[[2 * (DQ_LINES + 1) - 1, 3 * (DQ_LINES + 1) - 1]] = 3
        self.table_offset = kind * self.table_size
        ends = np.append([table[-1] for table in tables], 0.0)
        self.source_end = ends[kind]

        # launch offsets of each line's UI boundaries
        self.line_skew = np.zeros(self.lines)
        self.line_skew[1:DQ_LINES + 1] = np.asarray(scenario.skew_s) + scenario.common_offset_s
        self.line_skew[strobe] = scenario.dqs_offset_s
        self.odd_shift = np.zeros(self.lines)
        self.odd_shift[1:DQ_LINES + 1] = np.asarray(scenario.duty_error) * self.ui
        self.odd_shift[strobe] = (2 * scenario.dqs_duty - 1) * self.ui
        self.offset = np.asarray(scenario.sampler_offset_v, dtype=float).reshape(DQ_LINES + 1, 2)
        self.midpoint_level = (params.midpoint_v - params.low_v) / self.swing

        # held UIs, filled on the first call
        self.changes = None
        self.settled = None
        self.held_changes = None
        self.held_settled = None
        self.ui_count = 0
        self.period_count = 0
        self.weights = {}
        self.drift_built = 0.0

        # Decisions come out this many periods late, so that the latest sampling instant
        # of any code never needs a UI that the call has not launched.
        first_response = fine[np.flatnonzero(np.abs(tables[0]) > SETTLED_V)[0]]
        latest = max(max(params.data_phase_s) + max(params.deskew_s) + params.data_duty * PERIOD_S,
                     max(params.edge_phase_s) + max(params.edge_deskew_s) + params.edge_duty * PERIOD_S)
        earliest = min(0.0, float(np.min(self.line_skew)), float(np.min(self.line_skew + self.odd_shift)))
        excess = latest - (first_response + params.launch_s + earliest + PERIOD_S)
        self.latency_periods = 0 if excess < 0 else int(excess // PERIOD_S) + 1
        if latency_periods is not None:
            if latency_periods < self.latency_periods:
                raise ValueError(f"latency of {latency_periods} periods is below the {self.latency_periods} "
                                 "that this scenario needs")
            # every extra period of latency reaches two UIs further back
            self.history += 2 * (int(latency_periods) - self.latency_periods)
            self.latency_periods = int(latency_periods)

        self.unwrapped_pi = 0
        self.pending = Codes()
        self.apply_codes()

    # CODES
    def set_codes(self, codes):
        """Codes for the next call of step."""
        codes.check()
        self.pending = codes.copy()
        self.changed = True

    def apply_codes(self):
        params = self.params
        # the PI takes the short way round, so the clock edges move and never jump a period
        move = (self.pending.pi - self.unwrapped_pi + PI_CODES // 2) % PI_CODES - PI_CODES // 2
        self.unwrapped_pi += move
        self.codes = self.pending
        turns, code = divmod(self.unwrapped_pi, PI_CODES)
        deskew, edge_deskew = np.asarray(params.deskew_s), np.asarray(params.edge_deskew_s)

        # sampling instants in the period, rising then falling
        clock = np.empty((DQ_LINES + 1, 2))
        clock[:DQ_LINES, 0] = params.data_phase_s[code] + deskew[self.codes.dq_deskew]
        clock[:DQ_LINES, 1] = clock[:DQ_LINES, 0] + params.data_duty * PERIOD_S
        clock[DQ_LINES, 0] = params.edge_phase_s[code] + edge_deskew[self.codes.edge_deskew]
        clock[DQ_LINES, 1] = clock[DQ_LINES, 0] + params.edge_duty * PERIOD_S
        self.clock = clock + turns * PERIOD_S

        dac = np.asarray(params.dac_v)
        threshold = np.empty((DQ_LINES + 1, 2))
        threshold[:DQ_LINES, 0] = dac[self.codes.vref_a]
        threshold[:DQ_LINES, 1] = dac[self.codes.vref_b]
        threshold[DQ_LINES] = params.strobe_reference_v
        self.threshold = threshold + self.offset
        self.weights = {}
        self.changed = False

    # LANE
    def step(self, dq_bits, dqs_bits, dram_on=True):
        """Launch 2N UIs and return the decisions of the N periods that follow the last call's."""
        dq_bits = np.asarray(dq_bits)
        if dq_bits.ndim != 2 or dq_bits.shape[0] != DQ_LINES or dq_bits.shape[1] % 2 or dq_bits.shape[1] == 0:
            raise ValueError(f"dq_bits must have shape ({DQ_LINES}, 2N), not {dq_bits.shape}")
        count = dq_bits.shape[1]
        dq = _bits("dq_bits", dq_bits, (DQ_LINES, count))
        dqs = _bits("dqs_bits", dqs_bits, (count,))
        if self.changed:
            self.apply_codes()
        self._launch(dq, dqs, dram_on)

        drift = self.scenario.drift_s_per_period * self.ui_count / 2
        if abs(drift - self.drift_built) > DRIFT_REBUILD_S:
            self.weights = {}
        if count not in self.weights:
            self.drift_built = drift
            self.weights[count] = self._weights(count)
        table = self.weights[count]

        # pad voltage at each sampling instant, and its slope for the jitter
        changes = self.held_changes[self.sources]
        parts = np.matmul(table, changes[:, :, None])[:, :, 0]
        rows = DQ_LINES + 1
        parts = parts.reshape(3, rows, 2, count).sum(axis=0)
        pad = parts[:, 0] + self.params.low_v
        pad += (self.held_settled[self.sources] * self.source_end).reshape(3, rows).sum(axis=0)[:, None]
        if self.scenario.noise:
            noise = self.random.normal(0.0, 1.0, (2, rows, count))
            pad += parts[:, 1] * noise[0] * self.params.jitter_rms_s + noise[1] * self.params.noise_rms_v

        decisions = pad.reshape(rows, count // 2, 2) > self.threshold[:, None, :]
        decisions = decisions.reshape(rows, count).astype(int)
        self.period_count += count // 2
        return decisions[:DQ_LINES], decisions[DQ_LINES]

    def _launch(self, dq, dqs, dram_on):
        count = dq.shape[1]
        new = np.zeros((self.lines, count))
        strobe = DQ_LINES + 2
        if dram_on:
            new[1:DQ_LINES + 1] = dq
            new[[0, DQ_LINES + 1]] = self.random.integers(0, 2, (2, count))
        else:
            new[:DQ_LINES + 2] = self.midpoint_level
        mode = self.scenario.dqs_mode
        if mode == "high":
            new[strobe] = 1.0
        elif mode == "low":
            new[strobe] = 0.0
        elif mode == "mid" or not dram_on:
            new[strobe] = self.midpoint_level
        else:
            new[strobe] = dqs

        # the lines rest at their first level before the first call
        if self.changes is None:
            self.changes = np.zeros((self.lines, self.history))
            self.settled = new[:, 0].copy()
            self.last_level = new[:, 0].copy()

        # held window: the UIs before this call, then this call's
        fresh = np.diff(new, axis=1, prepend=self.last_level[:, None])
        self.last_level = new[:, -1].copy()
        self.held_settled = self.settled
        self.held_changes = np.concatenate((self.changes, fresh), axis=1)
        self.settled = self.settled + self.held_changes[:, :count].sum(axis=1)
        self.changes = self.held_changes[:, count:]
        self.ui_count += count

    def _weights(self, count):
        """Step response of every held UI boundary at every sampling instant of a call, and its slope."""
        held = self.held_changes.shape[1]
        first = self.ui_count - held
        index = first + np.arange(held)
        starts = self.params.launch_s + index * (self.ui + self.scenario.drift_s_per_period / 2)
        starts = starts[None, :] + self.line_skew[:, None] + self.odd_shift[:, None] * (index % 2)[None, :]

        periods = (self.period_count - self.latency_periods + np.arange(count // 2)) * PERIOD_S
        instants = (periods[None, :, None] + self.clock[:, None, :]).reshape(DQ_LINES + 1, count)
        delay = instants[self.rows][:, :, None] - starts[self.sources][:, None, :]
        position = np.clip(np.rint(delay / LOOKUP_STEP_S).astype(np.intp), 1, self.table_size - 2)
        position += self.table_offset[:, None, None]
        weights = self.table[position]
        slopes = (self.table[position + 1] - self.table[position - 1]) / (2 * LOOKUP_STEP_S)
        return np.concatenate((weights, slopes), axis=1)
