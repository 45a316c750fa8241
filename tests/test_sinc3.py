import math
import os
import pathlib
import random
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(CASES))

import dec_response  # noqa: E402
import make_sinc3_cases  # noqa: E402
import sinc3  # noqa: E402
from make_sinc3_cases import pattern  # noqa: E402

SCRIPT = ROOT / "tools" / "sinc3.py"
SHIFTS = {128: 6, 256: 9}


def run(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True,
                          text=True, env=env)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = int(value)
    return values


def write_record(path, bits, ratio, word, samples=None):
    count = len(bits) if samples is None else samples
    path.write_text(f"# osr {ratio}\n# word {word}\n# samples {count}\n"
                    + " ".join(map(str, bits)) + "\n", encoding="ascii")
    return path


# brute force: three boxcars of R in turn, plain integers

def boxcar(values, ratio):
    return [sum(values[start:start + ratio]) for start in range(len(values) - ratio + 1)]


def brute_words(bits, ratio):
    levels = [2 * bit - 1 for bit in bits]
    triple = boxcar(boxcar(boxcar(levels, ratio), ratio), ratio)
    step = 2 ** SHIFTS[ratio]
    words = []
    # triple[s] ends on bit s + 3R - 3 (0-based); word m ends on bit m R - 1
    for end in range(3 * ratio, len(bits) + 1, ratio):
        total = triple[end - 3 * ratio + 2]
        word = math.floor(total / step + 0.5)
        words.append(min(max(word, -32768), 32767))
    return words


def test_random_stream_matches_brute_force():
    generator = random.Random(7)
    count = 4096
    # a slow swing of the ones' density, so that the words spread
    density = [0.5 + 0.45 * math.sin(2 * math.pi * n / 2900) for n in range(count)]
    bits = [int(generator.random() < p) for p in density]
    for ratio in sinc3.RATIOS:
        words = sinc3.words(bits, ratio)
        assert len(words) == count // ratio - 2
        assert words == brute_words(bits, ratio)
        print(f"R = {ratio}: {words}")
        assert max(words) - min(words) > 20000


# kernel

