import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "altstrobe"
TOP = "altstrobe_top"
VARIANT = "base"

# STAGE LOGS
# A run must leave exactly these logs. A crashed stage leaves its log under another name (5_2_route.tmp.log),
# so an unknown or missing log fails the run.
STAGES = {
    "synthesis": ("1_1_yosys_canonicalize", "1_2_yosys", "1_synth"),
    "floorplan": ("2_1_floorplan", "2_2_floorplan_macro", "2_3_floorplan_tapcell", "2_4_floorplan_pdn"),
    "place": ("3_1_place_gp_skip_io", "3_2_place_iop", "3_3_place_gp", "3_4_place_resized", "3_5_place_dp"),
    "cts": ("4_1_cts",),
    "global_route": ("5_1_grt",),
    "detailed_route": ("5_2_route",),
    "fill": ("5_3_fillcell",),
}
SYNTH_LOGS = STAGES["synthesis"]
TIME_FORMAT = "Elapsed time: %E[h:]min:sec. CPU time: user %U sys %S (%P). Peak memory: %MKB."

# The kit's flip-flops are the dfrbp family and the scan flops sdfbbp and sdfrbp.
FLOP = re.compile(r"sg13g2_s?df\w+")

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "altstrobe.sdc"
SLACK_TCL = ROOT / "flow" / "slack.tcl"
LIBRARIES = {"SLOW_LIB": "sg13g2_stdcell_slow_1p08V_125C.lib", "FAST_LIB": "sg13g2_stdcell_fast_1p32V_m40C.lib"}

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


# MODULE BY MODULE
# With the hierarchy kept, Yosys names each module after its instance (gearbox_rx$altstrobe_top.receive), gives
# each its own cells, then the whole design under "design hierarchy".
HIERARCHY = "design hierarchy"
HIERARCHY_LEGEND = re.compile(r"\+-+Count including submodules\.|\|\s+\+-Area including submodules\.")
EMPTY_COUNT = re.compile(r"-\s+-\s+(memories|memory bits|processes)")
SUBMODULE_TOTAL = re.compile(r"(\d+)\s+(?:-|[\d.E+-]+)\s+submodules")
SUBMODULE = re.compile(r"(\d+)\s+-\s+(\S+)")
TREE = re.compile(r"(\d+)\s+[\d.E+-]+\s+(\S+)")
TOP_AREA = re.compile(r"Chip area for top module '\\?(\S+)': ([\d.]+)")
NO_SEQUENTIAL = re.compile(r"of which used for sequential elements: [\d.]+ \(-?nan%\)")


def read_modules(text):
    """Cells, flops and area (um2) of each module of a hierarchical synthesis, and of the whole design."""
    sections, current, area = {}, None, None
    for line in text.splitlines():
        line = line.strip()
        if not line or HEADING.fullmatch(line) or LEGEND.fullmatch(line) or NET_COUNT.fullmatch(line) \
                or SEQUENTIAL.fullmatch(line) or NO_SEQUENTIAL.fullmatch(line) or HIERARCHY_LEGEND.fullmatch(line) \
                or EMPTY_COUNT.fullmatch(line) or SUBMODULE_TOTAL.fullmatch(line):
            continue
        if line == f"=== {HIERARCHY} ===" or (match := MODULE.fullmatch(line)):
            current = HIERARCHY if line == f"=== {HIERARCHY} ===" else match.group(1)
            if current in sections:
                raise FlowError(f"synth_stat.txt: module {current} given twice")
            sections[current] = {"total": None, "cells": {}, "area": None, "tree": []}
            continue
        if current is None:
            raise FlowError(f"synth_stat.txt: unparsed line '{line}'")
        section = sections[current]
        if match := CELL_TOTAL.fullmatch(line):
            section["total"] = int(match.group(1))
        elif match := CELL.fullmatch(line):
            section["cells"][match.group(2)] = int(match.group(1))
        elif match := CHIP_AREA.fullmatch(line):
            if match.group(1) != current:
                raise FlowError(f"synth_stat.txt gives the area of {match.group(1)} under {current}")
            section["area"] = float(match.group(2))
        elif match := TOP_AREA.fullmatch(line):
            if current != HIERARCHY or match.group(1) != TOP:
                raise FlowError(f"synth_stat.txt gives the top area of {match.group(1)} under {current}")
            area = float(match.group(2))
        elif current != HIERARCHY and SUBMODULE.fullmatch(line):
            continue
        elif current == HIERARCHY and (match := TREE.fullmatch(line)):
            section["tree"].append(match.group(2))
        else:
            raise FlowError(f"synth_stat.txt: unparsed line '{line}'")

    whole = sections.pop(HIERARCHY, None)
    if whole is None or whole["total"] is None or area is None:
        raise FlowError("synth_stat.txt has no design hierarchy with its cells and area")
    if TOP not in sections or whole["tree"][:1] != [TOP]:
        raise FlowError(f"synth_stat.txt has no module {TOP} at the top of its hierarchy")
    if sum(whole["cells"].values()) != whole["total"]:
        raise FlowError(f"synth_stat.txt lists {sum(whole['cells'].values())} cells by type against a total of "
                        f"{whole['total']}")

    modules = {}
    for name, section in sections.items():
        cells = sum(section["cells"].values())
        if section["area"] is None or (section["total"] or 0) != cells:
            raise FlowError(f"synth_stat.txt: module {name} has no area or its cells do not add up")
        flops = sum(count for cell, count in section["cells"].items() if FLOP.fullmatch(cell))
        modules[name] = {"cells": cells, "flops": flops, "area_um2": section["area"]}
    if sum(module["cells"] for module in modules.values()) != whole["total"]:
        raise FlowError("synth_stat.txt: the modules' cells do not add up to the design's")
    flops = sum(count for cell, count in whole["cells"].items() if FLOP.fullmatch(cell))
    return modules, {"cells": whole["total"], "flops": flops, "area_um2": area}


