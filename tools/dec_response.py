#!/usr/bin/env python3
"""Frequency response of hackle's sinc3 decimator, from the RTL's own impulse response."""

import argparse
import math
import os
import pathlib
import subprocess
import sys
import tempfile
from typing import NamedTuple

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import sinc3  # noqa: E402
from mean_code import BitstreamError  # noqa: E402

CLOCK_HZ = 2.56e6
RATIOS = sinc3.RATIOS
BAND_HZ = 10e3
DROOP_HZ = (1e3, 2e3, 5e3)
NOTCHES = 3
OVR_LIMIT = 15728
TESTBENCH = ROOT / "model" / "word_tb.sv"
DECIMATOR = ROOT / "rtl" / "hackle_dec.sv"
PLOT = ROOT / "doc" / "decimator_response.png"

# Ones 4R + 1 apart at the larger R: no window of either R holds two, and each
# one sits a bit later in the word period than the last, so R of them reach
# every tap.
SPACING = 4 * max(RATIOS) + 1
FIRST_ONE = 3 * max(RATIOS)


class SimulationError(Exception):
    pass


class Decimated(NamedTuple):
    words: dict  # R: words in order
    overrange: dict  # R: OVR with each word
    sums: dict  # R: S' at every tick after clear, the first two among them


def kit_models():
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    folder = kit / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    files = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise SimulationError("the kit's cell models are missing: " + ", ".join(missing))
    return files


def compile_bench(folder):
    binary = pathlib.Path(folder) / "word.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "word_tb", "-o",
               str(binary), *map(str, kit_models()), str(DECIMATOR), str(TESTBENCH)]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise SimulationError(f"iverilog: {error}") from error
    if result.returncode != 0:
        raise SimulationError("iverilog: " + (result.stdout + result.stderr).strip())
    return binary


def read_table(path, fields):
    """Rows 'R value ...' of a word_tb file, by R; it must end with '# end'."""
    try:
        lines = pathlib.Path(path).read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SimulationError(f"{path}: cannot read ({error})") from error
    if not lines or lines[-1] != "# end":
        raise SimulationError(f"{path}: no '# end' line, so the run stopped early")
    rows = {ratio: [] for ratio in RATIOS}
    header = {}
    for number, line in enumerate(lines, start=1):
        parts = line.split()
        if parts[:1] == ["#"]:
            if len(parts) == 3:
                header[parts[1]] = parts[2]
            continue
        try:
            values = [int(part) for part in parts]
        except ValueError:
            values = []
        if len(values) != fields or values[0] not in rows:
            raise SimulationError(f"{path}:{number}: unparsed line '{line}'")
        rows[values[0]].append(values[1:])
    return rows, header


def simulate(bits_path, folder, count, sums=False):
    """A bit record through hackle_dec at both R, clear falling just before its first bit."""
    folder = pathlib.Path(folder).resolve()
    bits_path = pathlib.Path(bits_path).resolve()
    binary = compile_bench(folder)
    stem = bits_path.stem
    words_path = folder / f"{stem}.words"
    sums_path = folder / f"{stem}.sums"
    command = ["vvp", "-n", str(binary), f"+bits={bits_path}", f"+words={words_path}"]
    if sums:
        command.append(f"+sums={sums_path}")
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    except OSError as error:
        raise SimulationError(f"vvp: {error}") from error
    output = (result.stdout + result.stderr).strip()
    if result.returncode != 0 or "$finish called" not in output:
        raise SimulationError(f"word_tb on {bits_path} failed: {output}")

    rows, header = read_table(words_path, 3)
    if header.get("bits") != str(count):
        raise SimulationError(f"{words_path}: word_tb read {header.get('bits')} bits, not {count}")
    words = {ratio: [row[0] for row in rows[ratio]] for ratio in RATIOS}
    overrange = {ratio: [bool(row[1]) for row in rows[ratio]] for ratio in RATIOS}
    totals = {ratio: [] for ratio in RATIOS}
    if sums:
        table, _ = read_table(sums_path, 2)
        totals = {ratio: [row[0] for row in table[ratio]] for ratio in RATIOS}
    return Decimated(words, overrange, totals)


