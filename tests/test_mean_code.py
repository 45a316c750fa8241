import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(CASES))

import mean_code  # noqa: E402
from make_cases import ideal_loop  # noqa: E402

SCRIPT = ROOT / "tools" / "mean_code.py"


def run(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True,
                          text=True, env=env)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


# known means

def test_constant_streams():
    assert mean_code.triangular_mean([1] * 128) == 1.0
    assert mean_code.triangular_mean([0] * 128) == -1.0
    assert mean_code.triangular_mean([1, 0] * 64) == 0.0


def test_period_four_pattern_is_exact():
    # every residue class mod 4 carries the same weight, 1040 of 4160
    assert mean_code.triangular_mean([1, 1, 1, 0] * 32) == pytest.approx(0.5, abs=1e-12)
    assert mean_code.triangular_mean([0, 1, 0, 0] * 32) == pytest.approx(-0.5, abs=1e-12)


def test_weights_are_a_triangle():
    weights = mean_code.triangular_weights(128)
    assert weights[:3] == [1, 2, 3]
    assert weights[63] == weights[64] == 64
    assert weights[-1] == 1
    assert sum(weights) == 4160


# unequal weights in both orders

@pytest.mark.parametrize("position, weight", [(0, 1), (63, 64), (64, 64), (127, 1), (31, 32), (96, 32)])
def test_single_one_carries_its_weight(position, weight):
    bits = [0] * 128
    bits[position] = 1
    assert mean_code.triangular_mean(bits) == pytest.approx((-4160 + 2 * weight) / 4160, abs=1e-12)


def test_ramp_and_its_reverse_agree():
    bits = [1] * 40 + [0] * 88
    forward = mean_code.triangular_mean(bits)
    backward = mean_code.triangular_mean(bits[::-1])
    assert forward == pytest.approx(backward, abs=1e-12)
    # a uniform mean would give -0.375; the triangle gives less weight to the edge
    assert forward == pytest.approx((2 * sum(range(1, 41)) - 4160) / 4160, abs=1e-12)


def test_start_skips_the_leading_bits():
    bits = [1] * 32 + [0] * 128
    assert mean_code.triangular_mean(bits, start=32) == -1.0
    assert mean_code.triangular_mean(bits, start=0) > -1.0


# ideal second-order loop of known input

@pytest.mark.parametrize("u", [-0.5, -0.3, 0.0, 0.25, 0.5, 0.7])
def test_ideal_loop_mean(u):
    assert mean_code.triangular_mean(ideal_loop(u, 160), start=32) == pytest.approx(u, abs=0.002)


def test_committed_case_matches_its_generator():
    assert mean_code.read_bits(CASES / "ideal_u0p3.txt") == ideal_loop(0.3, 160)


def test_sign_flipped_stream_flips_the_mean():
    bits = mean_code.read_bits(CASES / "ideal_u0p3.txt")
    flipped = [1 - b for b in bits]
    mean = mean_code.triangular_mean(bits, start=32)
    assert mean == pytest.approx(0.3, abs=0.002)
    assert mean_code.triangular_mean(flipped, start=32) == pytest.approx(-mean, abs=1e-12)


def test_command_prints_error_from_header():
    result = run(str(CASES / "ideal_u0p3.txt"), "--start", "32")
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["mean_fs"] == pytest.approx(0.3, abs=0.002)
    assert values["error_fs"] < 0.002


def test_command_catches_wrong_input():
    values = figures(run(str(CASES / "ideal_u0p3.txt"), "--start", "32", "--input", "0.15").stdout)
    assert values["error_fs"] == pytest.approx(0.15, abs=0.002)


def test_command_names_the_error_as_asked():
    result = run(str(CASES / "ideal_u0p3.txt"), "--start", "32", "--input", "0.15",
                 "--error-name", "channel_change_fs")
    values = figures(result.stdout)
    assert values["channel_change_fs"] == pytest.approx(0.15, abs=0.002)
    assert "error_fs" not in values


def test_post_mode_reads_the_run_folder(tmp_path):
    bits = ideal_loop(-0.25, 160)[32:]
    (tmp_path / "bits.txt").write_text("# vin_fs -0.25\n" + " ".join(map(str, bits)) + "\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run(env=env)
    assert result.returncode == 0
    assert figures(result.stdout)["error_fs"] < 0.002


# bad input must fail

def test_truncated_file_fails():
    result = run(str(CASES / "truncated_u0p3.txt"), "--start", "32")
    assert result.returncode != 0
    assert "truncated" in result.stderr
    assert "error_fs" not in result.stdout


def test_garbled_file_fails():
    result = run(str(CASES / "garbled_u0p3.txt"), "--start", "32")
    assert result.returncode != 0
    assert "is not a bit" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(str(tmp_path / "absent.txt"))
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_empty_file_fails(tmp_path):
    (tmp_path / "bits.txt").write_text("# vin_fs 0.1\n")
    assert run(str(tmp_path / "bits.txt")).returncode != 0


def test_post_mode_without_input_fails(tmp_path):
    (tmp_path / "bits.txt").write_text(" ".join(["1"] * 128) + "\n")
    result = run(env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode != 0
    assert "vin_fs" in result.stderr


def test_post_mode_without_folder_fails():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    assert run(env=env).returncode != 0