def module_figures(work):
    folders = stage_folders(work)
    for name in SYNTH_LOGS:
        read_cpu(read_text(folders["logs"] / f"{name}.log"), name)
    return read_modules(read_text(folders["reports"] / "synth_stat.txt"))


def print_modules(modules, whole):
    rows = [(*name.partition("$")[::2], figures) for name, figures in modules.items()]
    rows.sort(key=lambda row: (row[0] != TOP, row[1]))
    rows.append(("total", "", whole))
    module_width = max(len(row[0]) for row in rows)
    instance_width = max(len("instance"), *(len(row[1]) for row in rows))
    print(f"{'module':<{module_width}}  {'instance':<{instance_width}}  {'cells':>6}  {'flops':>5}  {'area_um2':>8}")
    for module, instance, figures in rows:
        print(f"{module:<{module_width}}  {instance or '-':<{instance_width}}  {figures['cells']:>6}  "
              f"{figures['flops']:>5}  {figures['area_um2']:>8.0f}")


# ROUTE AND SLACK
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?")
INSTANCES = re.compile(r"#scanned instances\s+= (\d+)")
SLACK = re.compile(r"slack (slow|fast) (setup|hold) (-?\d+\.\d+)")
SLACK_LINES = {(corner, check) for corner in ("slow", "fast") for check in ("setup", "hold")}


def read_route(text):
    """Violations after each pass of the detailed router, the antenna reroutes included, and its placed instances."""
    for line in text.splitlines():
        if ERROR.match(line.strip()):
            raise FlowError(f"5_2_route: {line.strip()}")
    counts = [int(count) for count in VIOLATIONS.findall(text)]
    if not counts:
        raise FlowError("5_2_route.log gives no violation count")
    instances = INSTANCES.findall(text)
    if not instances:
        raise FlowError("5_2_route.log gives no instance count")
    return {"route_violations": counts[-1], "route_first_violations": counts[0], "route_passes": len(counts),
            "instances": int(instances[0])}


def read_slack(text):
    """Worst setup and hold slack (ns) over the slow and fast corners from flow/slack.tcl's output."""
    slack = {}
    for line in text.splitlines():
        line = line.strip()
        if ERROR.match(line):
            raise FlowError(f"slack: {line}")
        if line.startswith("slack "):
            match = SLACK.fullmatch(line)
            if not match:
                raise FlowError(f"slack: unparsed line '{line}'")
            key = (match.group(1), match.group(2))
            if key in slack:
                raise FlowError(f"slack: {key[0]} {key[1]} given twice")
            slack[key] = float(match.group(3))
    if set(slack) != SLACK_LINES:
        missing = sorted(" ".join(key) for key in SLACK_LINES - set(slack))
        raise FlowError(f"slack: no figure for {', '.join(missing)}")
    if any(abs(value) > 1e3 for value in slack.values()):
        raise FlowError("slack: a corner has no constrained path")
    figures = {f"{check}_slack_ns": min(slack[(corner, check)] for corner in ("slow", "fast"))
               for check in ("setup", "hold")}
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            figures[f"{check}_slack_{corner}_ns"] = slack[(corner, check)]
    return figures


