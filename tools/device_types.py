#!/usr/bin/env python3
"""List the kit device types of the analog netlists, and fail on any outside the named set.

The circuits are hand-written SPICE with nfet_01v8, pfet_01v8 and
cap_mim_m3_1; the kit's resistors are allowed beside them. This reads each
netlist given (default: every ip/*.spice), resolves every instance line to a
subcircuit of the files read or to a kit device, prints the count of each kit
device type a file, and exits 1 on:
  - a kit device that is not nfet_01v8, pfet_01v8, cap_mim_m3_1 or a kit
    resistor (sky130_fd_pr__res_*),
  - a transistor or capacitor element (M, Q, J, Z, C) of any model, but for
    the estimated wire loads of cells not yet drawn, which are C elements
    named cw_*: a wire's capacitance, not a device, listed as wire loads,
  - an X instance whose subcircuit is neither defined in the files read nor a
    kit device, or a line that cannot be read.
Ideal resistors and XSPICE bridges (R, A) of the co-simulation wrapper are
listed by kind and not judged: they are neither transistors nor capacitors.
"""
import collections
import pathlib
import sys

KIT = "sky130_fd_pr__"
ALLOWED = {"nfet_01v8", "pfet_01v8", "cap_mim_m3_1"}
BANNED_ELEMENTS = {"m": "MOSFET", "q": "BJT", "j": "JFET", "z": "MESFET", "c": "capacitor"}
LISTED_ELEMENTS = {"r": "ideal resistor", "a": "XSPICE model", "v": "source", "i": "source",
                   "e": "controlled source", "f": "controlled source", "g": "controlled source",
                   "h": "controlled source", "b": "behavioural source"}


def logical_lines(text):
    """Netlist lines with '+' continuations joined, comments and $ tails dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError(f"continuation with no line before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def instance_model(words):
    """The subcircuit or model named by an X line: the last word before the parameters."""
    names = [w for w in words[1:] if "=" not in w]
    if len(names) < 2:
        raise ValueError(f"instance with no subcircuit: {' '.join(words)}")
    return names[-1]


def survey(paths):
    """Per file: Counter of kit device types and element kinds; list of faults."""
    parsed = {}
    defined = set()
    for path in paths:
        lines = logical_lines(pathlib.Path(path).read_text())
        parsed[path] = lines
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                defined.add(words[1].lower())
    counts, faults = {}, []
    for path, lines in parsed.items():
        count = collections.Counter()
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head.startswith("."):
                continue
            kind = head[0]
            if kind == "x":
                model = instance_model(words).lower()
                if model.startswith(KIT):
                    device = model[len(KIT):]
                    count[device] += 1
                    if device not in ALLOWED and not device.startswith("res_"):
                        faults.append(f"{path}: {words[0]} is {model}, outside "
                                      "nfet_01v8, pfet_01v8, cap_mim_m3_1 and the kit's resistors")
                elif model not in defined:
                    faults.append(f"{path}: {words[0]} names {model}, which no file read defines "
                                  "and which is not a kit device")
            elif kind == "c" and head.startswith("cw_"):
                count["wire load"] += 1
            elif kind in BANNED_ELEMENTS:
                count[BANNED_ELEMENTS[kind]] += 1
                faults.append(f"{path}: {words[0]} is a {BANNED_ELEMENTS[kind]} element, "
                              "not a named kit device")
            elif kind in LISTED_ELEMENTS:
                count[LISTED_ELEMENTS[kind]] += 1
            else:
                faults.append(f"{path}: cannot read {line!r}")
        counts[path] = count
    return counts, faults


def main(argv):
    root = pathlib.Path(__file__).resolve().parents[1]
    paths = [str(p) for p in argv] or sorted(str(p.relative_to(root)) for p in (root / "ip").glob("*.spice"))
    if not paths:
        print("device_types: no netlist to read")
        return 1
    try:
        counts, faults = survey(paths)
    except (OSError, ValueError) as err:
        print(f"device_types: {err}")
        return 1
    for path in paths:
        listed = ", ".join(f"{n} {d}" for d, n in sorted(counts[path].items())) or "no devices"
        print(f"{path}: {listed}")
    for fault in faults:
        print(f"FAIL {fault}")
    print(f"device_types: {len(paths)} netlists, {len(faults)} faults")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
