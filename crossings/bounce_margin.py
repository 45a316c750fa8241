#!/usr/bin/env python3
"""Bounce margin of the quantizer with and without its positive feedback: make bounce-margin."""
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/hackle_bounce_margin.toml"
BENCH = "margin"
PATCH = ROOT / "crossings" / "no_feedback.patch"
COPY = ROOT / "build" / "bounce_margin" / "nofeedback"
REPORT = ROOT / "doc" / "bounce_margin.md"
PLOT = ROOT / "doc" / "bounce_margin.png"
RECORDS = ROOT / "build" / "bounce_margin" / "records.json"
SIGNOFF = os.environ.get("SIGNOFF", "signoff")

CORNERS = ["tt", "ss_cold", "ff_hot"]
VARIANTS = ["design", "no feedback"]
SEARCHES = {"overdrive": 1, "bounce": 2}
FIGURES = {"overdrive": "least_overdrive", "bounce": "largest_bounce"}
PARALLEL = 3
CHECKED = ["tt", "ff_hot"]
FINE_STEP_NS = 2.5
NETLIST = "schematic of hackle_quant (hackle_preamp, hackle_dh_schmitt, hackle_dff) and hackle_bias"

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
TRIAL_LINE = re.compile(r"^trial \d+: .*$")
TRIAL = re.compile(r"^trial \d+: overdrive ([0-9.]+) mV bounce ([0-9.]+) mV "
                   r"(?:passes|fails in run (\d+) with (\d+) extra and (\d+) missed)$")
KINDS = ["both rails up", "both rails down", "VDDA up", "VDDA down", "VSSA up", "VSSA down"]
SHAPES = ["5 ns pulses", "a step held from the rising decision", "a step held from the falling decision"]


