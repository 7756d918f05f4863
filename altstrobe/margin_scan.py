import json
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, replace

import numpy as np

from altstrobe import lane, model_bench
from altstrobe.spice import SimulationError
from model import eye, margin
from model.params import Parameters

RESULT = "margin_scan.json"


def point_codes(codes, point):
    vref = point.vref_code
    return replace(codes, pi=(codes.pi + point.pi_offset) % lane.PI_CODES, vref_a=vref, vref_b=vref)


def point_read(corner, codes, point):
    """Errors of the lane's read at one point, or None when the bits align nowhere
    near the bench's timing, which counts as closed."""
    name = f"read_pi{point.pi_offset:+d}_vref{point.vref_code}"
    try:
        read, cpu = lane.run_read(corner, point_codes(codes, point), name=name)
    except lane.LatencyError as error:
        print(f"note: {name}: {error}")
        return None, None, 0.0
    return read.errors, read.bits, cpu


def verdict(point, errors):
    """Whether a transistor read agrees with the model at a point."""
    transistor_open = errors == 0
    return transistor_open == point.open


def print_table(found, rate=eye.TARGET_BER):
    print(f"reference code against the PI codes open at {rate:g} (model, from the trained code {found.trained_pi}):")
    print("vref_code  first  last  width")
    for code, first, last in margin.table_rows(found, rate):
        if first is None:
            print(f"{code:9d}  closed")
        else:
            print(f"{code:9d}  {first:+5d}  {last:+4d}  {last - first + 1:5d}")


def summary(found, params, points, reads):
    centre = int(np.flatnonzero(found.pi_offsets == 0)[0])
    run = margin.open_run(found.rates[found.trained_vref], centre)
    vref = margin.vref_run(found)
    code_ps = params.ui_s * 2 / lane.PI_CODES * 1e12
    figures = {
        "trained_pi_code": found.trained_pi,
        "trained_vref_code": found.trained_vref,
        "pi_code_ps": code_ps,
        "open_pi_first": int(found.pi_offsets[run[0]]),
        "open_pi_last": int(found.pi_offsets[run[1]]),
        "open_width_ui": (run[1] - run[0] + 1) * code_ps * 1e-12 / params.ui_s,
        "open_vref_low_code": vref[0],
        "open_vref_high_code": vref[1],
    }
    for index, (point, (errors, bits, cpu)) in enumerate(zip(points, reads)):
        figures[f"point{index}_pi_offset"] = point.pi_offset
        figures[f"point{index}_vref_code"] = point.vref_code
        figures[f"point{index}_model_rate"] = point.rate
        figures[f"point{index}_aligned"] = int(errors is not None)
        if errors is not None:
            figures[f"point{index}_errors"] = errors
            figures[f"point{index}_bits"] = bits
        figures[f"point{index}_agrees"] = int(verdict(point, errors))
        figures[f"point{index}_cpu_s"] = cpu
    return figures


def main():
    started = time.time()
    corner = lane.corner_from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)

    # model at the trained codes
    trained = model_bench.trained_at_corner(corner)
    params = Parameters.from_json(corner.folder / "model" / "parameters.json")
    found = margin.scan(params, trained.codes)
    print_table(found)
    points = margin.check_points(found)

    # transistor reads at the check points
    codes = lane.lane_codes(trained)
    with ProcessPoolExecutor(max_workers=lane.worker_count()) as pool:
        jobs = [pool.submit(point_read, corner, codes, point) for point in points]
        reads = [job.result() for job in jobs]

    print("check points (lane read, schematic with extracted PI):")
    print("point                          pi  vref  model rate  errors / bits  agrees")
    for point, (errors, bits, _) in zip(points, reads):
        measured = "no alignment" if errors is None else f"{errors} / {bits}"
        print(f"{point.name:29s} {point_codes(codes, point).pi:3d}  {point.vref_code:4d}  {point.rate:10.2e}  "
              f"{measured:>13s}  {'yes' if verdict(point, errors) else 'no'}")

    figures = summary(found, params, points, reads)
    figures["wall_s"] = time.time() - started
    (corner.folder / RESULT).write_text(json.dumps({
        "corner": corner.name, "pi_offsets": found.pi_offsets.tolist(), "vref_codes": found.vref_codes.tolist(),
        "rates": found.rates.tolist(), "trained_pi": found.trained_pi, "trained_vref": found.trained_vref,
        "points": [asdict(point) for point in points],
        "errors": [errors for errors, _, _ in reads], "bits": [bits for _, bits, _ in reads],
    }, indent=1) + "\n")
    lane.print_figures(figures)
    disagreements = [point.name for point, (errors, _, _) in zip(points, reads) if not verdict(point, errors)]
    if disagreements:
        print(f"margin scan failed: transistors disagree with the model at {', '.join(disagreements)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"margin scan failed: {error}", file=sys.stderr)
        sys.exit(1)
