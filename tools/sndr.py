#!/usr/bin/env python3
"""SNDR, signal and largest in-band tone of a 1-bit delta-sigma bitstream."""

import argparse
import math
import sys
from typing import NamedTuple

import numpy as np

from mean_code import BitstreamError, header_value, read_bits

OSR = 128
SIGNAL_SIDE_BINS = 5

# Bins 0 to 4 hold the main lobe of a DC offset and are left out. A record needs
# 32 bins up to the band edge (8192 samples at OSR 128), which leaves at least 16
# for noise beside the DC and signal bins.
DC_BINS = 5
MIN_BAND_BINS = 32
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)


class Figures(NamedTuple):
    sndr_db: float
    signal_dbfs: float
    tone_dbfs: float


def blackman_harris(count):
    phase = 2 * np.pi * np.arange(count) / count
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def band_bins(count, osr=OSR):
    return count // (2 * osr)


def measure(levels, osr=OSR):
    """Figures of a record in full scale, where a sine of amplitude 1 is 0 dBFS."""
    levels = np.asarray(levels, dtype=float)
    if osr < 1:
        raise BitstreamError(f"OSR {osr} is not a positive integer")
    edge = band_bins(len(levels), osr)
    if edge < MIN_BAND_BINS:
        raise BitstreamError(
            f"too short: {len(levels)} samples give {edge} bins up to fs/(2*{osr}), "
            f"need {MIN_BAND_BINS} (at least {2 * osr * MIN_BAND_BINS} samples)")

    # Power per bin is scaled by the noise-equivalent bandwidth, so summed bins read
    # the true power of noise and of a whole main lobe alike.
    window = blackman_harris(len(levels))
    spectrum = np.fft.rfft(levels * window)
    power = 2 * np.abs(spectrum) ** 2 / (len(levels) * np.sum(window ** 2))

    # signal and the rest of the band
    peak = DC_BINS + int(np.argmax(power[DC_BINS:edge + 1]))
    low = max(peak - SIGNAL_SIDE_BINS, DC_BINS)
    signal = np.sum(power[low:peak + SIGNAL_SIDE_BINS + 1])
    if signal == 0:
        raise BitstreamError("no signal in band")
    rest = np.ones(edge + 1, dtype=bool)
    rest[:DC_BINS] = False
    rest[low:peak + SIGNAL_SIDE_BINS + 1] = False
    noise = np.sum(power[:edge + 1][rest])

    # The tone is the largest in-band bin outside the DC and signal bins, read as a
    # sine on that bin through the coherent gain. A tone midway between bins reads 0.83 dB low.
    tone = 2 * np.max(np.abs(spectrum[:edge + 1][rest])) / np.sum(window)

    return Figures(sndr_db=10 * math.log10(signal / noise),
                   signal_dbfs=10 * math.log10(signal / 0.5),
                   tone_dbfs=20 * math.log10(tone))


def analyse(bits, osr=OSR):
    """Figures of a bitstream, with bit b read as y = 2 b - 1."""
    bits = np.asarray(bits)
    if not np.isin(bits, (0, 1)).all():
        raise BitstreamError("a bit is neither 0 nor 1")
    return measure(2.0 * bits - 1.0, osr)


def read_stream(path):
    """Bits of a file whose '# samples N' line gives their count."""
    bits = read_bits(path)
    stated = header_value(path, "samples")
    if stated is None:
        raise BitstreamError(f"{path}: no '# samples N' line")
    try:
        count = int(stated)
    except ValueError:
        raise BitstreamError(f"{path}: '# samples {stated}' is not a count") from None
    if len(bits) < count:
        raise BitstreamError(f"{path}: truncated, {len(bits)} bits of {count}")
    if len(bits) > count:
        raise BitstreamError(f"{path}: {len(bits)} bits, but the header says {count}")
    return bits


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="bitstream with a '# samples N' line")
    parser.add_argument("--osr", type=int, default=OSR, help=f"oversampling ratio (default {OSR})")
    args = parser.parse_args(argv)

    try:
        figures = analyse(read_stream(args.file), args.osr)
    except BitstreamError as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1

    for name, value in figures._asdict().items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
