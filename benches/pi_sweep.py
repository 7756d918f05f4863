import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from altstrobe.spice import SimulationError, measured, run

PERIOD_PS = 1250.0
CODES = 64
CODE_DEG = 360.0 / CODES
PH0_EDGE_PS = 20.0  # mid-rise of ph0 at its source, edges 40 ps


def gray(code):
    return code ^ (code >> 1)


def deck(code, header, netlist, vdd):
    half = vdd / 2
    word = gray(code)
    lines = [
        f"pi sweep, code {code}",
        f".include {header}",
        f".include {netlist}",
        "",
        "* SUPPLIES",
        "vpi vdd_pi 0 {vdd}",
        "",
        "* PHASES, 800 MHz, 45 degrees apart",
    ]
    for k in range(8):
        lines.append(f"vph{k} phs{k} 0 pulse(0 {{vdd}} {k * PERIOD_PS / 8}p 40p 40p 585p {PERIOD_PS}p)")
        lines.append(f"rph{k} phs{k} ph{k} 100")
    lines += ["", "* CODE AND RESET"]
    for bit in range(6):
        level = "{vdd}" if (word >> bit) & 1 else "0"
        lines.append(f"vg{bit} gs{bit} 0 {level}")
        lines.append(f"rg{bit} gs{bit} g{bit} 1k")
    lines += [
        "vrst rsts 0 pwl(0 {vdd} 100p {vdd} 140p 0)",
        "rrst rsts rst 1k",
        "",
        "* PI AND ITS LOADS",
        "xpi ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 g0 g1 g2 g3 g4 g5 rst ck_edge ck_data vdd_pi 0 pi",
    ]
    # Two deskew lines would triple the run time and leave the bench over its
    # time limit, so each output gets the line's input gate as a capacitor.
    lines += [
        "cdsk_d ck_data 0 3f ; equivalent load, deskew input inverter 0.5u/1u",
        "cdsk_e ck_edge 0 3f ; equivalent load, deskew input inverter 0.5u/1u",
        "",
        # The code reaches the mixers on the second rising edge of the divided
        # clock after reset. The jump from code 0 then upsets the AC coupling
        # of the converters, which still shows 4 degrees 2.5 ns later at slow,
        # so the measured edge comes 4 ns after that clock edge.
        ".control",
        "tran 2p 10.2n 0 20p",
        f"meas tran t_retime when v(xpi.clkd)={half} rise=2",
        "let t_from = t_retime + 4000p",
        "let t_to = t_from + 1250p",
        f"meas tran rise_d when v(ck_data)={half} rise=1 td=$&t_from",
        f"meas tran fall_d when v(ck_data)={half} fall=1 td=$&rise_d",
        f"meas tran rise_e when v(ck_edge)={half} rise=1 td=$&t_from",
        f"meas tran fall_e when v(ck_edge)={half} fall=1 td=$&rise_e",
        "meas tran supply avg i(vpi) from=$&t_from to=$&t_to",
        'echo "t_from = $&t_from"',
        'echo "rise_d = $&rise_d"',
        'echo "fall_d = $&fall_d"',
        'echo "rise_e = $&rise_e"',
        'echo "fall_e = $&fall_e"',
        'echo "supply = $&supply"',
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def phase_deg(t_ps):
    return ((t_ps - PH0_EDGE_PS) % PERIOD_PS) / PERIOD_PS * 360.0


def wrap_deg(angle):
    return (angle + 180.0) % 360.0 - 180.0


def simulate(code, header, netlist, vdd, folder):
    # below the lane's read run, which is the longest run of a sign-off
    log = run(deck(code, header, netlist, vdd), folder / f"code{code:02d}", "pi", niceness=10)
    t_from = measured(log, "t_from") * 1e12
    result = {}
    for name in ("d", "e"):
        rise = measured(log, f"rise_{name}") * 1e12
        fall = measured(log, f"fall_{name}") * 1e12
        if not t_from <= rise <= t_from + PERIOD_PS * 1.1:
            raise SimulationError(f"code {code}: ck_{name} rise at {rise:.0f} ps, window from {t_from:.0f} ps")
        high = fall - rise
        if not 0.2 * PERIOD_PS < high < 0.8 * PERIOD_PS:
            raise SimulationError(f"code {code}: ck_{name} high for {high:.0f} ps")
        result[f"phase_{name}"] = phase_deg(rise)
        result[f"duty_{name}"] = 100.0 * high / PERIOD_PS
    result["power_uw"] = -measured(log, "supply") * vdd * 1e6
    return result


def figures(results):
    phases = [results[code]["phase_d"] for code in range(CODES)]
    steps = [wrap_deg(phases[(code + 1) % CODES] - phases[code]) for code in range(CODES)]
    total = sum(steps)
    if abs(total - 360.0) > 1.0:
        raise SimulationError(f"ck_data phase turns {total:.1f} degrees over the codes, not 360")
    inl = 0.0
    unwrapped = 0.0
    for code in range(CODES):
        inl = max(inl, abs(unwrapped - code * CODE_DEG))
        unwrapped += steps[code]
    edge_steps = [
        wrap_deg(results[(code + 1) % CODES]["phase_e"] - results[code]["phase_e"]) for code in range(CODES)
    ]
    offsets = [abs(wrap_deg(results[code]["phase_d"] - results[code]["phase_e"]) - 90.0) for code in range(CODES)]
    duties = [results[code][key] for code in range(CODES) for key in ("duty_d", "duty_e")]
    return {
        "min_step_deg": min(steps),
        "max_step_deg": max(steps),
        "inl_deg": inl,
        "min_step_edge_deg": min(edge_steps),
        "edge_to_data_deg": max(offsets),
        "duty_min_pct": min(duties),
        "duty_max_pct": max(duties),
        "power_uw": max(results[code]["power_uw"] for code in range(CODES)),
    }


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    workers = min(4, max(1, int(os.environ.get("PI_SWEEP_WORKERS", "4"))))

    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {code: pool.submit(simulate, code, header, netlist, vdd, folder) for code in range(CODES)}
        try:
            results = {code: job.result() for code, job in jobs.items()}
        except SimulationError:
            for job in jobs.values():
                job.cancel()
            raise

    for code in range(CODES):
        row = results[code]
        print(f"code {code:2d}  data {row['phase_d']:7.2f} deg  edge {row['phase_e']:7.2f} deg  "
              f"duty {row['duty_d']:5.1f} {row['duty_e']:5.1f} %  {row['power_uw']:6.0f} uW")
    for name, value in figures(results).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, ValueError) as error:
        print(f"pi sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
