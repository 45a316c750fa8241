#!/usr/bin/env python3
"""Trigger decisions in a conversion, and those taken inside a lock window."""

import argparse
import os
import sys

import numpy as np

LOCK_FILE = "lock.txt"


class TraceError(Exception):
    pass


def load(path):
    """Time, pd, trigger output and lock from ngspice's wrdata of v(pd) v(trig) v(lock)."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise TraceError(f"{path}: cannot read ({error})") from error
    if rows.shape[1] != 6 or len(rows) < 2:
        raise TraceError(f"{path}: expected six columns, time and value of pd, trigger and lock")
    time = rows[:, 0]
    if not (np.array_equal(time, rows[:, 2]) and np.array_equal(time, rows[:, 4])):
        raise TraceError(f"{path}: the three traces do not share their time points")
    if np.any(np.diff(time) <= 0):
        raise TraceError(f"{path}: time does not increase")
    return time, rows[:, 1], rows[:, 3], rows[:, 5]


def count(pd, trigger, lock):
    """Decisions while PD is low, and those made while the last lock still held.

    The chain returns lock = not trigger once the window has run out, so a lock
    still equal to the trigger's level marks an open window. Levels are split at
    half of the highest level that each trace reaches, the settled supply.
    """
    for name, trace in (("pd", pd), ("trigger", trigger), ("lock", lock)):
        if trace.max() <= 0.5:
            raise TraceError(f"{name} never rises above 0.5 V")
    active = pd < pd.max() / 2
    out = trigger > trigger.max() / 2
    held = lock > lock.max() / 2
    edges = np.nonzero((out[1:] != out[:-1]) & active[1:] & active[:-1])[0]
    inside = np.count_nonzero(held[edges] == out[edges])
    return len(edges), inside


def read(path):
    """Decisions and decisions inside a lock window of one run's trace."""
    _, pd, trigger, lock = load(path)
    decisions, inside = count(pd, trigger, lock)
    if decisions == 0:
        raise TraceError(f"{path}: the trigger never switched while PD was low")
    return decisions, inside


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", help=f"trace (default: $SIGNOFF_DIR/{LOCK_FILE})")
    args = parser.parse_args(argv)

    path = args.file
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("lock_count: no file given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, LOCK_FILE)

    try:
        decisions, inside = read(path)
    except TraceError as error:
        print(f"lock_count: {error}", file=sys.stderr)
        return 1

    print(f"trigger_decisions = {decisions}")
    print(f"lock_transitions = {inside}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
