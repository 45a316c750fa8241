import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(CASES))

import make_sndr_cases  # noqa: E402
import sndr  # noqa: E402
from make_sndr_cases import ideal_stream, modulate, sine  # noqa: E402

SCRIPT = ROOT / "tools" / "sndr.py"
RECORD = 66560


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True,
                          text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def write_stream(path, bits, samples=None):
    count = len(bits) if samples is None else samples
    path.write_text(f"# samples {count}\n" + " ".join(map(str, bits)) + "\n", encoding="ascii")
    return path


@pytest.fixture(scope="module")
def loop():
    inputs = np.array(sine(0.5, 1e3, RECORD))
    bits, trace = modulate(inputs)
    return inputs, np.array(bits), np.array(trace)


# ideal loop against its own error sequence

def test_ideal_loop_matches_its_shaped_error(loop):
    inputs, bits, trace = loop
    y = 2.0 * bits - 1.0

    # With e = y - v2 / (a1 a2) the loop is exactly y[n] = u[n-2] + (1 - z^-1)^2 e[n].
    error = y - trace / (0.2 * 0.5)
    shaped = error[2:] - 2 * error[1:-1] + error[:-2]
    assert np.max(np.abs(y[2:] - inputs[:-2] - shaped)) < 1e-9

    # in-band noise from the Hann spectrum of e and the NTF
    window = np.hanning(RECORD + 1)[:-1]
    power = 2 * np.abs(np.fft.rfft(error * window)) ** 2 / (RECORD * np.sum(window ** 2))
    ntf = (2 * np.sin(np.pi * np.arange(len(power)) / RECORD)) ** 4
    edge = RECORD // (2 * 128)
    noise = np.sum(ntf[1:edge + 1] * power[1:edge + 1])
    reference = 10 * math.log10(0.125 / noise)

    measured = sndr.analyse(bits)
    print(f"sndr_db {measured.sndr_db:.2f}, from e and NTF {reference:.2f}")
    assert 80 < measured.sndr_db < 86
    assert measured.sndr_db == pytest.approx(reference, abs=1.0)
    assert measured.signal_dbfs == pytest.approx(-6.02, abs=0.02)


def test_sign_flipped_stream_reads_the_same(loop):
    bits = loop[1]
    straight = sndr.analyse(bits)
    flipped = sndr.analyse(1 - bits)
    print(f"straight {straight}, flipped {flipped}")
    assert flipped == pytest.approx(straight, abs=1e-9)


# known levels

def test_half_scale_sine_reads_minus_six():
    measured = sndr.measure(sine(0.5, 1e3, RECORD))
    print(measured)
    assert measured.signal_dbfs == pytest.approx(-6.02, abs=0.1)
    assert sndr.measure(sine(1.0, 1e3, RECORD)).signal_dbfs == pytest.approx(0.0, abs=0.1)


def test_window_holds_leakage_off_a_whole_cycle():
    # 25.6 cycles in 65536 samples, where a Hann window reads about 53 dB
    pure = sndr.measure(sine(0.5, 1e3, 65536))
    streamed = sndr.analyse(modulate(sine(0.5, 1e3, 65536))[0])
    print(f"pure {pure}, through the loop {streamed}")
    assert pure.sndr_db > 85
    assert pure.signal_dbfs == pytest.approx(-6.02, abs=0.1)
    assert streamed.sndr_db > 80


def test_offset_stays_in_the_dc_bins():
    measured = sndr.measure(0.1 + np.array(sine(0.4, 1e3, RECORD)))
    print(measured)
    assert measured.sndr_db > 150
    assert measured.tone_dbfs < -150


def test_added_tone_reads_its_level():
    inputs = np.array(sine(0.5, 1e3, RECORD)) + np.array(sine(1e-3, 5e3, RECORD))
    measured = sndr.analyse(modulate(inputs)[0])
    print(measured)
    assert measured.tone_dbfs == pytest.approx(-60.0, abs=0.5)
    assert measured.signal_dbfs == pytest.approx(-6.02, abs=0.1)


@pytest.mark.parametrize("large, small", [(1e3, 3e3), (3e3, 1e3)])
def test_largest_is_picked_in_both_orders(large, small):
    def tones(*pairs):
        return sum(np.array(sine(amplitude, frequency, RECORD)) for amplitude, frequency in pairs)

    measured = sndr.measure(tones((0.5, large), (0.1, small)))
    assert measured.signal_dbfs == pytest.approx(-6.02, abs=0.01)
    assert measured.tone_dbfs == pytest.approx(-20.0, abs=0.01)

    measured = sndr.measure(tones((0.5, 2e3), (1e-3, large + 4e3), (3e-4, small + 4e3)))
    assert measured.tone_dbfs == pytest.approx(-60.0, abs=0.01)


def test_minimum_record_is_32_band_bins():
    bits = ideal_stream(8192)
    assert math.isfinite(sndr.analyse(bits).sndr_db)
    with pytest.raises(sndr.BitstreamError, match="too short"):
        sndr.analyse(bits[:8191])
    with pytest.raises(sndr.BitstreamError, match="too short"):
        sndr.analyse(bits, osr=256)


# command line

def test_command_prints_three_figures(tmp_path):
    result = run(write_stream(tmp_path / "bits.txt", ideal_stream()))
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == [
        "sndr_db", "signal_dbfs", "tone_dbfs"]
    values = figures(result.stdout)
    print(values)
    assert 80 < values["sndr_db"] < 86
    assert values["signal_dbfs"] == pytest.approx(-6.02, abs=0.02)
    assert values["tone_dbfs"] < -90


def test_command_takes_the_osr(tmp_path):
    path = write_stream(tmp_path / "bits.txt", ideal_stream())
    narrow = figures(run(path).stdout)["sndr_db"]
    wide = figures(run(path, "--osr", "32").stdout)["sndr_db"]
    print(f"OSR 128 {narrow:.2f}, OSR 32 {wide:.2f}")
    assert narrow - wide > 25


def test_committed_cases_match_their_generator():
    bits = ideal_stream(8192)
    assert sndr.read_bits(CASES / "sndr_no_header.txt") == bits
    assert sndr.read_bits(CASES / "sndr_truncated.txt") == bits
    assert sndr.read_stream(CASES / "sndr_short.txt") == bits[:4096]
    assert make_sndr_cases.HEADER in (CASES / "sndr_garbled.txt").read_text().splitlines()[0]


# bad input must fail

@pytest.mark.parametrize("name, message", [
    ("sndr_truncated.txt", "truncated, 8192 bits of 66560"),
    ("sndr_garbled.txt", "'x' is not a bit"),
    ("sndr_no_header.txt", "no '# samples N' line"),
    ("sndr_short.txt", "too short"),
])
def test_bad_case_fails(name, message):
    result = run(CASES / name)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


def test_no_header_case_passes_once_it_has_one(tmp_path):
    text = (CASES / "sndr_no_header.txt").read_text()
    (tmp_path / "bits.txt").write_text("# samples 8192\n" + text)
    assert run(tmp_path / "bits.txt").returncode == 0


def test_extra_bits_fail(tmp_path):
    result = run(write_stream(tmp_path / "bits.txt", ideal_stream(8192), samples=8000))
    assert result.returncode != 0
    assert "header says 8000" in result.stderr


def test_garbled_count_fails(tmp_path):
    result = run(write_stream(tmp_path / "bits.txt", ideal_stream(8192), samples="8192.5"))
    assert result.returncode != 0
    assert "not a count" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_bits_other_than_zero_and_one_fail():
    with pytest.raises(sndr.BitstreamError):
        sndr.analyse([0, 1, 2] * 4000)
