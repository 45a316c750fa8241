#!/usr/bin/env python3
"""Write doc/crossings.md from the hackle_crossings and hackle_mismatch sign-off runs."""
import csv
import datetime
import hashlib
import json
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "crossings.md"
RUNS = {
    "crossings": ("crossings/hackle_crossings.toml", "build/signoff/hackle_crossings", "make crossings"),
    "mismatch": ("crossings/hackle_mismatch.toml", "build/signoff/hackle_mismatch", "make mismatch"),
}
USUAL_SEEDS = [1, 2, 3, 4]

# Findings are written by hand after reading the tables below them.
FINDINGS = """\
Both runs read the netlists of the commit named above. Every binding row holds at all 13 crossing corners, and the
whole macro, with the input multiplexer in front of int1, converts +0.25 of full scale on channel 2 within 0.0029 of
full scale at each of them (ff_cold_high), against 0.0014 before the multiplexer. These figures come closest to a
bound or behave differently from the sign-off corners.

| corner | bench | figure | value | bound |
|---|---|---|---|---|
| ff_hot_low | bounce | lock window, falling decision | 27.6 ns | 25 to 150 ns |
| ff_cold_high_highrc | bounce | lock window, rising decision | 135.1 ns | 25 to 150 ns |
| ff_cold_high | clkgen | gap21_ns | 2.78 ns | at least 2.5 ns |
| ff_cold_high | clkgen | early lead of ph1e and ph2e | 0.90 ns | none (the clock notes aim at 1 to 2 ns) |
| ss_cold_high | int_step | int1_step1_d0_mv | 184 mV of 200 mV | none |
| tt_lowrc | convert | power_mw | 0.422 mW | none at this corner (0.55 mW at tt) |
| ss_cold_low_lowrc | crosstalk | ron_kohm, multiplexer and int1 switches in series at 1.3 V | 0.896 kohm | at most 1 kohm |

The lock window scales with VDDA over the bias current, so it is shortest at low supply with the bias at its
highest (13.8 uA into int1 at ff_hot_low) and longest at 1.98 V with high resistors (6.4 uA at
ff_cold_high_highrc, where the design review estimated 137 ns).

int1 now settles its largest step at every crossing. At ff_cold_high_highrc, where int1 gets the least bias,
the 320 mV step of int_step moves by 0.013 mV over the last 55 ns of ph2, against 223 mV before OTA1 was
redesigned with 2.5 times its fold current. The model bench run once at that crossing gives 83.9 dB and a
largest in-band tone of -100.9 dBFS for the -6 dBFS sine.

The multiplexer's switch and int1's switch in series come closest to their 1 kohm budget at ss_cold_low_lowrc, at
1.3 V: 0.896 kohm, of which 0.81 kohm is int1's own switch on its extraction. There, 13 ns into ph1, int1's gate
stood 0.94 V above a 1.3 V input on its extraction against 1.21 V on its schematic. The first multiplexer, with a switch and a bootstrap
capacitor as large as int1's, gave 1.012 kohm there, so the multiplexer's switch is now twice int1's (doc/notes.md,
Input multiplexer). Across the crossings the pair spans 0.135 to 0.896 kohm, and a 0.5 full-scale step on an
unselected channel moves the selected channel's sampled value by at most 1.2e-8 of full scale (ff_hot_low).

The first step after reset is slow at ss_cold_high (184 mV of 200 mV, still moving by 5 mV at the end of
ph2). This is the start-up of the PMOS top-plate switches at a 0.9 V virtual ground that the design notes
describe for ss_cold. The discarded clocks cover it, and convert errs by 0.00096 there.

The constant-gm bias draws more with low resistors, so convert's power reaches 0.421 mW at tt_lowrc and
0.398 mW at ff_hot_low, against 0.324 mW at tt. The specification sets active power at typical only.

convert can flip the quantizer on a long time step. In an earlier crossing run, on the schematic of acab578,
tt_cold gave error_fs 0.0072 and v1_peak_fs 1.0. At 31.50 us the trapezoidal solution took a 3.8 ns step
across the end of a lock window while the trigger output rang by 50 mV from point to point, and it came out
with the trigger and the DFF master both flipped in the middle of ph2, so the DAC switched with ph2 half
done. Scratch reruns of that deck with `.option method=gear`, or with a 0.5 ns step limit, kept every
change of d at the ph1 edge, and the whole conversion with gear gave error_fs 0, in 7.5 min against 4.8 min
for the deck as it stands. The run recorded here does not show the flip at any corner.

With mismatch at tt, the output common mode at the end of reset stays within the project's 20 mV bound at
every one of the 30 seeds for both integrators: int1 from -6.6 to +8.1 mV (mean -1.5 mV, sigma 2.8 mV) and
int2 from -4.7 to +8.5 mV (mean 1.7 mV, sigma 3.1 mV). Before the redesign int1 reached 20.7 mV (sigma
7.4 mV) and int2 28.2 mV (sigma 12.4 mV), because the int2 sinks carry the difference of the top PMOS
current and the pair current, so errors of its small vbp mirrors reached them doubled. Those mirrors are
now twice as long at the same W/L, and in the new int1 the CMFB acts on half the tail, a 25 uA device.

The other spreads are small against their budgets. The OTA1 offset adds to the input one to one, and its
sigma of 0.56 mV, with the input pair at 500 um2 a device, is 0.0007 of full scale against the 0.02 of
dc_transfer. The quantizer threshold sits at -3.2 mV with a sigma of 2.2 mV, inside the 30 mV that the loop
suppresses, and the lock window stays between 56.9 and 73.3 ns.
"""

