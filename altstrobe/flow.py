import re
import sys
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "altstrobe"
TOP = "altstrobe_top"
VARIANT = "base"
SYNTH_LOGS = ("1_1_yosys_canonicalize", "1_2_yosys", "1_synth")

# The kit's flip-flops are the dfrbp family and the scan flops sdfbbp and sdfrbp.
FLOP = re.compile(r"sg13g2_s?df\w+")

ERROR = re.compile(r"^(ERROR|\[ERROR)")
TIME = re.compile(r"Elapsed time: \S+\[h:\]min:sec\. CPU time: user ([\d.]+) sys ([\d.]+)")

# SYNTH_STAT LINES
HEADING = re.compile(r"\d+\. Printing statistics\.")
MODULE = re.compile(r"=== (\S+) ===")
LEGEND = re.compile(r"\+-+Local Count, excluding submodules\.|\|\s+\+-Local Area, excluding submodules\.|\|\s+\|")
NET_COUNT = re.compile(r"\d+\s+-\s+(wires|wire bits|public wires|public wire bits|ports|port bits)")
CELL_TOTAL = re.compile(r"(\d+)\s+\S+\s+cells")
CELL = re.compile(r"(\d+)\s+[\d.E+-]+\s+(sg13g2_\w+)")
CHIP_AREA = re.compile(r"Chip area for module '\\?(\S+)': ([\d.]+)")
SEQUENTIAL = re.compile(r"of which used for sequential elements: [\d.]+ \([\d.]+%\)")


class FlowError(Exception):
    pass


def stage_folders(work):
    work = Path(work)
    return {kind: work / kind / PLATFORM / DESIGN / VARIANT for kind in ("logs", "reports", "results")}


def read_text(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def read_stat(text):
    """Cells, flip-flops and area in um2 from Yosys's stat report of the flat top."""
    modules, cells, total, area = [], {}, None, None
    for line in text.splitlines():
        line = line.strip()
        if not line or HEADING.fullmatch(line) or LEGEND.fullmatch(line) or NET_COUNT.fullmatch(line) \
                or SEQUENTIAL.fullmatch(line):
            continue
        if match := MODULE.fullmatch(line):
            modules.append(match.group(1))
        elif match := CELL_TOTAL.fullmatch(line):
            total = int(match.group(1))
        elif match := CELL.fullmatch(line):
            cells[match.group(2)] = int(match.group(1))
        elif match := CHIP_AREA.fullmatch(line):
            if match.group(1) != TOP:
                raise FlowError(f"synth_stat.txt gives the area of {match.group(1)}, not {TOP}")
            area = float(match.group(2))
        else:
            raise FlowError(f"synth_stat.txt: unparsed line '{line}'")

    if modules != [TOP]:
        raise FlowError(f"synth_stat.txt holds modules {modules}, not the flat {TOP} alone")
    if total is None or area is None:
        raise FlowError("synth_stat.txt has no cell count or no chip area")
    if sum(cells.values()) != total:
        raise FlowError(f"synth_stat.txt lists {sum(cells.values())} cells by type against a total of {total}")
    flops = sum(count for name, count in cells.items() if FLOP.fullmatch(name))
    if not (total and flops and area):
        raise FlowError(f"synth_stat.txt reads {total} cells, {flops} flops and {area} um2")
    return {"cells": total, "flops": flops, "area_um2": area}


def read_cpu(text, name):
    """CPU seconds of one stage log, which must end in the flow's time line and hold no error."""
    for line in text.splitlines():
        if ERROR.match(line.strip()):
            raise FlowError(f"{name}: {line.strip()}")
    times = TIME.findall(text)
    if len(times) != 1:
        raise FlowError(f"{name}: {len(times)} time lines where the stage prints one at its end")
    user, system = times[0]
    return float(user) + float(system)


def synth_figures(work):
    folders = stage_folders(work)
    figures = read_stat(read_text(folders["reports"] / "synth_stat.txt"))
    cpu = sum(read_cpu(read_text(folders["logs"] / f"{name}.log"), name) for name in SYNTH_LOGS)
    if not cpu > 0:
        raise FlowError("the synthesis logs give no CPU time")
    figures["area_mm2"] = figures.pop("area_um2") / 1e6
    figures["cpu_s"] = cpu
    return figures


def main(arguments):
    if len(arguments) != 2 or arguments[0] != "synth":
        print("usage: python3 -m altstrobe.flow synth WORK_HOME", file=sys.stderr)
        return 2
    try:
        figures = synth_figures(arguments[1])
    except FlowError as error:
        print(f"flow synthesis unreadable: {error}", file=sys.stderr)
        return 1
    print(f"cells = {figures['cells']}")
    print(f"flops = {figures['flops']}")
    print(f"area_mm2 = {figures['area_mm2']:.4f}")
    print(f"cpu_s = {figures['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
