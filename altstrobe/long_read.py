import sys
import time

from altstrobe import lane, model_bench
from altstrobe.spice import SimulationError

# eight PRBS7 periods
LONG_READ_WORDS = 127
MINIMUM_BITS = 1000


def check_bits(read):
    if read.bits < MINIMUM_BITS:
        raise SimulationError(f"long read: {read.bits} bits compared, at least {MINIMUM_BITS} asked for")


def long_read_figures(codes, read, cpu_s, wall_s):
    return {
        "pi_code": codes.pi,
        "dq_deskew_code": codes.dq_deskew,
        "vref_a_code": codes.vref_a,
        "vref_b_code": codes.vref_b,
        "read_bits": read.bits,
        "read_errors": read.errors,
        "read_offset_bits": read.offset_bits,
        "read_eye_width_ui": read.eye.width_ui,
        "read_eye_height_mv": read.eye.height_v * 1e3,
        "sampling_offset_ps": read.sampling_offset_ps,
        "read_cpu_s": cpu_s,
        "wall_s": wall_s,
    }


def main():
    started = time.time()
    corner = lane.corner_from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    trained = model_bench.trained_at_corner(corner)
    codes = lane.lane_codes(trained)
    print(f"note: codes trained by the logic on the model at {corner.name}")
    read, cpu = lane.run_read(corner, codes, LONG_READ_WORDS, name="long_read")
    check_bits(read)
    lane.print_figures(long_read_figures(codes, read, cpu, time.time() - started))
    if read.errors:
        print(f"long read failed: {read.errors} of {read.bits} bits in error", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"long read failed: {error}", file=sys.stderr)
        sys.exit(1)
