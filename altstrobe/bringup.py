import os
import re
import sys

from altstrobe import lane
from altstrobe.spice import SimulationError

STAND_INS = lane.ROOT / "benches" / "parts" / "behavioural"


def chosen_leaves(text):
    text = text.strip()
    if text == "all":
        return lane.LEAVES
    chosen = tuple(name for name in text.split(",") if name)
    if not chosen:
        raise SimulationError(f"{lane.BEHAVIOURAL_VARIABLE} names no leaf block")
    unknown = set(chosen) - set(lane.LEAVES)
    if unknown:
        raise SimulationError(f"no leaf block named {', '.join(sorted(unknown))}")
    return chosen


def stand_in_netlist(netlist_text, leaves):
    """The cells' netlist with the named leaves' subcircuits swapped for their stand-ins."""
    text = netlist_text
    for name in leaves:
        pattern = re.compile(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n", re.MULTILINE | re.DOTALL | re.IGNORECASE)
        text, count = pattern.subn("", text)
        if count != 1:
            raise SimulationError(f"the netlist holds {count} subcircuits named {name}")
        text += "\n" + (STAND_INS / f"{name}.spice").read_text()
    return text


# Run by `make lane-behavioural` through benches/bringup.toml, which lies outside signoff/
# so that no sign-off run reaches it. The prefix bringup_ keeps every row off these figures.
def main():
    corner = lane.signoff_corner()
    leaves = chosen_leaves(os.environ.get(lane.BEHAVIOURAL_VARIABLE, "all"))
    corner.folder.mkdir(parents=True, exist_ok=True)
    path = corner.folder / "cells_with_stand_ins.spice"
    path.write_text(stand_in_netlist(corner.netlist.read_text(), leaves))
    corner.netlist = path
    print(f"note: bench stand-ins in place of {', '.join(leaves)}")
    for name, value in lane.run_lane(corner).items():
        print(f"bringup_{name} = {value:.4g}" if isinstance(value, float) else f"bringup_{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"bring-up failed: {error}", file=sys.stderr)
        sys.exit(1)
