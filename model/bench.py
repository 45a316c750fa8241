#!/usr/bin/env python3
"""Model bench: block runs at this corner, then the model's SNDR and tones."""

import pathlib
import sys

import characterise as blocks

sys.path.insert(0, str(blocks.ROOT / "tools"))
import sndr  # noqa: E402

SINE = ("+amplitude_fs=0.5", "+frequency_hz=1000", "+count=66560")
RIPPLE = SINE + ("+ripple_v=0.01", "+ripple_hz=5000")


def main():
    try:
        env = blocks.environment()
        folder = pathlib.Path(env["dir"])
        quantizer_mismatch = blocks.mismatch_header(env["header"], folder, blocks.QUANTIZER_SEED)
        integrator_mismatch = blocks.mismatch_header(env["header"], folder,
                                                     blocks.INTEGRATOR_SEED)

        parameters = {}
        parameters.update(blocks.loops(env, folder))
        parameters.update(blocks.settling(env, folder)[0])
        parameters.update(blocks.quantizer(env, folder, quantizer_mismatch)[0])
        parameters.update(blocks.offsets(env, folder, integrator_mismatch)[0])
        parameters.update(blocks.coupling(env, folder, integrator_mismatch)[0])
        noise, noise_parts = blocks.noise(env, folder)
        parameters.update(noise)
        parameters["seed"] = 1
        blocks.report(parameters)
        blocks.report({f"noise_{key}": value for key, value in noise_parts.items()})
        print(f"quantizer_mismatch_seed = {blocks.QUANTIZER_SEED}")
        print(f"integrator_mismatch_seed = {blocks.INTEGRATOR_SEED}")

        sine = sndr.analyse(sndr.read_stream(blocks.model_run(folder, parameters, "sine", SINE)))
        ripple = sndr.analyse(sndr.read_stream(blocks.model_run(folder, parameters, "ripple",
                                                                RIPPLE)))
    except (blocks.RunError, sndr.BitstreamError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {sine.sndr_db:.3f}")
    print(f"signal_dbfs = {sine.signal_dbfs:.3f}")
    print(f"sine_tone_dbfs = {sine.tone_dbfs:.3f}")
    print(f"ripple_tone_dbfs = {ripple.tone_dbfs:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
