"""ngspice runs for the benches: one folder and one thread a run."""

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# ngspice prints these for a run that did not finish or did not parse
FATAL_PATTERNS = (
    r"^\s*Error[: ]",
    r"error: no such",
    r"Unknown subckt",
    r"could not find a valid modelname",
    r"timestep too small",
    r"doAnalyses: .*aborted",
    r"simulation\(s\) aborted",
    r"^(?!\s*Warning).*singular matrix",
    r"no such vector",
)


def spiceinit_text():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    osdi_dir = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI_MODELS:
        path = osdi_dir / name
        if not path.is_file():
            raise SimulationError(f"missing kit model {path}")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def run(deck, folder, name, niceness=0):
    """Write DECK as FOLDER/NAME.sp, run it in batch mode and return the log text.

    A positive niceness lowers the run's CPU priority, for sweeps that share
    the machine with a longer run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    log, _ = run_file(deck_path, folder, name, niceness)
    return log


def run_file(deck_path, folder, name, niceness=0):
    """Run the deck file DECK_PATH in FOLDER (its includes resolve there or beside the
    deck) and return the log text and the CPU seconds that ngspice used."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    log_path = folder / f"{name}.log"
    command = ["ngspice", "-b", str(Path(deck_path).resolve())]
    if niceness:
        command = ["nice", "-n", str(niceness)] + command
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = result.stdout
    log_path.write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {result.returncode}, see {log_path}")
    line = fatal_line(log)
    if line:
        raise SimulationError(f"{name}: {line} (see {log_path})")
    return log, cpu


def fatal_line(log):
    """First line of an ngspice log that marks a run as failed, or None.

    A singular matrix that ngspice reports as a warning and then clears by gmin
    stepping is not a failure; one that stops the analysis also prints an abort."""
    for pattern in FATAL_PATTERNS:
        hit = re.search(pattern, log, flags=re.MULTILINE | re.IGNORECASE)
        if hit:
            start = log.rfind("\n", 0, hit.start()) + 1
            return log[start:].splitlines()[0].strip()
    return None


def read_wrdata(path):
    """Read a file from wrdata with wr_singlescale and wr_vecnames set.

    Returns a dict of numpy arrays keyed by vector name, the scale as 'time'
    (or the first name ngspice wrote). Complex vectors are written as two
    columns under one name, so write real() and imag() as vectors of their own."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no waveform file {path}")
    with path.open() as handle:
        header = handle.readline().split()
        if not header:
            raise SimulationError(f"{path}: empty header")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise SimulationError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise SimulationError(f"{path}:{number}: not a number") from error
    if len(rows) < 2:
        raise SimulationError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: a sample is not finite")
    return {name: data[:, column] for column, name in enumerate(header)}


def measured(log, name):
    """Value of a .meas or echo line 'name = number' in an ngspice log; fails when absent."""
    hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, flags=re.MULTILINE)
    if not hits:
        raise SimulationError(f"measurement {name} missing from the log")
    return float(hits[-1])