@pytest.mark.parametrize("ratio", sinc3.RATIOS)
def test_kernel_is_three_boxcars(ratio):
    # a one at 3R - 3 comes out of the boxcars as h_(3R-3-s) at s, and h is symmetric
    impulse = [0] * (3 * ratio - 3) + [1] + [0] * (3 * ratio)
    triple = boxcar(boxcar(boxcar(impulse, ratio), ratio), ratio)
    taps = sinc3.kernel(ratio)
    assert len(taps) == 3 * ratio - 2
    assert list(taps) == triple[:3 * ratio - 2]
    assert not any(triple[3 * ratio - 2:])
    assert int(taps.sum()) == ratio ** 3
    assert taps[0] == taps[-1] == 1
    assert taps[(3 * ratio - 3) // 2] == 3 * ratio ** 2 // 4


@pytest.mark.parametrize("ratio, shift", SHIFTS.items())
def test_shift(ratio, shift):
    assert sinc3.shift(ratio) == shift


def test_other_ratios_fail():
    for ratio in (64, 129, 512):
        with pytest.raises(sinc3.BitstreamError, match="not one of"):
            sinc3.shift(ratio)


# known words: a factor of 2, a k off by one or a swapped sign would read
# 32767, 8192 or -16384 here

@pytest.mark.parametrize("ratio", sinc3.RATIOS)
@pytest.mark.parametrize("period, word", [("1110", 16384), ("1000", -16384), ("11100000", -8192),
                                          ("10", 0)])
def test_periodic_stream_reads_its_mean(ratio, period, word):
    assert sinc3.words(pattern(period, 8 * ratio), ratio) == [word] * 6


@pytest.mark.parametrize("ratio, word", [(128, -32384), (256, -32576)])
def test_single_one_on_the_peak_rounds_up(ratio, word):
    # h peaks at 3 R^2 / 4 and S / 2^k lands on a half, which rounds towards +inf
    bits = [0] * (3 * ratio)
    bits[3 * ratio - 1 - (3 * ratio - 3) // 2] = 1
    assert sinc3.words(bits, ratio) == [word]


@pytest.mark.parametrize("ratio, word", [(128, -21588), (256, -21717)])
def test_step_lands_on_the_newest_taps(ratio, word):
    # R ones after 3R zeros meet h_0 ... h_(R-1) in the second word, which sum
    # to C(R + 2, 3); a window a bit early or late reads another word
    bits = [0] * (3 * ratio) + [1] * ratio
    assert sinc3.words(bits, ratio) == [-32768, word]
    assert sinc3.words(bits[1:] + [1], ratio)[1] != word
    assert sinc3.words([0] + bits[:-1], ratio)[1] != word


@pytest.mark.parametrize("ratio", sinc3.RATIOS)
def test_first_word_takes_3R_bits(ratio):
    assert sinc3.words([1] * (3 * ratio - 1), ratio) == []
    assert sinc3.words([1] * (3 * ratio), ratio) == [32767]
    assert sinc3.words([1] * (4 * ratio - 1), ratio) == [32767]


# clamp

@pytest.mark.parametrize("ratio", sinc3.RATIOS)
def test_full_scale_clamps(ratio):
    assert sinc3.words([1] * (5 * ratio), ratio) == [32767] * 3
    assert sinc3.words([0] * (5 * ratio), ratio) == [-32768] * 3
    assert sinc3.word_of_sum(ratio ** 3, ratio) == 32767
    assert sinc3.word_of_sum(-ratio ** 3, ratio) == -32768


@pytest.mark.parametrize("total, word", [(31, 0), (32, 1), (-32, 0), (-33, -1), (95, 1), (96, 2)])
def test_word_of_sum_rounds_half_up(total, word):
    assert sinc3.word_of_sum(total, 128) == word


def test_bits_other_than_zero_and_one_fail():
    with pytest.raises(sinc3.BitstreamError, match="neither 0 nor 1"):
        sinc3.words([0, 1, -1] * 200, 128)


# decimator response, without the RTL

def tick_sums(bits, ratio):
    """S' with the bits as 0 and 1 at every tick after clear, as word_tb reads it."""
    full = np.convolve(np.asarray(bits, dtype=np.int64), sinc3.kernel(ratio))
    return [int(full[tick * ratio - 1]) for tick in range(1, len(bits) // ratio + 1)]


@pytest.mark.parametrize("ratio", sinc3.RATIOS)
def test_taps_come_back_from_the_impulse_stream(ratio):
    bits, positions = dec_response.impulse_stream()
    sums = tick_sums(bits, ratio)
    taps = dec_response.taps_of(sums, positions, len(bits), ratio)
    dec_response.check_taps(taps, ratio)

    sums[len(sums) // 2] += 1
    with pytest.raises(dec_response.SimulationError):
        dec_response.check_taps(dec_response.taps_of(sums, positions, len(bits), ratio), ratio)
    with pytest.raises(dec_response.SimulationError, match="ticks for"):
        dec_response.taps_of(sums[:-1], positions, len(bits), ratio)
    taps[5] += 1
    with pytest.raises(dec_response.SimulationError, match="h_5"):
        dec_response.check_taps(taps, ratio)


@pytest.mark.parametrize("ratio, droop", [(128, (-0.11, -0.43, -2.74)),
                                          (256, (-0.43, -1.74, -11.77))])
def test_droop_and_notches(ratio, droop):
    taps = sinc3.kernel(ratio)
    frequency = np.array(dec_response.DROOP_HZ)
    x = np.pi * frequency / dec_response.CLOCK_HZ
    closed = np.abs(np.sin(ratio * x) / (ratio * np.sin(x))) ** 3
    assert dec_response.gain(taps, frequency) == pytest.approx(closed, rel=1e-9)
    assert 20 * np.log10(closed) == pytest.approx(droop, abs=0.006)
    rate = dec_response.CLOCK_HZ / ratio
    assert dec_response.notches(taps) == [rate, 2 * rate, 3 * rate]


# command line

def test_committed_cases_match_their_generator():
    high = pattern("1110", 384)
    assert sinc3.read_record(CASES / "sinc3_r128.txt") == (128, 16384, high)
    assert sinc3.read_record(CASES / "sinc3_r256.txt") == (256, -16384, pattern("1000", 768))
    assert sinc3.read_bits(CASES / "sinc3_truncated.txt") == high[:300]
    assert sinc3.read_bits(CASES / "sinc3_mislabelled.txt") == high
    assert sinc3.read_bits(CASES / "sinc3_no_word.txt") == high
    for name in ("r128", "r256", "garbled", "truncated", "mislabelled", "no_word"):
        first = (CASES / f"sinc3_{name}.txt").read_text().splitlines()[0]
        assert make_sinc3_cases.HEADER in first


@pytest.mark.parametrize("name, word", [("sinc3_r128.txt", 16384), ("sinc3_r256.txt", -16384)])
def test_command_prints_word_and_difference(name, word):
    result = run(CASES / name)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"sinc3_word": word, "word_sinc3_diff": 0}


def test_command_gives_the_pins_less_sinc3(tmp_path):
    path = write_record(tmp_path / "word_bits.txt", pattern("1110", 384), 128, 16381)
    assert figures(run(path).stdout) == {"sinc3_word": 16384, "word_sinc3_diff": -3}


def test_post_mode_reads_the_run_folder(tmp_path):
    write_record(tmp_path / "word_bits.txt", pattern("1000", 768), 256, -16380)
    result = run(env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"sinc3_word": -16384, "word_sinc3_diff": 4}


# bad records must fail

@pytest.mark.parametrize("name, message", [
    ("sinc3_garbled.txt", "'x' is not a bit"),
    ("sinc3_truncated.txt", "truncated, 300 bits of 384"),
    ("sinc3_mislabelled.txt", "384 bits, but the first word at R = 256 takes 768"),
    ("sinc3_no_word.txt", "no '# word N' line"),
])
def test_bad_case_fails(name, message):
    result = run(CASES / name)
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("ratio, word, samples, message", [
    (64, 0, None, "R = 64 is not one of"),
    (128, 40000, None, "word 40000 is not a 16-bit word"),
    (128, "1.5", None, "'# word 1.5' is not an integer"),
    (128, 0, 380, "384 bits, but the header says 380"),
])
def test_mislabelled_record_fails(tmp_path, ratio, word, samples, message):
    path = write_record(tmp_path / "word_bits.txt", pattern("1110", 384), ratio, word, samples)
    result = run(path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr


def test_missing_record_fails(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_post_mode_without_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run(env=env)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_post_mode_without_record_fails(tmp_path):
    result = run(env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 1
    assert "word_bits.txt: cannot read" in result.stderr


def test_run_without_word_gives_no_figure(tmp_path):
    path = tmp_path / "word_bits.txt"
    path.write_text("# hackle convert: the run ends before the first word\n# word none\n")
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == ""
    assert "ends before the first word" in result.stderr


def test_run_without_word_but_with_bits_fails(tmp_path):
    path = tmp_path / "word_bits.txt"
    path.write_text("# word none\n# samples 4\n1 0 1 1\n")
    result = run(path)
    assert result.returncode == 1
    assert "holds bits" in result.stderr


def test_record_without_osr_fails(tmp_path):
    path = tmp_path / "word_bits.txt"
    path.write_text("# word 0\n# samples 384\n" + " ".join(["1", "0"] * 192) + "\n")
    result = run(path)
    assert result.returncode == 1
    assert "no '# osr N' line" in result.stderr
