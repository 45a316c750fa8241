#!/usr/bin/env python3
"""int1's ph2 steps at the end of ph2: transistors (int_step) against the model's trajectory."""

import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff"

# int_step reads each step 186.7 ns into ph2 and again 55 ns earlier
T_END_NS = 186.7
T_EARLY_NS = 131.7
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


class CheckError(Exception):
    pass


def figures(path, names):
    """The named figures that a run log printed as 'name = number'."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise CheckError(f"{path}: cannot read ({error})") from error
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    missing = [name for name in names if name not in found]
    if missing:
        raise CheckError(f"{path}: no figure {', '.join(missing)}")
    return found


def transistor_steps(log):
    """(name, start, end, early) of each int1 step in volts, from an int_step run log.

    The deck measures a0, a1 and a1_early once with the bit held at 1 and once at 0.
    """
    values = figures(log, ["a0", "a1", "a1_early", "f0", "f1", "f1_early"])
    if any(len(values[name]) != 2 for name in ("a0", "a1", "a1_early")):
        raise CheckError(f"{log}: a0, a1 and a1_early must each be printed twice")
    steps = [(f"first after reset, d = {bit}", values["a0"][run], values["a1"][run],
              values["a1_early"][run]) for run, bit in enumerate((1, 0))]
    steps.append(("full scale, d = 1 to 0", values["f0"][-1], values["f1"][-1], values["f1_early"][-1]))
    return steps


def model_trajectory(params, points, work):
    """The model's int1 output at (start, target, t_ns) points, with these parameters."""
    work = pathlib.Path(work)
    binary = work / "trajectory.vvp"
    if not binary.exists():
        sources = [ROOT / "model" / "hackle_model.sv", ROOT / "model" / "trajectory_tb.sv"]
        result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise CheckError("iverilog: " + result.stderr.strip())
    steps = work / "steps.txt"
    steps.write_text("".join(f"{start:.9f} {target:.9f} {t:.6f}\n" for start, target, t in points))
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={params}", f"+steps={steps}"],
                            capture_output=True, text=True, cwd=work)
    values = [float(line.split()[4]) for line in result.stdout.splitlines()
              if line.startswith("trajectory ")]
    if result.returncode != 0 or "$finish called" not in result.stdout or len(values) != len(points):
        raise CheckError(f"model trajectory failed: {(result.stdout + result.stderr).strip()}")
    return values


def compare(log, params, work):
    """Rows of (name, step, transistor's last 55 ns, model's last 55 ns, model's error at the end), mV."""
    rows = []
    for name, start, end, early in transistor_steps(log):
        model_end, model_early = model_trajectory(params, [(start, end, T_END_NS),
                                                           (start, end, T_EARLY_NS)], work)
        rows.append((name, 1e3 * (end - start), 1e3 * (end - early), 1e3 * (model_end - model_early),
                     1e3 * (end - model_end)))
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: step_check.py CORNER [RUNS]", file=sys.stderr)
        return 2
    corner = argv[0]
    runs = pathlib.Path(argv[1]) if len(argv) == 2 else RUNS
    log = runs / "hackle.sim.int_step" / "spec" / "int_step" / corner / "run.log"
    params = runs / "hackle.sim.model" / "spec" / "model" / corner / "sine.params"
    try:
        if not params.is_file():
            raise CheckError(f"{params}: missing (run the model bench at {corner})")
        with tempfile.TemporaryDirectory() as work:
            rows = compare(log, params, work)
    except CheckError as error:
        print(f"step check: {error}", file=sys.stderr)
        return 1
    for name, size, circuit, model, short in rows:
        print(f"| {corner} | {name} | {size:.1f} | {circuit:.3f} | {model:.3f} | {short:.3f} | {circuit - model:+.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
