import json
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
         "range_edge_slow", "range_edge_fast", "strobe_high", "strobe_low", "strobe_midpoint", "strobe_half_period", "vref_offsets", "fifo_phase_sweep")


CHAINED = ("word_offsets", "bursts_every_alignment", "write_idle_read", "track_drift", "frozen_hold")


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

    runner = build(folder)
    simulate(runner, folder, "test_reset", module_folder=HERE)
    simulate(runner, folder, "test_logic", module_folder=HERE, testcase=only)

    # RESULTS
    # corner_typ records the cases that run after its training
    expected = [name for name in CASES if only is None or name in only
                or (name in CHAINED and "corner_typ" in only)]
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