MISMATCH_NOTES = """\
Each sample is one ngspice run with the kit's mismatch models and `.option seed=N`. Signoff numbers its
samples from seed 1, so seeds 1 to 4 are the seeds of the four dc_transfer samples in
signoff/hackle.limits.toml. Note that the kit draws each device's mismatch in the order in which ngspice
expands the netlist, so one seed gives other devices in another deck. In a scratch run of int_offset at
seed 18 on the schematic of acab578 with the int1 and int2 instances swapped, the int1 offset moved from
0.82 to 2.59 mV. The values of
seeds 1 to 4 below therefore place the draws of these benches in the spread, and they are not the draws that
convert simulates for dc_transfer.
"""


class Run:
    def __init__(self, key):
        config, folder, target = RUNS[key]
        self.config_path, self.folder, self.target = config, ROOT / folder, target
        self.config = tomllib.loads((ROOT / config).read_text())
        report = self.folder / "report.json"
        values = self.folder / "spec" / "values.csv"
        self.present = report.exists() and values.exists()
        if not self.present:
            return
        self.report = json.loads(report.read_text())
        self.date = datetime.datetime.fromtimestamp(report.stat().st_mtime).strftime("%Y-%m-%d %H:%M")
        self.values = {}
        with open(values, newline="") as stream:
            for line in csv.DictReader(stream):
                self.values.setdefault(line["row"], []).append((line["where"], float(line["value"]), line["netlist"]))
        spec = self.report["checks"].get("spec")
        if spec is None:
            raise SystemExit(f"{report}: no spec check, so the run did not simulate")
        self.spec = spec
        self.items = {item["name"]: item for item in spec["items"]}

    def rows(self):
        return self.config.get("spec", [])

    def verdict(self, row):
        if row.get("stretch"):
            return "recorded" if row["name"] in self.values else "no value"
        item = self.items.get(row["name"])
        if item is None:
            raise SystemExit(f"{self.folder}: row {row['name']} was not judged")
        return {"pass": "met", "fail": "missed", "error": "could not run"}.get(item["status"], item["status"])

    def failure(self, row):
        item = self.items.get(row["name"])
        return item["text"] if item and item["status"] != "pass" else ""


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 100:
        return f"{value:.1f}"
    if abs(value) >= 0.01:
        return f"{value:.3g}"
    return f"{value:.2g}"


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return ""


def changed_inputs(run):
    """Circuit and bench inputs of the run that differ from the checked-out commit, and those it lacks."""
    differ, missing = [], []
    for path, digest in run.report.get("inputs", {}).items():
        if not path.startswith(("ip/", "benches/")):
            continue
        shown = subprocess.run(["git", "show", f"HEAD:{path}"], cwd=ROOT, capture_output=True)
        if shown.returncode:
            missing.append(path)
        elif hashlib.sha256(shown.stdout).hexdigest() != digest:
            differ.append(path)
    return differ, missing


