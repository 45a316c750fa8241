#!/usr/bin/env python3
"""Model bench: block runs at this corner, then the model's SNDR and tones, and its words."""

import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import characterise as blocks

sys.path.insert(0, str(blocks.ROOT / "tools"))
import dec_response  # noqa: E402
import sndr  # noqa: E402

# 66560 bits hold 26 periods of 1 kHz. A decimator's first word takes 3R bits,
# so the sine run goes on for 2 x 256 bits more, and both R then give words over
# the same 26 periods (520 at R = 128, 260 at R = 256). The bitstream's SNDR
# still comes from the first 66560 bits.
RECORD = 66560
TAIL = 2 * max(dec_response.RATIOS)
SINE = ("+amplitude_fs=0.5", "+frequency_hz=1000")
RIPPLE = SINE + (f"+count={RECORD}", "+ripple_v=0.01", "+ripple_hz=5000")



def characterise(env, folder):
    """The model's parameters from the block runs at this corner, and the noise parts."""
    quantizer_mismatch = blocks.mismatch_header(env["header"], folder, blocks.QUANTIZER_SEED)
    integrator_mismatch = blocks.mismatch_header(env["header"], folder, blocks.INTEGRATOR_SEED)
    runs = {
        "coupling": lambda where: blocks.coupling(env, where, integrator_mismatch),
        "offsets": lambda where: blocks.offsets(env, where, integrator_mismatch),
        "settling": lambda where: blocks.settling(env, where),
        "quantizer": lambda where: blocks.quantizer(env, where, quantizer_mismatch),
        "loops": lambda where: (blocks.loops(env, where), {}),
        "noise": lambda where: blocks.noise(env, where),
    }
    # The block runs are independent, so all of them at once, each with a folder of
    # its own: seven ngspice runs, as the coupling's two supply steps run side by
    # side. The planted DH fault reruns this bench at three corners one after
    # another, so the longest block run sets each corner's time there.
    done = blocks.at_once(folder, runs)
    parameters = {}
    for name in ("loops", "settling", "quantizer", "offsets", "coupling", "noise"):
        parameters.update(done[name][0])
    return parameters, done["noise"][1]


def main():
    try:
        env = blocks.environment()
        folder = pathlib.Path(env["dir"])
        parameters, noise_parts = characterise(env, folder)
        parameters["seed"] = 1
        blocks.report(parameters)
        blocks.report({f"noise_{key}": value for key, value in noise_parts.items()})
        print(f"quantizer_mismatch_seed = {blocks.QUANTIZER_SEED}")
        print(f"integrator_mismatch_seed = {blocks.INTEGRATOR_SEED}")

        # the sine and ripple runs at once, on one compiled model
        blocks.model_binary(folder)
        with ThreadPoolExecutor(2) as pool:
            sine_run = pool.submit(blocks.model_run, folder, parameters, "sine",
                                   SINE + (f"+count={RECORD + TAIL}",))
            ripple_run = pool.submit(blocks.model_run, folder, parameters, "ripple", RIPPLE)
            record, ripple_record = sine_run.result(), ripple_run.result()
        bits = sndr.read_stream(record)
        sine = sndr.analyse(bits[:RECORD])
        ripple = sndr.analyse(sndr.read_stream(ripple_record))

        # the same bits through the RTL decimator at both R
        decimated = dec_response.simulate(record, folder, len(bits))
        dec_response.compare(bits, decimated)
        words = {}
        for ratio in dec_response.RATIOS:
            kept = decimated.words[ratio][:RECORD // ratio]
            if len(kept) != RECORD // ratio:
                raise dec_response.SimulationError(f"R = {ratio}: {len(kept)} words, "
                                                   f"not {RECORD // ratio}")
            words[ratio] = sndr.measure(np.array(kept) / 32768, osr=1)
    except (blocks.RunError, sndr.BitstreamError, dec_response.SimulationError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {sine.sndr_db:.3f}")
    print(f"signal_dbfs = {sine.signal_dbfs:.3f}")
    print(f"sine_tone_dbfs = {sine.tone_dbfs:.3f}")
    print(f"ripple_tone_dbfs = {ripple.tone_dbfs:.3f}")
    print(f"word_sndr_db = {words[128].sndr_db:.3f}")
    print(f"word_sndr_256_db = {words[256].sndr_db:.3f}")
    print(f"word_gain_db = {words[128].sndr_db - sine.sndr_db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
