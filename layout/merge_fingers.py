#!/usr/bin/env python3
"""Merge the parallel fingers of a Magic extraction into one device each, for simulation."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class MergeError(Exception):
    pass


def cards(text):
    """Lines with their '+' continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def parse_mos(line):
    words = line.split()
    nets = [word for word in words[1:] if "=" not in word]
    if len(nets) != 5 or not MOS.match(nets[4]):
        return None
    values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if set(values) - {"ad", "as", "pd", "ps", "w", "l"}:
        raise MergeError(f"unexpected parameters in '{line[:80]}'")
    try:
        sizes = {key: float(value) for key, value in values.items()}
    except ValueError:
        raise MergeError(f"unreadable size in '{line[:80]}'") from None
    if "w" not in sizes or "l" not in sizes:
        raise MergeError(f"no w or l in '{line[:80]}'")
    return {"name": words[0], "d": nets[0], "g": nets[1], "s": nets[2], "b": nets[3],
            "model": nets[4], "sizes": sizes}


def merge(text):
    """Netlist text with each group of parallel, equal fingers as one instance with m."""
    lines = cards(text)
    groups = defaultdict(list)
    order = []
    for index, line in enumerate(lines):
        device = parse_mos(line) if line[:1] in "Xx" else None
        if device is None:
            order.append(("line", line))
            continue
        ends = tuple(sorted((device["d"], device["s"])))
        key = (device["model"], device["g"], device["b"], ends, device["sizes"]["l"], device["sizes"]["w"])
        if key not in groups:
            order.append(("group", key))
        groups[key].append(device)

    out = []
    for kind, item in order:
        if kind == "line":
            out.append(item)
            continue
        fingers = groups[item]
        first = fingers[0]
        if len(fingers) == 1:
            out.append(format_device(first, first["sizes"], 1))
            continue

        # junctions summed in the first finger's orientation, then shared out
        total = defaultdict(float)
        for finger in fingers:
            reversed_ = finger["d"] != first["d"]
            for key in ("ad", "as", "pd", "ps"):
                if key in finger["sizes"]:
                    total[SWAPPED[key] if reversed_ else key] += finger["sizes"][key]
        count = len(fingers)
        sizes = {key: value / count for key, value in total.items()}
        sizes |= {"w": first["sizes"]["w"], "l": first["sizes"]["l"]}
        out.append(format_device(first, sizes, count))
    return "\n".join(out) + "\n", sum(len(f) for f in groups.values()), len(groups)


def format_device(device, sizes, count):
    words = [device["name"], device["d"], device["g"], device["s"], device["b"], device["model"]]
    words += [f"{key}={sizes[key]:.6g}" for key in ("ad", "pd", "as", "ps", "w", "l") if key in sizes]
    # m multiplies the instance in ngspice; mult scales the kit's mismatch draw to
    # the whole device, as the fingers' own draws would average out
    if count > 1:
        words += [f"m={count}", f"mult={count}"]
    return " ".join(words)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path, help="netlist from signoff extract")
    parser.add_argument("target", type=Path)
    args = parser.parse_args()
    try:
        text = args.source.read_text()
        if not re.search(r"^\* \S+, extracted by Magic", text, re.M):
            raise MergeError(f"{args.source} is not a Magic extraction from signoff extract")
        merged, fingers, devices = merge(text)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if fingers == 0:
        print(f"merge_fingers: {args.source} holds no MOS device", file=sys.stderr)
        return 1
    merged = merged.replace("extracted by Magic", "extracted by Magic, fingers merged by layout/merge_fingers.py", 1)
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(merged)
    print(f"{args.target}: {fingers} MOS fingers as {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
