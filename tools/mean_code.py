#!/usr/bin/env python3
"""Triangular-weighted mean code of a 1-bit delta-sigma bitstream."""

import argparse
import os
import sys

BLOCK = 128
BITS_FILE = "bits.txt"


class BitstreamError(Exception):
    pass


def read_bits(path):
    """Bits of a file: '0' and '1' tokens, '#' starts a comment line."""
    try:
        with open(path, encoding="ascii") as stream:
            lines = stream.readlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BitstreamError(f"{path}: cannot read ({error})") from error

    bits = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        for token in text.split():
            if token not in ("0", "1"):
                raise BitstreamError(f"{path}:{number}: '{token}' is not a bit")
            bits.append(int(token))
    if not bits:
        raise BitstreamError(f"{path}: no bits")
    return bits


def header_value(path, key):
    """Value of a '# key value' header line, or None."""
    with open(path, encoding="ascii") as stream:
        for line in stream:
            fields = line.split()
            if len(fields) == 3 and fields[0] == "#" and fields[1] == key:
                return fields[2]
    return None


def triangular_weights(count):
    # 1, 2, ..., count/2, count/2, ..., 1: two cascaded boxcars of count/2
    if count < 2 or count % 2:
        raise ValueError("the block must be even and at least 2")
    return [min(k + 1, count - k) for k in range(count)]


def triangular_mean(bits, start=0, count=BLOCK):
    """Mean of y = 2 b - 1 over bits[start:start+count], in full scale."""
    if start < 0:
        raise BitstreamError("negative start")
    if len(bits) < start + count:
        raise BitstreamError(
            f"truncated: {len(bits)} bits, need {start + count} ({start} skipped, {count} averaged)"
        )
    weights = triangular_weights(count)
    block = bits[start:start + count]
    total = sum(w * (2 * b - 1) for w, b in zip(weights, block))
    return total / sum(weights)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", help=f"bitstream (default: $SIGNOFF_DIR/{BITS_FILE})")
    parser.add_argument("--start", type=int, default=0, help="bits skipped before the block")
    parser.add_argument("--count", type=int, default=BLOCK, help="bits averaged")
    parser.add_argument("--input", type=float, help="input in full scale; prints error_fs")
    parser.add_argument("--error-name", default="error_fs", help="name of the printed error (default error_fs)")
    args = parser.parse_args(argv)

    path = args.file
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("mean_code: no file given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, BITS_FILE)

    try:
        bits = read_bits(path)
        expected = args.input
        if expected is None:
            stated = header_value(path, "vin_fs")
            if stated is not None:
                expected = float(stated)
        if expected is None and args.file is None:
            raise BitstreamError(f"{path}: no '# vin_fs' header, so error_fs cannot be given")
        mean = triangular_mean(bits, args.start, args.count)
    except (BitstreamError, ValueError) as error:
        print(f"mean_code: {error}", file=sys.stderr)
        return 1

    print(f"mean_fs = {mean:.6f}")
    if expected is not None:
        print(f"{args.error_name} = {abs(mean - expected):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