def commit():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return found.stdout.strip() or "unknown"


def runs_table(runs):
    lines = ["| run | command | finished | netlists | verdict | simulation time |", "|---|---|---|---|---|---|"]
    for run in runs:
        if not run.present:
            lines.append(f"| {run.config_path} | `{run.target}` | not run | | | |")
            continue
        drawn = [cell["name"] for cell in run.config.get("cell", []) if cell.get("layout")]
        source = f"{', '.join(drawn)} extracted, the rest schematic, of {commit()}" if drawn else f"schematic of {commit()}"
        differ, missing = changed_inputs(run)
        if differ:
            source += ", apart from " + ", ".join(differ) + ", which the run read in another version"
        if missing:
            source += ", with " + ", ".join(missing) + " not yet committed"
        lines.append(f"| {run.config_path} | `signoff run {run.config_path}` | {run.date} | {source} "
                     f"| {run.report['verdict']} | {run.spec['seconds'] / 60:.0f} min |")
    return lines


def corners_table(run):
    lines = ["| corner | process | supply (V) | temperature (C) | resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in run.config["corner"]:
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {passives} |")
    return lines


def crossing_tables(run):
    corners = [corner["name"] for corner in run.config["corner"]]
    benches = [bench["name"] for bench in run.config["bench"]]
    rows = run.rows()
    lines = []
    for bench in benches:
        chosen = [row for row in rows if row["figure"].split(".")[0] == bench]
        if not chosen:
            continue
        lines += ["", f"### {bench}", "", "| row | figure | limit | unit | " + " | ".join(corners) + " | verdict |",
                  "|---" * (len(corners) + 5) + "|"]
        for row in chosen:
            cells = []
            for corner in corners:
                found = [value for where, value, _ in run.values.get(row["name"], []) if where.split()[0] == corner]
                cells.append(" / ".join(number(value) for value in found) if found else "no value")
            lines.append(f"| {row['name']} | {row['figure'].split('.')[1]} | {limit(row)} | {row.get('unit', '')} | "
                         + " | ".join(cells) + f" | {run.verdict(row)} |")
    failed = [(row, run.failure(row)) for row in rows if not row.get("stretch") and run.failure(row)]
    if failed:
        lines += ["", "Rows that signoff did not pass, in its words:", ""]
        lines += [f"- {row['name']}: {text}" for row, text in failed]
    return lines


def samples(run, name):
    """{seed: [values]} of a row run with samples."""
    found = {}
    for where, value, _ in run.values.get(name, []):
        seed = int(where.rsplit("sample", 1)[1])
        found.setdefault(seed, []).append(value)
    return found


def statistic(run, name, kind):
    found = [value for where, value, _ in run.values.get(name, []) if f"{kind} of" in where]
    return found[0] if found else None


def mismatch_tables(run):
    rows = {row["name"]: row for row in run.rows()}
    # (figure, row with each sample, signoff's mean row, signoff's sigma row)
    figures = [
        ("quantizer threshold (mV)", "quant_threshold", "quant_threshold_mean", "quant_threshold_sigma"),
        ("lock window, longer edge (ns)", "lock_window", None, None),
        ("int1 offset in reset (mV)", "int1_offset", "int1_offset_mean", "int1_offset_sigma"),
        ("int2 offset in reset (mV)", "int2_offset", "int2_offset_mean", "int2_offset_sigma"),
        ("int1 output common mode from VCM (mV)", "int1_cm_err", "int1_cm_err_mean", "int1_cm_err_sigma"),
        ("int2 output common mode from VCM (mV)", "int2_cm_err", "int2_cm_err_mean", "int2_cm_err_sigma"),
    ]
    per_seed = {}
    summary = ["| figure | limit | mean | sigma | least | greatest | "
               + " | ".join(f"seed {seed}" for seed in USUAL_SEEDS) + " |", "|---" * (6 + len(USUAL_SEEDS)) + "|"]
    for label, name, mean_row, sigma_row in figures:
        found = samples(run, name)
        if not found:
            summary.append(f"| {label} | {limit(rows[name])} | no value | | | | " + " | " * (len(USUAL_SEEDS) - 1) + " |")
            continue
        # A sample prints one lock window for each decision edge, and the longer one is kept.
        each = {seed: max(values) for seed, values in found.items()}
        per_seed[label] = found
        if mean_row:
            mean, sigma = statistic(run, mean_row, "mean"), statistic(run, sigma_row, "sigma")
        else:
            mean, sigma = statistics.fmean(each.values()), statistics.stdev(each.values())
        usual = []
        for seed in USUAL_SEEDS:
            if seed in each:
                usual.append(f"{number(each[seed])} ({(each[seed] - mean) / sigma:+.1f} sigma)")
            else:
                usual.append("no value")
        summary.append(f"| {label} | {limit(rows[name])} | {number(mean)} | {number(sigma)} | {number(min(each.values()))} "
                       f"| {number(max(each.values()))} | " + " | ".join(usual) + " |")

    labels = list(per_seed)
    seeds = sorted({seed for found in per_seed.values() for seed in found})
    heads = [label.replace(", longer edge", "") for label in labels]
    table = ["| seed | " + " | ".join(heads) + " |", "|---" * (len(labels) + 1) + "|"]
    for seed in seeds:
        table.append(f"| {seed} | " + " | ".join(" / ".join(number(value) for value in per_seed[label].get(seed, []))
                                                 or "no value" for label in labels) + " |")

    verdicts = ["| row | figure | limit | verdict |", "|---|---|---|---|"]
    for row in run.rows():
        if not row.get("stretch"):
            verdicts.append(f"| {row['name']} | {row['figure']} | {(limit(row) + ' ' + row.get('unit', '')).strip()} | {run.verdict(row)} |")
    failed = [(row, run.failure(row)) for row in run.rows() if not row.get("stretch") and run.failure(row)]
    lines = ["", *summary, "", *verdicts]
    if failed:
        lines += ["", "Rows that signoff did not pass, in its words:", ""]
        lines += [f"- {row['name']}: {text}" for row, text in failed]
    lines += ["", "Each sample, with the lock window of the rising and then the falling decision where they differ:", "", *table]
    return lines


def main():
    crossings, mismatch = Run("crossings"), Run("mismatch")
    if not (crossings.present or mismatch.present):
        raise SystemExit("neither build/signoff/hackle_crossings nor build/signoff/hackle_mismatch holds a finished run")
    out = [
        "<!-- Generated by crossings/table.py from the runs in build/signoff/hackle_crossings and hackle_mismatch. -->",
        "# Crossing corners and mismatch",
        "",
        "Sign-off runs hackle at tt, ss_cold and ff_hot. This page records the other corners that the specification's",
        "ranges allow (1.62 to 1.98 V, -40 to 85 C, process tt, ss and ff, passives low and high), where the shortest",
        "bench of each block and one conversion of the whole macro run once, and a spread of 30 fixed mismatch seeds",
        "at tt for the quantizer and for both integrators in reset. Neither is part of CI. `make crossings` and",
        "`make mismatch` rerun them and rewrite this page through crossings/table.py.",
        "",
        "hackle_int1 is simulated from its extracted layout, as in sign-off, and every other block from its",
        "schematic with estimated wire loads, by signoff with one ngspice thread a run.",
        "",
        "## Runs",
        "",
        *runs_table([crossings, mismatch]),
        "",
        "## Findings",
        "",
        FINDINGS.rstrip(),
        "",
        "## Crossing corners",
        "",
    ]
    if crossings.present:
        out += [*corners_table(crossings), "",
                "A row's figures are listed by corner. Where a bench prints a figure twice, both values are shown (the",
                "lock window and decision time for a rising and then a falling decision). Rows without a limit are",
                "recorded for reference.", *crossing_tables(crossings)]
    else:
        out += ["The crossing run has not been made in this build folder."]
    out += ["", "## Mismatch at tt", "", MISMATCH_NOTES.rstrip()]
    if mismatch.present:
        out += ["", "The mean and sigma come from signoff's own statistic rows, apart from the lock window, whose sample",
                "value is the longer of its two edges and whose mean and sigma this script takes over the 30 samples.",
                *mismatch_tables(mismatch)]
    else:
        out += ["", "The mismatch run has not been made in this build folder."]
    OUTPUT.write_text("\n".join(out) + "\n")
    print(f"wrote {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
