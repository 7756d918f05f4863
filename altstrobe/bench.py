import os
import resource
from dataclasses import dataclass
from pathlib import Path

from altstrobe.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# LINK
UI = 625e-12
BIT_RATE = 1 / UI
CK_PERIOD = 2 * UI
PI_CODES = 64

# BENCH TIMING, as the lane decks and the model's block runs place their stimuli
CLOCK_EDGE = 40e-12
CONTROL_SOURCE_OHM = 1000
DRAM_EDGE = 80e-12
RESET_RELEASE = 2.0e-9
PH0_DELAY = 0.3e-9
READ_DATA_START = 1.0e-9

# SOLVER
SOLVER_FAILURES = ("operating point could not be simulated", "timestep too small")

# ngspice runs at once after the codes are found
WORKERS_VARIABLE = "ALTSTROBE_WORKERS"


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path


def signoff_corner(what="the lane"):
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        name = os.environ.get("SIGNOFF_CORNER", "unnamed")
    except KeyError as error:
        raise SimulationError(f"{error.args[0]} is not set; run {what} through signoff") from error
    return Corner(name=name, vdd=vdd, header=header, netlist=netlist, folder=folder)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def with_klu(run_once, folder, name):
    """Run once with KLU and, when the solver fails, once more with Sparse.

    KLU cut the factor and solve time of the lane decks about fourfold against ngspice's
    default Sparse 1.3, with the same time points, but some operating points fail under it. A failed
    operating point or time step is run again with Sparse, and any other failure stands.
    Returns the result and the CPU seconds of both attempts."""
    before = children_cpu()
    try:
        return run_once(True), children_cpu() - before
    except SimulationError:
        log_path = Path(folder) / f"{name}.log"
        log = log_path.read_text().lower() if log_path.is_file() else ""
        if not any(text in log for text in SOLVER_FAILURES):
            raise
        log_path.replace(log_path.with_suffix(".klu.log"))
    print(f"note: {name}: the solver failed under KLU (see {name}.klu.log), so the run was repeated with Sparse")
    return run_once(False), children_cpu() - before


def worker_count():
    text = os.environ.get(WORKERS_VARIABLE, "3")
    if not text.isdigit() or int(text) < 1:
        raise SimulationError(f"{WORKERS_VARIABLE} must be a whole number from 1, not {text!r}")
    return int(text)
