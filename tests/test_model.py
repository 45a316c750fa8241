import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))

import characterise  # noqa: E402
import mean_code  # noqa: E402
import sndr  # noqa: E402


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


def dc_mean(folder, parameters, vin, name):
    bits = characterise.model_run(folder, parameters, name, (f"+dc_fs={vin}", "+count=128"))
    return mean_code.triangular_mean(mean_code.read_bits(bits))


# known answers

def test_dc_input_in_both_signs(folder):
    # a swapped DAC or quantizer sign would give the negated mean or a rail
    assert dc_mean(folder, {}, 0.25, "plus") == pytest.approx(0.25, abs=0.005)
    assert dc_mean(folder, {}, -0.25, "minus") == pytest.approx(-0.25, abs=0.005)


def test_offset_moves_the_mean_by_its_share_of_full_scale(folder):
    # 8 mV of int1 offset is 0.01 of the 0.8 V full scale
    shifted = dc_mean(folder, {"offset1_mv": 8.0}, 0.0, "offset")
    assert shifted == pytest.approx(0.01, abs=0.003)


def test_nominal_sine_matches_the_ideal_loop(folder):
    bits = characterise.model_run(folder, {}, "sine", ("+amplitude_fs=0.5", "+count=66560"))
    figures = sndr.analyse(sndr.read_stream(bits))
    assert figures.signal_dbfs == pytest.approx(-6.02, abs=0.1)
    assert 82 < figures.sndr_db < 87


def test_long_lock_loses_bits(folder):
    # a window past a period makes the delayed decision miss the DFF edge
    bits = characterise.model_run(folder, {"lock_ns": 1200.0}, "lock",
                                  ("+amplitude_fs=0.5", "+count=66560"))
    assert sndr.analyse(sndr.read_stream(bits)).sndr_db < 72


# bad inputs

def test_unknown_parameter_fails(folder):
    with pytest.raises(characterise.RunError):
        characterise.model_run(folder, {"gain_typo_db": 60.0}, "typo", ("+count=128",))


def test_header_without_mismatch_switch_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1\n")
    with pytest.raises(characterise.RunError):
        characterise.mismatch_header(header, tmp_path, characterise.QUANTIZER_SEED)


def test_missing_figure_fails(tmp_path):
    deck = tmp_path / "empty.sp"
    deck.write_text("no figures\n.control\necho done\n.endc\n.end\n")
    with pytest.raises(characterise.RunError):
        characterise.run(deck, tmp_path, ("pm_dm",))


# compiled logic in our own decks

def test_cosim_logic_is_copied_under_a_relative_name(tmp_path):
    # ngspice lowercases sim_args, so an absolute path with a capital letter breaks
    logic = tmp_path / "Build" / "seq.vvp"
    logic.parent.mkdir()
    logic.write_text("#! vvp\n")
    run = tmp_path / "Run"
    run.mkdir()
    line = f'.model seq_logic d_cosim simulation="ivlng" sim_args=["{logic}"]'
    assert characterise.local_logic(line, run) == '.model seq_logic d_cosim simulation="ivlng" sim_args=["./seq.vvp"]'
    assert (run / "seq.vvp").read_text() == "#! vvp\n"


def test_missing_cosim_logic_fails_at_once(tmp_path):
    line = f'.model seq_logic d_cosim simulation="ivlng" sim_args=["{tmp_path / "none.vvp"}"]'
    with pytest.raises(characterise.RunError, match="make rtl"):
        characterise.local_logic(line, tmp_path)


def test_coupling_fit_recovers_a_line():
    # plus - minus grows by 1 uV a clock from clock 42, and is 3 uV at clock 27,
    # over a 50 mV supply step: 0.02 mV/V of drift and 0.06 mV/V of jump
    minus = [0.1] * 12
    plus = [0.1 + 3e-6 + 1e-6 * (42 + k - 27) for k in range(12)]
    figures = characterise.coupling_fit(minus, plus, 0.05)
    assert figures["drift1_mv_v"] == pytest.approx(0.02, rel=1e-5)
    assert figures["jump1_mv_v"] == pytest.approx(0.06, rel=1e-5)


def test_at_once_raises_a_failed_run_after_the_others(tmp_path):
    ended = []

    def good(where):
        ended.append(where.name)
        return where.name

    def bad(where):
        raise characterise.RunError("planted")

    with pytest.raises(characterise.RunError):
        characterise.at_once(tmp_path, {"bad": bad, "good": good})
    assert ended == ["good"]
    assert (tmp_path / "bad").is_dir() and (tmp_path / "good").is_dir()
    assert characterise.at_once(tmp_path, {"a": good, "b": good}) == {"a": "a", "b": "b"}
