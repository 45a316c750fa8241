#!/usr/bin/env python3
"""Sinc3 words of a 1-bit bitstream, as hackle's decimator defines them.

With each bit taken as +1 or -1 and h the sinc3 kernel (three boxcars of length
R convolved, 3R - 2 taps, sum R^3), the word that ends on bit n is

    S = sum of h_k x[n - k],  word = clamp(floor((S + 2^(k-1)) / 2^k), -32768, 32767)

with k = 3 log2 R - 15. Bits are counted from the first one after the
decimator's clear falls; word m (m = 3, 4, ...) ends on bit m R, so the first
word comes after 3R bits, and its window lies wholly after clear.

Run on the record of a conversion, it prints the sinc3 of the record's bits and
that less the word that the run read from the macro's pins. A run that ends
before the first word writes '# word none' and no bits, and gives no figure.
"""

import argparse
import math
import os
import sys

import numpy as np

from mean_code import BitstreamError, header_value, read_bits

RATIOS = (128, 256)
RECORD_FILE = "word_bits.txt"
WORD_MIN = -32768
WORD_MAX = 32767


def shift(ratio):
    """k = 3 log2 R - 15: 6 at R = 128 and 9 at R = 256."""
    if ratio not in RATIOS:
        raise BitstreamError(f"R = {ratio} is not one of {RATIOS}")
    return 3 * int(math.log2(ratio)) - 15


def kernel(ratio):
    """The sinc3 taps, 3R - 2 of them, summing to R^3."""
    box = np.ones(ratio, dtype=np.int64)
    return np.convolve(np.convolve(box, box), box)


def word_of_sum(total, ratio):
    """The word of a sinc3 sum S, rounded and clamped."""
    k = shift(ratio)
    word = (int(total) + (1 << (k - 1))) >> k  # >> is floor division, negatives too
    return min(max(word, WORD_MIN), WORD_MAX)


def words(bits, ratio):
    """Every word of a bit record that starts on the first bit after clear."""
    bits = np.asarray(bits, dtype=np.int64)
    if bits.ndim != 1 or not np.isin(bits, (0, 1)).all():
        raise BitstreamError("a bit is neither 0 nor 1")
    taps = kernel(ratio)
    levels = 2 * bits - 1
    out = []
    for end in range(3 * ratio, len(bits) + 1, ratio):
        # bits end - 3R + 2 ... end - 1 (0-based); h is symmetric
        window = levels[end - len(taps):end]
        out.append(word_of_sum(np.dot(taps, window), ratio))
    return out


def read_record(path):
    """A conversion's record: its R, the word read from the pins, and its bits."""
    bits = read_bits(path)
    fields = {}
    for key in ("osr", "word", "samples"):
        text = header_value(path, key)
        if text is None:
            raise BitstreamError(f"{path}: no '# {key} N' line")
        try:
            fields[key] = int(text)
        except ValueError:
            raise BitstreamError(f"{path}: '# {key} {text}' is not an integer") from None
    ratio, word, count = fields["osr"], fields["word"], fields["samples"]
    shift(ratio)
    if not WORD_MIN <= word <= WORD_MAX:
        raise BitstreamError(f"{path}: word {word} is not a 16-bit word")
    if len(bits) < count:
        raise BitstreamError(f"{path}: truncated, {len(bits)} bits of {count}")
    if len(bits) > count:
        raise BitstreamError(f"{path}: {len(bits)} bits, but the header says {count}")
    if count != 3 * ratio:
        raise BitstreamError(f"{path}: {count} bits, but the first word at R = {ratio} "
                             f"takes {3 * ratio}")
    return ratio, word, bits


def ends_before_word(path):
    """True for the record of a run that ends before the first word ('# word none', no bits)."""
    try:
        stated = header_value(path, "word")
    except (OSError, UnicodeDecodeError):
        return False
    if stated != "none":
        return False
    try:
        read_bits(path)
    except BitstreamError:
        return True
    raise BitstreamError(f"{path}: '# word none', but the record holds bits")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("file", nargs="?",
                        help="record with '# osr R', '# word W' and '# samples N' lines "
                             f"(default: $SIGNOFF_DIR/{RECORD_FILE})")
    args = parser.parse_args(argv)

    # As a bench's post script it starts in the project's root, and the deck
    # wrote its record in the run folder.
    path = args.file
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("sinc3: no file given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, RECORD_FILE)

    try:
        # The convert runs that stop before the first word say so, and give no figure.
        if ends_before_word(path):
            print(f"sinc3: {path}: the run ends before the first word", file=sys.stderr)
            return 0
        ratio, word, bits = read_record(path)
        expected = words(bits, ratio)[0]
    except BitstreamError as error:
        print(f"sinc3: {error}", file=sys.stderr)
        return 1
    print(f"sinc3_word = {expected}")
    print(f"word_sinc3_diff = {word - expected}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
