import json
import multiprocessing
import multiprocessing.connection
import os
import resource
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from altstrobe.train import build, simulate  # noqa: E402

CASES = ("corner_typ", "word_offsets", "bursts_every_alignment", "write_idle_read", "track_drift", "frozen_hold",
         "corner_slow", "corner_fast", "stressed_byte", "over_range_typ", "over_range_fast", "over_range_slow",
         "strobe_high", "strobe_low", "strobe_midpoint", "strobe_half_period", "vref_offsets", "fifo_phase_sweep",
         "lock_every_phase", "mode_partial_steps", "retrain_with_override", "reset_every_step", "range_edge_slow",
         "range_edge_fast")


# cocotb tests that record more cases than their own
CHAINED = {"corner_typ": ("word_offsets", "bursts_every_alignment", "write_idle_read", "track_drift", "frozen_hold"),
           "mode_partial_steps": ("retrain_with_override", "reset_every_step")}
SEQUENCE = ("lock_every_phase", "mode_partial_steps", "range_edge_slow", "range_edge_fast")  # longest first
PARALLEL = 3


def netlist_cells():
    """The bench has no analog cell; signoff's netlist for it must exist and hold no subcircuit."""
    name = os.environ.get("SIGNOFF_NETLIST")
    if not name:
        return 0
    text = Path(name).read_text()
    return sum(1 for line in text.splitlines() if line.lower().startswith(".subckt"))


def main(arguments):
    """With --only NAME,... the named cases alone run, and with --strict a miss exits 1 printing 'logic bench miss'."""
    only = arguments[arguments.index("--only") + 1].split(",") if "--only" in arguments else None
    strict = "--strict" in arguments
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
    recorded_by = {name: test for test, names in CHAINED.items() for name in names}
    unknown = [name for name in only or () if name not in CASES]
    if unknown:
        print(f"no case named {', '.join(unknown)}")
        return 2
    tests = {recorded_by.get(name, name) for name in (only or CASES)}
    expected = [name for name in CASES if recorded_by.get(name, name) in tests]

    # SIMULATIONS
    # test_logic runs as one simulation and each test of test_sequence as its own, longest first, at most
    # PARALLEL at a time. A simulation whose filter matches no test would end with no test run, so none is
    # started for a module with nothing selected.
    logic = None if only is None else sorted(test for test in tests if test not in SEQUENCE)
    jobs = [("test_sequence", [test], test) for test in SEQUENCE if test in tests]
    if logic is None or logic:
        jobs.insert(1, ("test_logic", logic, "test_logic"))
    runner = build(folder)
    simulate(runner, folder, "test_reset", module_folder=HERE)
    context = multiprocessing.get_context("fork")
    running, crashed = [], []
    while jobs or running:
        while jobs and len(running) < PARALLEL:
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