def compare(bits, decimated):
    """The RTL's words must be sinc3.words() of the same bits, with OVR past 15728."""
    for ratio in RATIOS:
        expected = sinc3.words(bits, ratio)
        words = decimated.words[ratio]
        if len(words) != len(expected):
            raise SimulationError(f"R = {ratio}: {len(words)} words from the RTL, "
                                  f"{len(expected)} from sinc3.words()")
        for index, (word, reference) in enumerate(zip(words, expected)):
            if word != reference:
                raise SimulationError(f"R = {ratio}: word {index} (ending on bit "
                                      f"{(index + 3) * ratio}) is {word} from the RTL and "
                                      f"{reference} from sinc3.words()")
        for index, (word, flag) in enumerate(zip(words, decimated.overrange[ratio])):
            if flag != (abs(word) > OVR_LIMIT):
                raise SimulationError(f"R = {ratio}: word {index} is {word} with OVR {int(flag)}")


def impulse_stream():
    """Single ones in zeros, and where they are."""
    positions = [FIRST_ONE + index * SPACING for index in range(max(RATIOS))]
    count = (positions[-1] // max(RATIOS) + 4) * max(RATIOS)
    bits = [0] * count
    for position in positions:
        bits[position] = 1
    return bits, positions


def taps_of(totals, positions, count, ratio):
    """h read off S' at each tick: each tick's window holds one bit set or none."""
    # With bits as 0 and 1, S' is h_j alone for a single one j bits before the tick.
    if len(totals) != count // ratio:
        raise SimulationError(f"R = {ratio}: {len(totals)} ticks for {count} bits")
    span = 3 * ratio
    ones = np.asarray(positions)
    taps = [None] * span
    for index, total in enumerate(totals):
        lags = (index + 1) * ratio - 1 - ones
        inside = lags[(lags >= 0) & (lags < span)]
        if len(inside) == 0:
            if total != 0:
                raise SimulationError(f"R = {ratio}: tick {index + 1} holds no one, "
                                      f"but S' = {total}")
            continue
        lag = int(inside[0])
        if taps[lag] is not None and taps[lag] != total:
            raise SimulationError(f"R = {ratio}: h_{lag} read as {taps[lag]} and {total}")
        taps[lag] = total
    missing = [lag for lag, tap in enumerate(taps) if tap is None]
    if missing:
        raise SimulationError(f"R = {ratio}: taps {missing[:4]} ... not reached")
    if taps[span - 2:] != [0, 0]:
        raise SimulationError(f"R = {ratio}: h_{span - 2} and h_{span - 1} are {taps[span - 2:]}, "
                              "past the 3R - 2 taps")
    return np.array(taps[:span - 2], dtype=np.int64)


def check_taps(taps, ratio):
    reference = sinc3.kernel(ratio)
    if len(taps) != len(reference):
        raise SimulationError(f"R = {ratio}: {len(taps)} taps, sinc3.kernel() has {len(reference)}")
    wrong = np.flatnonzero(taps != reference)
    if len(wrong):
        lag = int(wrong[0])
        raise SimulationError(f"R = {ratio}: h_{lag} is {taps[lag]} from the RTL and "
                              f"{reference[lag]} from sinc3.kernel()")


def impulse_responses(folder):
    """Every tap at both R, from hackle_dec in Icarus, checked against sinc3.kernel()."""
    bits, positions = impulse_stream()
    path = pathlib.Path(folder) / "impulse.bits"
    with open(path, "w", encoding="ascii") as stream:
        stream.write(f"# single ones {SPACING} bits apart\n# samples {len(bits)}\n")
        for start in range(0, len(bits), 64):
            stream.write(" ".join(map(str, bits[start:start + 64])) + "\n")
    decimated = simulate(path, folder, len(bits), sums=True)
    compare(bits, decimated)
    responses = {}
    for ratio in RATIOS:
        taps = taps_of(decimated.sums[ratio], positions, len(bits), ratio)
        check_taps(taps, ratio)
        responses[ratio] = taps
    return responses


def gain(taps, frequencies):
    """|H(f)| of the taps at the bit rate, 1 at DC."""
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    phase = np.exp(-2j * np.pi * np.outer(frequencies / CLOCK_HZ, np.arange(len(taps))))
    return np.abs(phase @ taps.astype(float)) / float(np.sum(taps))


def notches(taps, count=NOTCHES):
    """The first zeros of H, to 1 Hz: the first local minima of |H| on a 1 Hz grid."""
    magnitude = np.abs(np.fft.rfft(taps.astype(float), int(CLOCK_HZ)))
    inner = magnitude[1:-1]
    minima = np.flatnonzero((inner < magnitude[:-2]) & (inner <= magnitude[2:])) + 1
    if len(minima) < count:
        raise SimulationError(f"{len(minima)} notches below {CLOCK_HZ / 2:.0f} Hz")
    return [float(frequency) for frequency in minima[:count]]


def decibels(value):
    return 20 * math.log10(value)


def figures(responses):
    values = {}
    for ratio, taps in responses.items():
        for frequency, level in zip(DROOP_HZ, gain(taps, DROOP_HZ)):
            values[f"droop_r{ratio}_{frequency / 1e3:.0f}khz_db"] = decibels(level)
        for index, frequency in enumerate(notches(taps), start=1):
            values[f"notch{index}_r{ratio}_khz"] = frequency / 1e3
    return values


def plot(responses, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    grid = set(np.geomspace(10, CLOCK_HZ / 2, 4000))
    for ratio in RATIOS:
        # the notches themselves, so that each dip reaches the floor
        grid.update(np.arange(1, ratio // 2 + 1) * CLOCK_HZ / ratio)
    frequency = np.array(sorted(grid))

    colours = {128: "tab:blue", 256: "tab:red"}
    fig, axis = plt.subplots(figsize=(6.4, 3.6))
    for ratio, taps in responses.items():
        level = 20 * np.log10(np.maximum(gain(taps, frequency), 1e-12))
        axis.semilogx(frequency, level, lw=0.7, color=colours[ratio],
                      label=f"R = {ratio}, {3 * ratio - 2} taps")
    axis.axvline(BAND_HZ, color="black", ls="--", lw=0.8, label="band edge, 10 kHz")
    # word rates as markers on the top edge, since R = 256's falls on the band edge
    for ratio in RATIOS:
        axis.plot(CLOCK_HZ / ratio, 2, "v", color=colours[ratio], ms=6, clip_on=False,
                  label=f"word rate at R = {ratio}, {CLOCK_HZ / ratio / 1e3:.0f} kS/s")
    axis.set_xlim(10, CLOCK_HZ / 2)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|H| (dB)")
    axis.set_title("hackle_dec, from the RTL's impulse response in Icarus", fontsize=9)
    axis.legend(fontsize=7, loc="lower left")
    axis.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    plt.close(fig)


def draw(out=PLOT, folder=None):
    """Impulse responses, their figures printed and their plot; returns the figures."""
    with tempfile.TemporaryDirectory() as scratch:
        if folder:
            pathlib.Path(folder).mkdir(parents=True, exist_ok=True)
        responses = impulse_responses(folder or scratch)
    values = figures(responses)
    for name, value in values.items():
        print(f"{name} = {value:.3f}")
    plot(responses, out)
    print(f"{out}: decimator response at R = {' and '.join(map(str, RATIOS))}, "
          f"{' and '.join(str(3 * ratio - 2) for ratio in RATIOS)} taps equal to sinc3.kernel()")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(PLOT), help=f"plot (default {PLOT.relative_to(ROOT)})")
    parser.add_argument("--folder", help="run folder to keep (default: a temporary one)")
    args = parser.parse_args(argv)
    try:
        draw(pathlib.Path(args.out), args.folder)
    except (SimulationError, BitstreamError, OSError, ImportError) as error:
        print(f"dec_response: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
