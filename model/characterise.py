"""Block runs that give the model its parameters at one corner."""

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
FULL_SCALE_V = 0.8
BOLTZMANN = 1.380649e-23

# capacitors of ip/hackle_int1.spice, pF a side
CS1 = 1.0
CI1 = 5.0

# The kit draws each device's mismatch in netlist order, so a seed gives other
# devices in each deck; each is named so that every corner draws the same.
# model_quant.sp holds only the quantizer and keeps seed 2. model_offset.sp holds
# int1, whose merged fingers draw once a device, so seed 2 no longer gives it the
# draws of Magic's per-finger netlist; seed 13 is the first of seeds 1 to 24 whose
# offsets there at tt are at least those that seed 2 gave on Magic's netlist
# (int1 +2.40 mV, int2 -4.95 mV) with the same signs: +2.59 and -10.3 mV.
# model_coupling.sp places int1 as model_offset.sp does, so it draws the same int1.
QUANTIZER_SEED = 2
INTEGRATOR_SEED = 13

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|^Undefined parameter")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class RunError(Exception):
    pass


def environment():
    """Corner, files and folder that signoff gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError("not set: " + ", ".join(missing))
    return {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in names}


def netlist_cells(netlist):
    text = pathlib.Path(netlist).read_text()
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", text, flags=re.IGNORECASE | re.MULTILINE))


def mismatch_header(header, folder, seed):
    """Copy of the corner's header with the kit's mismatch on and a fixed seed."""
    text = pathlib.Path(header).read_text()
    if ".param MC_MM_SWITCH=0" not in text:
        raise RunError(f"{header}: no '.param MC_MM_SWITCH=0' line to switch")
    text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    text, count = re.subn(r"^\.option seed=\d+\s*$", f".option seed={seed}", text,
                          flags=re.MULTILINE)
    if count != 1:
        raise RunError(f"{header}: no single '.option seed' line")
    path = pathlib.Path(folder) / f"header_seed{seed}.spice"
    path.write_text(text)
    return path


def expand(lines, cells):
    """Lines with $ROOT filled in, the project's own includes inlined and cells dropped."""
    out = []
    for line in lines:
        line = line.replace("$ROOT", str(ROOT))
        found = re.match(r'^\s*\.include\s+"?([^"\s]+)"?', line, flags=re.IGNORECASE)
        if found:
            path = pathlib.Path(found.group(1))
            if path.stem in cells:
                continue
            if ROOT in path.parents:
                out += expand(path.read_text().splitlines(), cells)
                continue
        out.append(line)
    return out


def assemble(deck, header, netlist, folder, name, params=None):
    """Deck with the corner's models and cells, as signoff builds its own runs."""
    cells = netlist_cells(netlist)
    lines = pathlib.Path(ROOT / deck).read_text().splitlines()
    head = [lines[0], f".include {header}", f".include {netlist}"]
    head += [f".param {key}={value}" for key, value in (params or {}).items()]
    body = [local_logic(line, folder) for line in expand(lines[1:], cells)]
    path = pathlib.Path(folder) / f"{name}.sp"
    path.write_text("\n".join(head + body) + "\n")
    return path


def local_logic(line, folder):
    """A d_cosim model line with its compiled logic copied into the run folder.

    ngspice lowercases the path in sim_args, so an absolute path breaks in any folder
    whose name holds a capital letter; signoff's own runs use a relative name too.
    """
    found = re.search(r'sim_args=\["([^"]+)"\]', line)
    if not found:
        return line
    source = pathlib.Path(found.group(1))
    if not source.is_file():
        raise RunError(f"compiled logic {source} is missing (make rtl builds it)")
    local = pathlib.Path(folder) / source.name
    shutil.copyfile(source, local)
    return line.replace(found.group(0), f'sim_args=["./{source.name}"]')


