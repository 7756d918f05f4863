import re
import subprocess
import sys
from pathlib import Path

CONFIG = "benches/crossed.toml"
OUT = Path("build/crossed")
BENCHES = ["drv", "ser", "clk_div", "sampler", "demux4", "vref_dac", "clk_buf", "deskew", "pi_core", "pi", "pi_step"]
CORNERS = ["slow_cold", "fast_hot", "slow_passives_fast", "fast_passives_slow"]
CORES = 2

# An echo prints "name = value" with single spaces; meas pads its name, so its lines are left out.
_FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


class MissingRun(RuntimeError):
    pass


def figures(text):
    """Figures that a deck echoes, in order. A value that is not a number is kept as text."""
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line.strip("\r"))
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                found[match[1]] = match[2]
    return found


def read_run(folder, bench, corner):
    log = folder / "spec" / bench / corner / "run.log"
    if not log.is_file():
        raise MissingRun(f"{bench} at {corner}: no run.log")
    found = figures(log.read_text(errors="replace"))
    if not found:
        raise MissingRun(f"{bench} at {corner}: run.log holds no figure")
    return found


def table(bench, results, corners):
    """Markdown table of one bench, a figure a row and a corner a column."""
    names = list(dict.fromkeys(name for corner in corners for name in results.get(corner, {})))
    lines = [f"### {bench}", "", "| figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for name in names:
        cells = []
        for corner in corners:
            value = results.get(corner, {}).get(name)
            cells.append("-" if value is None else f"{value:.4g}" if isinstance(value, float) else str(value))
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(CORNERS), "-j", str(CORES), "--out", str(OUT)]
    done = subprocess.run(command, capture_output=True, text=True)
    (OUT.parent / "crossed.log").write_text(done.stdout + done.stderr)

    report, missing = [], []
    for bench in BENCHES:
        results = {}
        for corner in CORNERS:
            try:
                results[corner] = read_run(OUT, bench, corner)
            except MissingRun as error:
                missing.append(str(error))
        report.append(table(bench, results, CORNERS))
    if missing:
        report.append("### Runs without figures\n\n" + "\n".join(f"- {line}" for line in missing) + "\n")
    text = "\n".join(report)
    (OUT.parent / "crossed.md").write_text(text)
    print(text)
    if missing or done.returncode:
        print(f"crossed: {len(missing)} runs without figures, signoff sim exit {done.returncode}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
