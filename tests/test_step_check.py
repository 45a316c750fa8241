import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import step_check  # noqa: E402

CASE = ROOT / "tests" / "cases" / "int_step_run.log"


def write_params(path, **values):
    path.write_text("".join(f"{key} {value}\n" for key, value in values.items()))
    return path


# transistor steps from a run log

def test_steps_keep_both_bits_in_order():
    steps = step_check.transistor_steps(CASE)
    assert [name for name, *_ in steps] == ["first after reset, d = 1", "first after reset, d = 0",
                                          "full scale, d = 1 to 0"]
    assert steps[0][1:] == (-2e-4, -0.12, -0.119)
    assert steps[1][1:] == (1e-4, 0.2, 0.1995)
    assert steps[2][1:] == (1e-3, 0.321, 0.3209)


def test_a_step_printed_once_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("\n".join(CASE.read_text().splitlines()[:4] + CASE.read_text().splitlines()[7:]))
    with pytest.raises(step_check.CheckError, match="twice"):
        step_check.transistor_steps(log)


def test_missing_or_garbled_log_fails(tmp_path):
    with pytest.raises(step_check.CheckError, match="cannot read"):
        step_check.transistor_steps(tmp_path / "none.log")
    garbled = tmp_path / "garbled.log"
    garbled.write_text(CASE.read_text().replace("f1_early", "f1 early"))
    with pytest.raises(step_check.CheckError, match="f1_early"):
        step_check.transistor_steps(garbled)


# the model's trajectory

def test_linear_step_follows_its_single_pole(tmp_path):
    # no kick, no slewing, 89 degrees of margin: 0.32 V less exp(-wu t)
    params = write_params(tmp_path / "p.params", kick1=0.0, slew1_v_us=1e6, ugf1_mhz=10.0, pm1_deg=89.0)
    value, = step_check.model_trajectory(params, [(0.0, 0.32, 16.0)], tmp_path)
    assert value == pytest.approx(0.32 * (1 - math.exp(-2 * math.pi * 10e6 * 16e-9)), rel=0.02)


def test_kick_and_slew_have_their_sign_and_size(tmp_path):
    # the kick takes the output the wrong way by kick times the step, then it slews back
    params = write_params(tmp_path / "p.params", kick1=1.0, slew1_v_us=8.0, ugf1_mhz=20.0, pm1_deg=80.0)
    kicked, slewing = step_check.model_trajectory(params, [(0.0, 0.32, 0.0), (0.0, 0.32, 10.0)], tmp_path)
    assert kicked == pytest.approx(-0.32, abs=1e-6)
    assert slewing == pytest.approx(-0.32 + 8.0 * 0.010, abs=1e-4)


def test_unreadable_parameters_fail(tmp_path):
    params = tmp_path / "p.params"
    params.write_text("kick1 one\n")
    with pytest.raises(step_check.CheckError):
        step_check.model_trajectory(params, [(0.0, 0.32, 10.0)], tmp_path)