def run(deck, folder, expect=()):
    """One ngspice run on one thread; returns the figures it printed."""
    folder = pathlib.Path(folder)
    # the kit's models need these, as in its own ngspice set-up
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
                                       "set numdgt=10\n")
    log = deck.with_suffix(".log")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, env=env)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise RunError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        if ERROR.search(line):
            raise RunError(f"{deck.name}: {line.strip()} (see {log})")
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    missing = [name for name in expect if name not in figures
               or not math.isfinite(figures[name])]
    if missing:
        raise RunError(f"{deck.name}: no figure {', '.join(missing)} (see {log})")
    return figures


def loops(env, folder):
    """Loop gain, crossover and margin of both integrators, integrating phase."""
    result = {}
    for stage in (1, 2):
        deck = assemble(f"benches/int{stage}_loop.sp", env["header"], env["netlist"], folder,
                        f"int{stage}_loop")
        figures = run(deck, folder, ("pm_dm", "ugf_mhz", "dc_gain_db"))
        if figures["pm_dm"] <= 0:
            raise RunError(f"int{stage}_loop: operating point off, margins printed as zero")
        beta = beta_of(stage)
        result[f"ugf{stage}_mhz"] = figures["ugf_mhz"]
        result[f"pm{stage}_deg"] = figures["pm_dm"]
        result[f"gain{stage}_db"] = figures["dc_gain_db"] - 20 * math.log10(beta)
    return result


def beta_of(stage):
    # feedback factor in ph2 from the capacitors of ip/
    if stage == 1:
        return CI1 / (CI1 + CS1)
    return 0.5 / (0.5 + 0.25 + 0.1)


def settling(env, folder):
    """Kick and slew rate of the largest ph2 step of each integrator."""
    deck = assemble("benches/model_step.sp", env["header"], env["netlist"], folder, "model_step")
    names = ("kick1", "kick2", "slew1_v_us", "slew2_v_us")
    figures = run(deck, folder, names + ("step1_mv", "step2_mv"))
    return {name: figures[name] for name in names}, figures


def quantizer(env, folder, header=None):
    deck = assemble("benches/model_quant.sp", header or env["header"], env["netlist"], folder,
                    "model_quant")
    figures = run(deck, folder, ("threshold_mv", "delay_ns", "lock_ns"))
    return {"offset_q_mv": -figures["threshold_mv"], "delay_ns": figures["delay_ns"],
            "lock_ns": figures["lock_ns"]}, figures


def offsets(env, folder, header):
    deck = assemble("benches/model_offset.sp", header, env["netlist"], folder, "model_offset")
    figures = run(deck, folder, ("offset1_mv", "offset2_mv"))
    return {"offset1_mv": figures["offset1_mv"], "offset2_mv": figures["offset2_mv"]}, figures


def at_once(folder, runs):
    """Independent runs side by side, each in a folder of its own named for it under folder.

    runs maps a name to a function of that folder; the results come back by name. A run
    that failed raises its error once every run has ended (the first failed one in the
    order of runs).
    """
    def start(name):
        where = pathlib.Path(folder) / name
        where.mkdir(exist_ok=True)
        return runs[name](where)

    # submit, not map: map's iterator cancels the runs not yet started once one
    # raises, and leaving the with block waits for every run submitted
    with ThreadPoolExecutor(len(runs)) as pool:
        futures = {name: pool.submit(start, name) for name in runs}
    return {name: future.result() for name, future in futures.items()}


# model_coupling.sp's two supply steps, one deck each
COUPLING_STEPS = {"minus": -0.025, "plus": 0.025}
COUPLING_READS = 12
READ = re.compile(r"^\s*read_now\s*=\s*([-+0-9.eE]+)\s*$")


