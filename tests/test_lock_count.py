import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import lock_count  # noqa: E402

SCRIPT = ROOT / "tools" / "lock_count.py"
VDD = 1.8


def traces(decisions, lock_delay=100e-9, release=1e-6, step=1e-9, stop=5e-6):
    """PD released at `release`; the trigger switches at each time in `decisions`,
    and lock follows as its complement `lock_delay` later."""
    time = np.arange(0, stop, step)
    pd = np.where(time < release, VDD, 0.0)
    out = np.ones_like(time, dtype=bool)
    for moment in decisions:
        out[time >= moment] = ~out[time >= moment]
    trigger = np.where(out, VDD, 0.0)
    lock = np.empty_like(time)
    shift = int(round(lock_delay / step))
    lock[shift:] = np.where(out[:-shift], 0.0, VDD)
    lock[:shift] = 0.0
    return time, pd, trigger, lock


def write(path, time, pd, trigger, lock):
    np.savetxt(path, np.column_stack([time, pd, time, trigger, time, lock]))
    return path


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


# known counts

def test_decisions_outside_the_window_are_not_counted():
    _, pd, trigger, lock = traces([1.5e-6, 2.0e-6, 2.5e-6, 3.0e-6])
    assert lock_count.count(pd, trigger, lock) == (4, 0)


def test_a_reversal_inside_the_window_is_counted():
    # the second decision comes 50 ns after the first, before the 100 ns lock ends
    _, pd, trigger, lock = traces([1.5e-6, 1.55e-6, 2.5e-6])
    assert lock_count.count(pd, trigger, lock) == (3, 1)


def test_a_reversal_just_after_the_window_is_not_counted():
    _, pd, trigger, lock = traces([1.5e-6, 1.61e-6, 2.5e-6])
    assert lock_count.count(pd, trigger, lock) == (3, 0)


def test_lock_of_the_wrong_sense_counts_every_decision():
    # a lock that follows the trigger in phase, not as its complement, never opens
    _, pd, trigger, lock = traces([1.5e-6, 2.0e-6, 2.5e-6])
    assert lock_count.count(pd, trigger, VDD - lock) == (3, 3)


def test_power_down_and_supply_ramp_are_left_out():
    time, pd, trigger, lock = traces([1.5e-6, 2.0e-6], release=1e-6)
    # the trigger rises with the supply while PD is still high
    ramp = time < 0.5e-6
    trigger[ramp] = VDD * time[ramp] / 0.5e-6
    assert lock_count.count(pd, trigger, lock) == (2, 0)


# the script

def test_script_prints_both_figures(tmp_path):
    path = write(tmp_path / "lock.txt", *traces([1.5e-6, 1.55e-6, 2.5e-6, 3.0e-6]))
    done = run(str(path))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["trigger_decisions = 4", "lock_transitions = 1"]


def test_script_reads_signoff_dir(tmp_path):
    write(tmp_path / "lock.txt", *traces([1.5e-6, 2.5e-6]))
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    assert "lock_transitions = 0" in done.stdout


# broken inputs fail

def test_missing_file_fails(tmp_path):
    done = run(str(tmp_path / "lock.txt"))
    assert done.returncode == 1
    assert "cannot read" in done.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "lock.txt"
    path.write_text("0 1.8 0 1.8 0 0\n1e-9 1.8 1e-9 x 1e-9 0\n")
    assert run(str(path)).returncode == 1


def test_wrong_column_count_fails(tmp_path):
    time, pd, trigger, _ = traces([1.5e-6])
    path = tmp_path / "lock.txt"
    np.savetxt(path, np.column_stack([time, pd, time, trigger]))
    assert "six columns" in run(str(path)).stderr


def test_traces_on_different_time_points_fail(tmp_path):
    time, pd, trigger, lock = traces([1.5e-6])
    path = tmp_path / "lock.txt"
    np.savetxt(path, np.column_stack([time, pd, time, trigger, time + 1e-10, lock]))
    assert "time points" in run(str(path)).stderr


def test_a_trigger_that_never_switches_fails(tmp_path):
    time, pd, trigger, lock = traces([])
    lock[time < 1e-6] = VDD
    path = write(tmp_path / "lock.txt", time, pd, trigger, lock)
    done = run(str(path))
    assert done.returncode == 1
    assert "never switched" in done.stderr


def test_no_file_and_no_folder_fails():
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode == 2