def make_copy():
    """Project files as they stand, copied and patched, so the working tree is never touched."""
    if COPY.exists():
        shutil.rmtree(COPY)
    listing = subprocess.run(
        ["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
        cwd=ROOT, check=True, capture_output=True,
    ).stdout.decode().split("\0")
    for name in filter(None, listing):
        source = ROOT / name
        if source.is_file():
            target = COPY / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    result = subprocess.run(
        ["patch", "-p1", "--forward", "--batch", "-d", str(COPY), "-i", str(PATCH)],
        capture_output=True, text=True,
    )
    if result.returncode != 0:
        raise SystemExit(f"{PATCH.name} does not apply:\n{result.stdout}{result.stderr}")
    cell = "ip/hackle_dh_schmitt.spice"
    if (COPY / cell).read_text() == (ROOT / cell).read_text():
        raise SystemExit(f"{PATCH.name} left {cell} unchanged")


def simulate(variant, corner, label, settings):
    """One signoff sim of the margin bench, with its figures, trial lines and cost."""
    root = ROOT if variant == "design" else COPY
    folder = f"build/signoff/hackle_bounce_margin.{variant.replace(' ', '')}.{corner}.{label}"
    command = [SIGNOFF, "sim", CONFIG, BENCH, "--corner", corner, "--out", folder]
    for setting in settings:
        command += ["--at", setting]
    record = {"folder": str((root / folder).relative_to(ROOT)), "figures": {}, "trials": [], "error": ""}
    start = time.time()
    process = subprocess.Popen(command, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    output = process.stdout.read().decode(errors="replace")
    _, status, usage = os.wait4(process.pid, 0)
    record["wall_s"] = time.time() - start
    record["cpu_s"] = usage.ru_utime + usage.ru_stime
    logs = sorted((root / folder / "spec" / BENCH).glob("*/run.log"))
    if len(logs) == 1:
        for line in logs[0].read_text(errors="replace").splitlines():
            line = line.strip()
            match = FIGURE_LINE.match(line)
            if match:
                try:
                    record["figures"][match[1]] = float(match[2])
                except ValueError:
                    pass
            elif TRIAL_LINE.match(line):
                record["trials"].append(line)
    if os.WIFSIGNALED(status):
        record["error"] = f"signoff sim ended by signal {os.WTERMSIG(status)}"
    elif os.WEXITSTATUS(status) != 0:
        record["error"] = f"signoff sim exit {os.WEXITSTATUS(status)}: " + " ".join(output.split())[-300:]
    elif len(logs) != 1:
        record["error"] = f"{len(logs)} run logs in {folder}"
    return record


def search_result(record, search):
    """Text and value of one search: the figure, a bound not reached, or the failure. A search
    that was run again at denser arrivals gives that figure."""
    if record.get("fine"):
        text, value = search_result(record["fine"], search)
        coarse = search_result({**record, "fine": None}, search)[0].split(" ")[0]
        return f"{text}, at {FINE_STEP_NS} ns steps ({coarse} at 5 ns)", value
    name = FIGURES[search]
    figures = record["figures"]
    if record["error"]:
        return record["error"], None
    if f"{name}_beyond_mv" in figures:
        bound = figures[f"{name}_beyond_mv"]
        return f">{bound:g}", bound
    if f"{name}_mv" in figures and f"{name}_step_mv" in figures:
        value = figures[f"{name}_mv"]
        return f"{value:.3g} (step {figures[f'{name}_step_mv']:.2g})", value
    return "no figure printed", None


def lock_text(record):
    figures = record["figures"]
    if "lock_rise_ns" not in figures or "lock_fall_ns" not in figures:
        return "not measured"
    rise, fall = figures["lock_rise_ns"], figures["lock_fall_ns"]
    if rise == 0 and fall == 0:
        return "none (no reverse step ignored)"
    return f"{rise:.1f} / {fall:.1f}"


def search_and_check(variant, corner, search, spans):
    """One search, then one trial at its figure with arrivals twice as dense where the corner is
    checked. Where that trial fails, the search is run again at the denser arrivals."""
    windows = [f"window_rise_ns={spans[0]:.4f}", f"window_fall_ns={spans[1]:.4f}"]
    record = simulate(variant, corner, search, [f"search={SEARCHES[search]}"] + windows)
    record["check"] = record["fine"] = None
    if corner not in CHECKED:
        return record
    figures = record["figures"]
    name = FIGURES[search]
    value = figures.get(f"{name}_mv", figures.get(f"{name}_beyond_mv"))
    if record["error"] or not value:
        return record
    point = [f"od_mv={value:.4f}"] if search == "overdrive" else [f"bounce_mv={value:.4f}"]
    record["check"] = simulate(variant, corner, f"{search}_check",
                               ["search=3", f"step_ns={FINE_STEP_NS}"] + point + windows)
    counts = record["check"]["figures"]
    if not record["check"]["error"] and counts.get("check_extra", 0) + counts.get("check_missed", 0) > 0:
        record["fine"] = simulate(variant, corner, f"{search}_fine",
                                  [f"search={SEARCHES[search]}", f"step_ns={FINE_STEP_NS}"] + windows)
    return record


def check_text(record):
    check = record.get("check")
    if check is None:
        return "not run"
    if check["error"]:
        return check["error"]
    figures = check["figures"]
    if "check_extra" not in figures or "check_missed" not in figures:
        return "no figure printed"
    if figures["check_extra"] == 0 and figures["check_missed"] == 0:
        return "passes"
    text = f"fails ({figures['check_extra']:.0f} extra, {figures['check_missed']:.0f} missed)"
    return text + f", searched again at {FINE_STEP_NS} ns" if record.get("fine") else text


def run_all():
    make_copy()
    measures = {}
    with ThreadPoolExecutor(PARALLEL) as pool:
        jobs = {corner: pool.submit(simulate, "design", corner, "measure", ["search=0"]) for corner in CORNERS}
        for corner, job in jobs.items():
            measures[corner] = job.result()

    # Longest corner first, so that the slow-cold searches do not finish last alone.
    order = ["ss_cold", "tt", "ff_hot"]
    results = {}
    with ThreadPoolExecutor(PARALLEL) as pool:
        jobs = {}
        for corner in order:
            figures = measures[corner]["figures"]
            spans = figures.get("lock_rise_ns"), figures.get("lock_fall_ns")
            for variant in VARIANTS:
                for search, number in SEARCHES.items():
                    if measures[corner]["error"] or None in spans or min(spans) <= 0:
                        results[corner, variant, search] = {
                            "folder": measures[corner]["folder"], "figures": {}, "trials": [],
                            "wall_s": 0, "cpu_s": 0, "check": None, "fine": None,
                            "error": "not run, the design's lock window was not measured at this corner",
                        }
                        continue
                    jobs[corner, variant, search] = pool.submit(search_and_check, variant, corner, search, spans)
        for key, job in jobs.items():
            results[key] = job.result()
    return measures, results


def plot(results):
    """Both searches as grouped bars, written as SVG and turned into PNG by ImageMagick."""
    colours = {"design": "#2b6cb0", "no feedback": "#dd6b20"}
    width, height, top, bottom = 900, 380, 50, 300
    panels = [("overdrive", "least overdrive (mV)", 100, 60), ("bounce", "largest bounce (mV)", 600, 490)]
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
             'font-family="DejaVu Sans" font-size="13">',
             f'<rect width="{width}" height="{height}" fill="white"/>']
    for search, title, bound, left in panels:
        span = 360
        values = [search_result(results[corner, variant, search], search)[1]
                  for corner in CORNERS for variant in VARIANTS]
        largest = max([value for value in values if value is not None] or [bound])
        bound = next((ceiling for ceiling in (5, 10, 20, 50, 100, 200, 300, 600) if ceiling >= largest), bound)
        parts.append(f'<text x="{left + span / 2}" y="{top - 20}" text-anchor="middle" '
                     f'font-size="15">{title}</text>')
        parts.append(f'<line x1="{left}" y1="{bottom}" x2="{left + span}" y2="{bottom}" stroke="black"/>')
        parts.append(f'<line x1="{left}" y1="{top}" x2="{left}" y2="{bottom}" stroke="black"/>')
        for tick in range(0, bound + 1, bound // 5):
            y = bottom - (bottom - top) * tick / bound
            parts.append(f'<line x1="{left - 4}" y1="{y}" x2="{left}" y2="{y}" stroke="black"/>')
            parts.append(f'<text x="{left - 7}" y="{y + 4}" text-anchor="end">{tick}</text>')
        if search == "bounce" and bound >= 150:
            y = bottom - (bottom - top) * 150 / bound
            parts.append(f'<line x1="{left}" y1="{y}" x2="{left + span}" y2="{y}" stroke="#555555" '
                         'stroke-dasharray="6,4"/>')
            parts.append(f'<text x="{left + span + 4}" y="{y + 4}" font-size="11">150</text>')
        for index, corner in enumerate(CORNERS):
            group = left + 20 + index * 115
            parts.append(f'<text x="{group + 40}" y="{bottom + 20}" text-anchor="middle">{corner}</text>')
            for offset, variant in enumerate(VARIANTS):
                text, value = search_result(results[corner, variant, search], search)
                x = group + offset * 42
                if value is None:
                    parts.append(f'<text x="{x + 18}" y="{bottom - 8}" text-anchor="middle" '
                                 'fill="#c00000">failed</text>')
                    continue
                bar = (bottom - top) * min(value, bound) / bound
                parts.append(f'<rect x="{x}" y="{bottom - bar}" width="36" height="{bar}" '
                             f'fill="{colours[variant]}"/>')
                label = text.split(" ")[0]
                parts.append(f'<text x="{x + 18}" y="{bottom - bar - 5}" text-anchor="middle" '
                             f'font-size="11">{label}</text>')
    for offset, variant in enumerate(VARIANTS):
        x = 300 + offset * 170
        parts.append(f'<rect x="{x}" y="{height - 35}" width="14" height="14" fill="{colours[variant]}"/>')
        parts.append(f'<text x="{x + 20}" y="{height - 23}">{variant}</text>')
    parts.append("</svg>")
    svg = PLOT.with_suffix(".svg")
    svg_path = ROOT / "build" / "bounce_margin" / svg.name
    svg_path.write_text("\n".join(parts) + "\n")
    subprocess.run(["convert", str(svg_path), str(PLOT)], check=True)


def nearest_failure(record, search):
    """The failing trial next to the figure: the largest failing overdrive or the smallest failing bounce."""
    record = record.get("fine") or record
    failures = []
    for line in record["trials"]:
        match = TRIAL.match(line)
        if not match:
            raise ValueError(f"garbled trial line: {line}")
        if match[3] is not None:
            overdrive, bounce, run, extra, missed = (float(match[1]), float(match[2]), int(match[3]),
                                                     int(match[4]), int(match[5]))
            failures.append((overdrive if search == "overdrive" else -bounce, overdrive, bounce, run, extra, missed))
    if not failures:
        return None
    _, overdrive, bounce, run, extra, missed = max(failures)
    return {"value": overdrive if search == "overdrive" else bounce, "kind": KINDS[run % 6],
            "shape": SHAPES[run // 6], "extra": extra, "missed": missed}


def failure_text(record, search):
    failure = nearest_failure(record, search)
    if failure is None:
        return ""
    return (f"{failure['value']:.3g} mV fails: {failure['kind']}, {failure['shape']}, "
            f"{failure['extra']} extra and {failure['missed']} missed")


def amount(text):
    """A figure as prose: the value, or 'more than' the bound."""
    value = text.split(" ")[0]
    return f"more than {value[1:]}" if value.startswith(">") else value


def findings(results):
    """Plain sentences on what the lock buys, from the figures of both variants."""
    compared, sentences, bounce_gains, overdrive_gains, limited = [], [], [], [], []
    for corner in CORNERS:
        od = {v: search_result(results[corner, v, "overdrive"], "overdrive") for v in VARIANTS}
        bounce = {v: search_result(results[corner, v, "bounce"], "bounce") for v in VARIANTS}
        if any(value is None for _, value in list(od.values()) + list(bounce.values())):
            sentences.append(f"At {corner} a search failed, so the variants are not compared there.")
            continue
        design_od, plain_od = od["design"][1], od["no feedback"][1]
        design_b, plain_b = bounce["design"][1], bounce["no feedback"][1]
        od_verb = "lowers" if design_od < plain_od else "raises" if design_od > plain_od else "leaves"
        b_verb = "raises" if design_b > plain_b else "lowers" if design_b < plain_b else "leaves"
        sentences.append(
            f"At {corner} the lock {od_verb} the least overdrive from {amount(od['no feedback'][0])} to "
            f"{amount(od['design'][0])} mV and {b_verb} the largest bounce from "
            f"{amount(bounce['no feedback'][0])} to {amount(bounce['design'][0])} mV.")
        compared.append(design_od < plain_od and design_b > plain_b)
        overdrive_gains.append(plain_od - design_od)
        if ">" not in bounce["design"][0] + bounce["no feedback"][0]:
            bounce_gains.append(design_b - plain_b)
        failure = nearest_failure(results[corner, "design", "bounce"], "bounce")
        if failure and failure["extra"] == 0:
            limited.append((corner, failure))
    if compared and all(compared) and len(compared) == len(CORNERS):
        sentences.insert(0, "The lock buys margin at every corner, in both searches.")
    elif compared:
        sentences.insert(0, "The lock does not buy margin in both searches at every corner.")
    if overdrive_gains:
        sentences.append(
            f"Under a 150 mV bounce it lowers the overdrive that the quantizer needs by between "
            f"{min(overdrive_gains):.2g} and {max(overdrive_gains):.2g} mV, against a bisection step of "
            "0.6 mV.")
    if bounce_gains:
        sentences.append(f"At 10 mV of overdrive it adds between {min(bounce_gains):.0f} and "
                         f"{max(bounce_gains):.0f} mV to the bounce that the quantizer takes.")
    plain = [search_result(results[corner, "no feedback", "bounce"], "bounce")[1] for corner in CORNERS]
    if all(value is not None and value >= 150 for value in plain):
        sentences.append("The plain trigger still takes the specified 150 mV at every corner, so the "
                         "bounce row alone does not show that the lock works.")
    for corner, failure in limited:
        sentences.append(
            f"At {corner} the design fails just past its largest bounce only by missed decisions "
            f"({failure['kind']}, {failure['shape']}), with no extra transition, so the lock is not "
            "what limits it there.")
    return " ".join(sentences)


def joined(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def check_summary(results):
    """What the denser arrivals showed."""
    failed = [f"{variant} {search} at {corner}" for corner in CHECKED for variant in VARIANTS
              for search in SEARCHES if results[corner, variant, search].get("fine")]
    checked = [results[corner, variant, search].get("check") for corner in CHECKED
               for variant in VARIANTS for search in SEARCHES]
    if not any(checked):
        return "No figure was checked at denser arrivals."
    text = "Every other checked figure passes at the denser arrivals." if failed else \
        "Every checked figure passes at the denser arrivals."
    if failed:
        text = (f"At {FINE_STEP_NS} ns steps the figure of {joined(failed)} failed, so the 5 ns step "
                "had missed the worst arrival, and the search was run again at "
                f"{FINE_STEP_NS} ns steps. The table gives the second figure. " + text)
    unchecked = [corner for corner in CORNERS if corner not in CHECKED]
    if unchecked:
        text += (f" The figures at {joined(unchecked)} are not checked, because at {FINE_STEP_NS} ns steps "
                 "the lock windows there need more periods than the 32 that the bounce trains hold.")
        for search, noun, moved, optimistic in (("overdrive", "least overdrive", "rose", "low"),
                                                ("bounce", "largest bounce", "fell", "high")):
            moving = [corner for corner in CHECKED if results[corner, "no feedback", search].get("fine")]
            if moving:
                text += (f" The plain trigger's {noun} {moved} at the denser arrivals at {joined(moving)}, so "
                         f"its {noun} at {joined(unchecked)} may be {optimistic} too, which would widen the "
                         "lock's lead there.")
    return text


def write_report(measures, results, started, finished, cpu):
    rows = []
    for corner in CORNERS:
        for variant in VARIANTS:
            overdrive = results[corner, variant, "overdrive"]
            bounce = results[corner, variant, "bounce"]
            own = overdrive if overdrive["figures"] else bounce
            threshold = own["figures"].get("threshold_mv")
            records = [overdrive, bounce] + [r[extra] for extra in ("check", "fine")
                                             for r in (overdrive, bounce) if r.get(extra)]
            runs = "<br>".join(
                f"{record['folder']} ({record['wall_s'] / 60:.1f} min, {len(record['trials'])} "
                f"trial{'' if len(record['trials']) == 1 else 's'})"
                for record in records)
            rows.append("| {} | {} | {} | {} | {} | {} | {} | {} | {} |".format(
                corner, variant,
                f"{threshold:.2f}" if threshold is not None else "not measured",
                "<br>".join(filter(None, [search_result(overdrive, "overdrive")[0],
                                          failure_text(overdrive, "overdrive")])),
                "<br>".join(filter(None, [search_result(bounce, "bounce")[0], failure_text(bounce, "bounce")])),
                f"{check_text(overdrive)}, {check_text(bounce)}",
                lock_text(own), runs, NETLIST))
    spans = []
    for corner in CORNERS:
        figures = measures[corner]["figures"]
        if "lock_rise_ns" in figures and "lock_fall_ns" in figures:
            spans.append(f"{corner} {figures['lock_rise_ns']:.1f} and {figures['lock_fall_ns']:.1f} ns")
        else:
            spans.append(f"{corner} not measured ({measures[corner]['error']})")
    trails = []
    for corner in CORNERS:
        for variant in VARIANTS:
            for search in SEARCHES:
                record = results[corner, variant, search]
                lines = list(record["trials"]) or [record["error"] or "no trial printed"]
                if record.get("check"):
                    lines += [f"check at {FINE_STEP_NS} ns steps: {check_text(record)}"]
                if record.get("fine"):
                    lines += [f"again at {FINE_STEP_NS} ns steps:"]
                    lines += record["fine"]["trials"] or [record["fine"]["error"] or "no trial printed"]
                trails.append(f"{corner}, {variant}, {search}:\n" + "\n".join(f"    {line}" for line in lines))
    text = f"""<!-- generated by crossings/bounce_margin.py (make bounce-margin); edit the script, not this file -->
# Quantizer bounce margin

The quantizer's trigger holds positive feedback for a lock window after each decision, so that a rail
bounce in that window cannot flip it back. This record measures how much margin the lock buys. A trial
holds the input past the threshold after each decision and puts rail bounce on VDDA and VSSA at
arrivals through the lock window. Two searches bisect on such trials:

- the least overdrive (mV past the threshold, on the new side) that leaves no extra or missed
  transition under a 150 mV bounce, to 1 mV, with a bound of 100 mV;
- the largest bounce (mV) that leaves none at 10 mV of overdrive, to 10 mV, with a bound of 600 mV.

The bounce set is that of the sign-off bounce bench: 5 ns pulses and steps held to the next decision,
with 0.5 ns edges, on both rails together (up and down) and on each rail alone, after rising and
falling decisions. Arrivals run from 1 ns after each decision to the end of the design's lock window
for that polarity, in steps of at most 5 ns. The windows, rise and fall, were measured by the first
runs of this record: {"; ".join(spans)}. Decisions are timed without bounce at each trial's
overdrive. The sign-off bench also steps pulses by 2.5 ns and starts 4 ns before the decision and ends
10 ns after the window, and this record keeps only arrivals inside the window. To show that the coarser
step keeps the worst arrival, each figure at {" and ".join(CHECKED)} is run once more with steps of
{FINE_STEP_NS} ns. Transitions are counted by benches/bounce_count.py, and a trial fails at its first
run with an extra or a missed transition.

The variant "no feedback" is crossings/no_feedback.patch, applied to a copy of the project in
build/bounce_margin/nofeedback. It holds off both feedback cascades of hackle_dh_schmitt (the gates of
the enables xm7 and xm8 are tied to their sources), which leaves the preamplifier, the trigger's input
stage and its output inverter at the same threshold. It has no lock window of its own, so it sees the
design's arrivals at each corner. Its own lock search finds no ignored reverse step, which shows that
the patch removed the lock.

## Results

| corner | variant | threshold (mV) | least overdrive (mV) | largest bounce (mV) | at {FINE_STEP_NS} ns steps | lock window, rise / fall (ns) | runs | netlist |
|---|---|---|---|---|---|---|---|---|
{chr(10).join(rows)}

"step" is the last bisection interval, and a value with ">" is a bound that the search did not reach.
Below each figure is the failing trial nearest to it, with the bounce that failed first and the count of
that run. A failed run keeps its error in the table. {check_summary(results)}

![least overdrive and largest bounce at each corner, with and without the lock](bounce_margin.png)

{findings(results)}

## Runs

The whole record took {(finished - started) / 60:.1f} min of wall time and {cpu / 60:.1f} CPU-minutes,
with {PARALLEL} runs at a time and one ngspice thread each. Each search is one `signoff sim` of
crossings/hackle_bounce_margin.toml, bench margin, on the schematic netlists. In the trials below, run
numbers step through the rail kinds first (both up, both down, VDDA up, VDDA down, VSSA up, VSSA down) and
then through the shapes (pulses, a step held from the rising decision, a step held from the falling
decision), so run 13 is both rails down, held from the falling decision.

```
{chr(10).join(trails)}
```
"""
    REPORT.write_text(text)


def cpu_seconds(measures, results):
    records = list(measures.values())
    for record in results.values():
        records += [record] + [record[extra] for extra in ("check", "fine") if record.get(extra)]
    return sum(record["cpu_s"] for record in records)


def save(measures, results, started, finished):
    RECORDS.parent.mkdir(parents=True, exist_ok=True)
    RECORDS.write_text(json.dumps({
        "started": started, "finished": finished, "cpu_s": cpu_seconds(measures, results), "measures": measures,
        "results": {"|".join(key): record for key, record in results.items()},
    }, indent=1))


def load():
    if not RECORDS.exists():
        raise SystemExit(f"{RECORDS.relative_to(ROOT)}: missing, run the record first")
    data = json.loads(RECORDS.read_text())
    results = {tuple(key.split("|")): record for key, record in data["results"].items()}
    return data["measures"], results, data["started"], data["finished"], data["cpu_s"]


def main():
    if sys.argv[1:] == ["--report"]:
        measures, results, started, finished, cpu = load()
    elif sys.argv[1:]:
        raise SystemExit("usage: bounce_margin.py [--report]")
    else:
        started = time.time()
        measures, results = run_all()
        finished = time.time()
        save(measures, results, started, finished)
        cpu = cpu_seconds(measures, results)
    write_report(measures, results, started, finished, cpu)
    plot(results)
    failed = [key for key, record in results.items() if record["error"]]
    failed += [corner for corner, record in measures.items() if record["error"]]
    for key in failed:
        print(f"failed: {key}", file=sys.stderr)
    print(f"wrote {REPORT.relative_to(ROOT)} and {PLOT.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
