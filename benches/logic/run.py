import json
import multiprocessing
import multiprocessing.connection
import os
import resource
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from altstrobe.train import build, simulate  # noqa: E402

# cocotb tests and the cases each records, in the order of the printout
RECORDS = {
    "corner_typ": ("corner_typ", "bursts_after_training", "word_offsets", "bursts_every_alignment",
                   "write_idle_read", "write_oe", "monitor_mode", "counts_in_windows", "track_drift", "frozen_hold"),
    "corner_slow": ("corner_slow",),
    "corner_fast": ("corner_fast",),
    "stressed_byte": ("stressed_byte",),
    "stressed_quiet_strobe": ("stressed_quiet_strobe",),
    "outlier_early_slow": ("outlier_early_slow",),
    "outlier_late_slow": ("outlier_late_slow",),
    "outlier_early_fast": ("outlier_early_fast",),
    "outlier_late_fast": ("outlier_late_fast",),
    "common_offset_fast_8p0": ("common_offset_fast_8p0",),
    "common_offset_fast_7p4": ("common_offset_fast_7p4",),
    "over_range_typ": ("over_range_typ",),
    "over_range_fast": ("over_range_fast",),
    "over_range_slow": ("over_range_slow",),
    "strobe_high": ("strobe_high",),
    "strobe_low": ("strobe_low",),
    "strobe_midpoint": ("strobe_midpoint",),
    "strobe_half_period": ("strobe_half_period",),
    "vref_offsets": ("vref_offsets", "vref_flags_cleared", "writes_refused"),
    "fifo_phase_sweep": ("fifo_phase_sweep",),
    "fifo_phase_range": ("fifo_phase_range",),
    "lock_every_phase": ("lock_every_phase",),
    "mode_partial_steps": ("mode_partial_steps", "retrain_with_override", "reset_every_step"),
    "failed_training_restores": ("failed_training_restores", "timeout_flag", "centring_alone"),
    "range_edge_slow": ("range_edge_slow",),
    "range_edge_fast": ("range_edge_fast",),
    "range_edge_slow_late_starts": ("range_edge_slow_late_starts",),
    "range_edge_slow_early_starts": ("range_edge_slow_early_starts",),
}
CASES = tuple(name for names in RECORDS.values() for name in names)

# Simulations, longest first: the sixteen-start sweeps and the lock sweep run alone, the short trainings
# share a simulation so that each does not pay its own start-up.
SIMULATIONS = (
    ("test_sequence", ("range_edge_slow_late_starts",)),
    ("test_sequence", ("range_edge_slow_early_starts",)),
    ("test_sequence", ("lock_every_phase",)),
    ("test_sequence", ("mode_partial_steps",)),
    ("test_sequence", ("failed_training_restores",)),
    ("test_logic", ("corner_typ",)),
    ("test_sequence", ("range_edge_slow",)),
    ("test_sequence", ("range_edge_fast",)),
    ("test_logic", ("corner_slow", "corner_fast", "stressed_byte", "stressed_quiet_strobe")),
    ("test_logic", ("outlier_early_slow", "outlier_late_slow", "outlier_early_fast", "outlier_late_fast")),
    ("test_logic", ("common_offset_fast_8p0", "common_offset_fast_7p4", "over_range_typ", "over_range_fast",
                    "over_range_slow")),
    ("test_logic", ("strobe_high", "strobe_low", "strobe_midpoint", "strobe_half_period", "vref_offsets",
                    "fifo_phase_sweep", "fifo_phase_range")),
)
PARALLEL = 3


def netlist_cells():
    """The bench has no analog cell; signoff's netlist for it must exist and hold no subcircuit."""
    name = os.environ.get("SIGNOFF_NETLIST")
    if not name:
        return 0
    text = Path(name).read_text()
    return sum(1 for line in text.splitlines() if line.lower().startswith(".subckt"))


def simulations_for(tests):
    """The simulations that run the chosen cocotb tests, each named after its first test."""
    chosen = []
    for module, names in SIMULATIONS:
        selected = [name for name in names if name in tests]
        if selected:
            chosen.append((module, selected, selected[0]))
    return chosen


def test_seconds(folder, name):
    path = folder / f"{name}.xml"
    if not path.exists():
        return {}
    return {case.get("name"): float(case.get("time", 0)) for case in ElementTree.parse(path).iter("testcase")}


def main(arguments):
    """With --only NAME,... the named cases alone run, --jobs N runs N simulations at a time (at most 3), and
    with --strict a miss exits 1 printing 'logic bench miss'."""
    only = arguments[arguments.index("--only") + 1].split(",") if "--only" in arguments else None
    parallel = int(arguments[arguments.index("--jobs") + 1]) if "--jobs" in arguments else PARALLEL
    strict = "--strict" in arguments
    if not 1 <= parallel <= PARALLEL:
        print(f"--jobs takes 1 to {PARALLEL}, not {parallel}")
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cells = netlist_cells()
    if cells:
        print(f"the logic bench takes no cell, but the netlist holds {cells} subcircuits")
        return 2
    for old in list(folder.glob("cases/*.json")) + [folder / "reset.json"]:
        if old.exists():
            old.unlink()

    # TESTS TO RUN
    recorded_by = {name: test for test, names in RECORDS.items() for name in names}
    unknown = [name for name in only or () if name not in CASES]
    if unknown:
        print(f"no case named {', '.join(unknown)}")
        return 2
    tests = {recorded_by[name] for name in (only or CASES)}
    expected = [name for name in CASES if recorded_by[name] in tests]

    # SIMULATIONS
    jobs = simulations_for(tests)
    runner = build(folder)
    simulate(runner, folder, "test_reset", module_folder=HERE)
    context = multiprocessing.get_context("fork")
    running, crashed = [], []
    while jobs or running:
        while jobs and len(running) < parallel:
            module, names, name = jobs.pop(0)
            process = context.Process(target=simulate, args=(runner, folder, module),
                                      kwargs={"module_folder": HERE, "testcase": names, "name": name})
            process.start()
            running.append((name, process))
        multiprocessing.connection.wait([process.sentinel for _, process in running])
        for name, process in [job for job in running if not job[1].is_alive()]:
            process.join()
            running.remove((name, process))
            if process.exitcode != 0:
                crashed.append(name)
    if crashed:
        raise RuntimeError(f"logic bench simulation failed: {', '.join(crashed)}")

    # RESULTS
    failures = 0
    seconds = {}
    for _, names, name in simulations_for(tests):
        seconds.update(test_seconds(folder, name))
    for name in expected:
        path = folder / "cases" / f"{name}.json"
        if not path.exists():
            print(f"case {name}: no result written")
            return 2
        case = json.loads(path.read_text())
        verdict = "pass" if case["passed"] else "MISS"
        failures += 0 if case["passed"] else 1
        print(f"case {name}: {verdict}")
        for text, ok in case["checks"]:
            print(f"    {'ok  ' if ok else 'FAIL'} {text}")
        for key, value in case["figures"].items():
            print(f"    {key}: {json.dumps(value)}")
    print("simulated test wall seconds: " + ", ".join(f"{name} {value:.0f}" for name, value in seconds.items()))
    reset = json.loads((folder / "reset.json").read_text())
    print(f"reset test: outputs with x or z after reset: {', '.join(reset['unknown']) or 'none'}")
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench CPU seconds: {sum(usage.ru_utime + usage.ru_stime for usage in used):.0f}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {len(reset['unknown'])}")
    if strict and (failures or reset["unknown"]):
        print("logic bench miss")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