def coupling(env, folder, header):
    """VDDA coupling into int1's input, from int1's drift a clock while it integrates.

    The two supply steps are independent runs of the same int1 (the same seed and
    netlist order draw the same devices), so they run at once, each in a folder of
    its own, and the line is fitted here to the difference of their reads.
    """
    def step(where, vstep):
        deck = assemble("benches/model_coupling.sp", header, env["netlist"], where,
                        "model_coupling", {"vstep": vstep})
        run(deck, where)
        text = deck.with_suffix(".log").read_text(errors="replace")
        reads = [float(found.group(1)) for found in map(READ.match, text.splitlines()) if found]
        if len(reads) != COUPLING_READS:
            raise RunError(f"{deck}: {len(reads)} reads of int1, not {COUPLING_READS}")
        return reads

    reads = at_once(folder, {name: lambda where, vstep=vstep: step(where, vstep)
                             for name, vstep in COUPLING_STEPS.items()})
    figures = coupling_fit(reads["minus"], reads["plus"],
                           COUPLING_STEPS["plus"] - COUPLING_STEPS["minus"])
    a1 = CS1 / CI1
    return {"coupling_fs_v": figures["drift1_mv_v"] * 1e-3 / (a1 * FULL_SCALE_V)}, figures


def coupling_fit(minus, plus, step_v):
    """Drift and jump of int1 a volt of supply, from the reads of the two runs.

    Each pair of clocks holds both bits, which integrate the step differently, so the
    line is fitted to pair means. The reads start 14 clocks after the step (clock 42),
    once the common mode that the step kicked has walked back. The jump is the line at
    clock 27, before the first ph2 on the stepped supply. Both figures keep the six
    digits that ngspice printed when the deck made the fit itself.
    """
    diff = [b - a for a, b in zip(minus, plus)]
    pairs = [(diff[2 * k] + diff[2 * k + 1]) / 2 for k in range(len(diff) // 2)]
    centre = [42.5 + 2 * k for k in range(len(pairs))]
    mean_c = sum(centre) / len(centre)
    mean_p = sum(pairs) / len(pairs)
    slope = (sum((c - mean_c) * (p - mean_p) for c, p in zip(centre, pairs)) / len(pairs)
             / (sum((c - mean_c) ** 2 for c in centre) / len(centre)))
    jump = mean_p - slope * (mean_c - 27)
    return {"drift1_mv_v": float(f"{1000 * slope / step_v:.6g}"),
            "jump1_mv_v": float(f"{1000 * jump / step_v:.6g}")}


def noise(env, folder):
    """Input-referred noise a clock, from .noise in each phase's switch-on state."""
    deck = assemble("benches/model_noise.sp", env["header"], env["netlist"], folder, "model_noise")
    figures = run(deck, folder, ("sample_uv", "transfer_uv", "flicker_uv"))
    osr = 128
    white = figures["sample_uv"] ** 2 + figures["transfer_uv"] ** 2
    flicker = figures["flicker_uv"] ** 2 * osr
    return {"noise_uv": math.sqrt(white + flicker)}, figures


def write_parameters(path, parameters):
    with open(path, "w") as stream:
        for key, value in parameters.items():
            stream.write(f"{key} {value:.9g}\n")


def model_binary(folder):
    """The model's bench compiled by Icarus into this folder, once."""
    binary = pathlib.Path(folder) / "model.vvp"
    if not binary.exists():
        sources = [ROOT / "rtl" / "hackle_seq.sv", ROOT / "model" / "hackle_model.sv",
                   ROOT / "model" / "hackle_model_tb.sv"]
        result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise RunError("iverilog: " + result.stderr.strip())
    return binary


def model_run(folder, parameters, name, extra_args=()):
    """The model in Icarus with these parameters; returns the bitstream's path.

    Runs that share a folder may go at once once model_binary has compiled it.
    """
    folder = pathlib.Path(folder)
    binary = model_binary(folder)
    params = folder / f"{name}.params"
    write_parameters(params, parameters)
    bits = folder / f"{name}.bits"
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={params}", f"+bits={bits}",
                             *extra_args], capture_output=True, text=True, cwd=folder)
    if result.returncode != 0 or "$finish called" not in result.stdout + result.stderr:
        raise RunError(f"model run {name} failed: {(result.stdout + result.stderr).strip()}")
    return bits


def report(figures, stream=sys.stdout):
    for key, value in figures.items():
        print(f"{key} = {value:.6g}", file=stream)
