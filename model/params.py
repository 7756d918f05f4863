import json
import math
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import numpy as np

UI_S = 625e-12
PERIOD_S = 2 * UI_S
PI_CODES = 64
DESKEW_CODES = 32
DAC_CODES = 64
RESPONSE_STEP_S = 2e-12
RESPONSE_LENGTH_S = 12e-9

# Random jitter and voltage noise are stated, not measured, because ngspice's
# devices are silent in transient. 2 ps rms is the budget's figure for the PI,
# clock path and DRAM output together. 1 mV rms is the StrongARM pair's kT/C noise
# on about 20 fF (0.45 mV) doubled for supply and reference noise.
JITTER_RMS_S = 2e-12
NOISE_RMS_V = 1e-3


@dataclass
class Parameters:
    corner: str
    vdd_v: float
    low_v: float  # pad level with every bit low, DRAM driving
    midpoint_v: float  # pad with the DRAM off, termination on
    launch_s: float  # DRAM launch of UI 0 after the rising edge of ph0
    victim_step_v: list  # pad response to one line rising, from the launch
    left_step_v: list  # victim pad response to its left neighbour rising
    right_step_v: list
    data_phase_s: list  # rising edge of the data clock after ph0, deskew code 0, by PI code
    edge_phase_s: list  # rising edge of the edge clock after ph0, deskew code 0, by PI code
    data_duty: float  # high share of the data clock
    edge_duty: float
    deskew_s: list  # delay the data line adds over its code 0, by code
    edge_deskew_s: list  # the same for the edge line
    dac_v: list  # reference DAC output by code
    strobe_reference_v: float
    jitter_rms_s: float = JITTER_RMS_S
    noise_rms_v: float = NOISE_RMS_V
    response_step_s: float = RESPONSE_STEP_S
    ui_s: float = UI_S
    figures: dict = field(default_factory=dict)  # block figures printed with the model

    def __post_init__(self):
        self.check()

    # CHECKS
    def check(self):
        lengths = {"data_phase_s": PI_CODES, "edge_phase_s": PI_CODES, "deskew_s": DESKEW_CODES,
                   "edge_deskew_s": DESKEW_CODES, "dac_v": DAC_CODES}
        for name, length in lengths.items():
            values = getattr(self, name)
            if len(values) != length:
                raise ValueError(f"{name} has {len(values)} entries, not {length}")
        responses = [self.victim_step_v, self.left_step_v, self.right_step_v]
        if len({len(values) for values in responses}) != 1 or len(self.victim_step_v) < 2:
            raise ValueError("step responses must have one common length of two samples or more")
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, float) and not math.isfinite(value):
                raise ValueError(f"{item.name} is not finite")
            if isinstance(value, list) and not np.all(np.isfinite(np.asarray(value, dtype=float))):
                raise ValueError(f"{item.name} holds a value that is not finite")
        if self.swing_v <= 0:
            raise ValueError(f"the victim's step settles at {self.swing_v:.4g} V, not above its start")
        if not 0.3 < self.data_duty < 0.7 or not 0.3 < self.edge_duty < 0.7:
            raise ValueError("a clock duty lies outside 0.3 to 0.7")
        for name in ("deskew_s", "edge_deskew_s"):
            table = getattr(self, name)
            if np.any(np.diff(table) < 0):
                raise ValueError(f"{name} is not monotonic")
            if table[0] != 0:
                raise ValueError(f"{name} must start at 0 for code 0")

    # DERIVED
    @property
    def swing_v(self):
        return float(self.victim_step_v[-1])

    @property
    def high_v(self):
        return self.low_v + self.swing_v

    @property
    def dac_step_v(self):
        return (self.dac_v[-1] - self.dac_v[0]) / (DAC_CODES - 1)

    @property
    def deskew_step_s(self):
        return self.deskew_s[-1] / (DESKEW_CODES - 1)

    # FILES
    def to_json(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        data = json.loads(Path(path).read_text())
        names = {item.name for item in fields(cls)}
        unknown = set(data) - names
        if unknown:
            raise ValueError(f"unknown parameter {', '.join(sorted(unknown))} in {path}")
        return cls(**data)

    # TYPED-IN CORNERS
    @classmethod
    def nominal(cls, name):
        """Parameters typed in from the schematic figures of the last landed lane and blocks."""
        if name not in NOMINAL:
            raise ValueError(f"no nominal corner {name!r}, only {', '.join(NOMINAL)}")
        corner = NOMINAL[name]
        vdd = corner["vdd_v"]

        # pad levels from the DRAM's 40 ohm against the termination
        termination, midpoint = corner["termination_ohm"], corner["midpoint_v"]
        low = midpoint * DRAM_OHM / (DRAM_OHM + termination)
        high = midpoint + (vdd - midpoint) * termination / (DRAM_OHM + termination)
        victim, crosstalk = nominal_steps(high - low)

        # clocks: a linear PI with a periodic INL of the measured size
        codes = np.arange(PI_CODES)
        inl = corner["pi_inl_deg"] / 360 * PERIOD_S
        pi = codes * PERIOD_S / PI_CODES + inl * np.sin(2 * np.pi * codes / 16)
        data_phase = corner["clock_path_s"] + corner["deskew_zero_s"] + pi
        edge_phase = data_phase - PERIOD_S / 4 + corner["edge_to_data_s"]

        # deskew steps alternate between the smallest and largest measured
        small, large = corner["deskew_step_s"]
        steps = np.where(np.arange(DESKEW_CODES - 1) % 2 == 0, small, large)
        deskew = np.concatenate(([0.0], np.cumsum(steps)))

        dac = corner["dac_zero_v"] + corner["dac_step_v"] * np.arange(DAC_CODES)
        return cls(
            corner=name, vdd_v=vdd, low_v=low, midpoint_v=midpoint, launch_s=LANE_LAUNCH_S,
            victim_step_v=victim.tolist(), left_step_v=crosstalk.tolist(), right_step_v=crosstalk.tolist(),
            data_phase_s=data_phase.tolist(), edge_phase_s=edge_phase.tolist(),
            data_duty=corner["clock_duty"], edge_duty=corner["clock_duty"],
            deskew_s=deskew.tolist(), edge_deskew_s=deskew.tolist(), dac_v=dac.tolist(), strobe_reference_v=vdd / 2,
        )


# NOMINAL CORNERS
DRAM_OHM = 40.0
# the landed schematic lane's read started DRAM bits 8 ns in, with ph0 rising at 0.3 ns
LANE_LAUNCH_S = (8.0e-9 - 0.3e-9) % PERIOD_S

NOMINAL = {
    "typ": {"vdd_v": 1.20, "termination_ohm": 61.3, "midpoint_v": 0.599, "pi_inl_deg": 4.47,
            "clock_path_s": 150e-12, "deskew_zero_s": 366e-12, "edge_to_data_s": 6e-12,
            "deskew_step_s": (12.2e-12, 13.3e-12), "dac_zero_v": 0.417, "dac_step_v": 5.71e-3, "clock_duty": 0.496},
    "slow": {"vdd_v": 1.14, "termination_ohm": 72.1, "midpoint_v": 0.571, "pi_inl_deg": 4.37,
             "clock_path_s": 210e-12, "deskew_zero_s": 524e-12, "edge_to_data_s": 6e-12,
             "deskew_step_s": (19.2e-12, 21.1e-12), "dac_zero_v": 0.396, "dac_step_v": 5.43e-3, "clock_duty": 0.495},
    "fast": {"vdd_v": 1.26, "termination_ohm": 53.7, "midpoint_v": 0.637, "pi_inl_deg": 6.70,
             "clock_path_s": 110e-12, "deskew_zero_s": 261e-12, "edge_to_data_s": 4e-12,
             "deskew_step_s": (7.7e-12, 8.4e-12), "dac_zero_v": 0.438, "dac_step_v": 6.00e-3, "clock_duty": 0.500},
}

# Shape of the typed-in step: 0.86 ns of flight, a fast part for the driver,
# pad and line, and a slow part for skin and dielectric loss, sized to give the
# schematic read eye (about 0.93 UI and 0.58 of the swing at typ).
NOMINAL_FLIGHT_S = 0.86e-9
NOMINAL_FAST_S = 45e-12
NOMINAL_SLOW_S = 450e-12
NOMINAL_SLOW_SHARE = 0.2
NOMINAL_FEXT = -0.03  # inductive coupling dominates, so far-end crosstalk is negative
NOMINAL_FEXT_WIDTH_S = 45e-12


def nominal_steps(swing):
    time = np.arange(0.0, RESPONSE_LENGTH_S, RESPONSE_STEP_S)
    after = np.clip(time - NOMINAL_FLIGHT_S, 0.0, None)
    shape = (1 - NOMINAL_SLOW_SHARE) * (1 - np.exp(-after / NOMINAL_FAST_S))
    shape += NOMINAL_SLOW_SHARE * (1 - np.exp(-after / NOMINAL_SLOW_S))
    shape /= shape[-1]
    centre = NOMINAL_FLIGHT_S + NOMINAL_FAST_S
    crosstalk = NOMINAL_FEXT * swing * np.exp(-0.5 * ((time - centre) / NOMINAL_FEXT_WIDTH_S) ** 2)
    return swing * shape, crosstalk