def stage_cpu(folder):
    """CPU seconds of each stage from the logs of one run, which must be the flow's logs and no others."""
    found = {log.name.removesuffix(".log") for log in folder.glob("*.log")}
    expected = {name for names in STAGES.values() for name in names}
    if found - expected:
        raise FlowError(f"unexpected logs {', '.join(sorted(found - expected))} in {folder}")
    if expected - found:
        raise FlowError(f"missing logs {', '.join(sorted(expected - found))} in {folder}")
    return {stage: sum(read_cpu(read_text(folder / f"{name}.log"), name) for name in names)
            for stage, names in STAGES.items()}


def route_figures(work):
    work = Path(work)
    folders = stage_folders(work)
    cpu = stage_cpu(folders["logs"])
    figures = synth_figures(work)
    del figures["cpu_s"]
    slack_log = read_text(work / "slack.log")
    figures.update(read_slack(slack_log))
    figures.update(read_route(read_text(folders["logs"] / "5_2_route.log")))
    figures["stage_cpu"] = {**cpu, "slack": read_cpu(slack_log, "slack")}
    figures["stage_cpu_s"] = sum(figures["stage_cpu"].values())
    return figures


def run(command, log, environment):
    try:
        with open(log, "w") as output:
            status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment).returncode
    except OSError as error:
        raise FlowError(f"{command[0]} could not start: {error}")
    if status:
        raise FlowError(f"{command[0]} failed, see {log}")


def run_flow(work):
    """Stock flow from synthesis to detailed route, then extraction and slack at the slow and fast corners."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # The flow's make skips a stage whose result exists, which would leave an old stage's log to be read.
    for kind in ("logs", "reports", "results", "objects"):
        shutil.rmtree(work / kind, ignore_errors=True)

    folders = stage_folders(work)
    platform = Path(flow_home) / "platforms" / PLATFORM
    environment = dict(os.environ, ALTSTROBE_SDC=str(SDC), RCX_RULES=str(platform / "rcx_patterns.rules"),
                       ROUTED_ODB=str(folders["results"] / "5_route.odb"),
                       ROUTED_SPEF=str(folders["results"] / "5_route.spef"),
                       **{name: str(platform / "lib" / library) for name, library in LIBRARIES.items()})
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "route"], work / "flow.log",
        environment)
    run(["time", "-f", TIME_FORMAT, "openroad", "-no_init", "-exit", str(SLACK_TCL)], work / "slack.log",
        environment)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = route_figures(work)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    return figures


def print_synth(figures):
    print(f"cells = {figures['cells']}")
    print(f"flops = {figures['flops']}")
    print(f"area_mm2 = {figures['area_mm2']:.4f}")


def print_route(figures):
    print_synth(figures)
    for name in ("setup_slack_ns", "hold_slack_ns", "setup_slack_slow_ns", "setup_slack_fast_ns",
                 "hold_slack_slow_ns", "hold_slack_fast_ns"):
        print(f"{name} = {figures[name]:.4f}")
    for name in ("route_violations", "route_first_violations", "route_passes", "instances"):
        print(f"{name} = {figures[name]}")
    for stage, cpu in figures["stage_cpu"].items():
        print(f"{stage}_cpu_s = {cpu:.1f}")
    print(f"stage_cpu_s = {figures['stage_cpu_s']:.1f}")
    if "cpu_s" in figures:
        print(f"cpu_s = {figures['cpu_s']:.1f}")


def main(arguments):
    commands = {"synth": synth_figures, "modules": module_figures, "route": route_figures, "run": run_flow}
    if len(arguments) != 2 or arguments[0] not in commands:
        print("usage: python3 -m altstrobe.flow synth|modules|route|run WORK_HOME", file=sys.stderr)
        return 2
    command, work = arguments
    try:
        figures = commands[command](work)
    except FlowError as error:
        print(f"flow {command} failed: {error}", file=sys.stderr)
        return 1
    if command == "modules":
        print_modules(*figures)
    elif command == "synth":
        print_synth(figures)
        print(f"cpu_s = {figures['cpu_s']:.1f}")
    else:
        print_route(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
