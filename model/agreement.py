#!/usr/bin/env python3
"""Agreement bench: one DC conversion from reset on transistors and on the model."""

import os
import pathlib
import sys

import characterise as blocks

sys.path.insert(0, str(blocks.ROOT / "tools"))
import lock_count  # noqa: E402
import mean_code  # noqa: E402


def main():
    try:
        env = blocks.environment()
        vin = float(os.environ["SIGNOFF_VIN_FS"])
        folder = pathlib.Path(env["dir"])

        # The conversion and the block runs that give the model only what a DC mean
        # depends on (gain, settling and threshold) are independent, so they run at
        # once, each in a folder of its own.
        def convert(where):
            deck = blocks.assemble("benches/convert.sp", env["header"], env["netlist"], where,
                                   "convert", {"vin_fs": vin})
            blocks.run(deck, where, ("wake_us",))
            return {}

        runs = {
            "transistors": convert,
            "loops": lambda where: blocks.loops(env, where),
            "settling": lambda where: blocks.settling(env, where)[0],
            "quantizer": lambda where: blocks.quantizer(env, where)[0],
        }
        done = blocks.at_once(folder, runs)
        parameters = {}
        for name in ("loops", "settling", "quantizer"):
            parameters.update(done[name])
        blocks.report(parameters)

        transistors = folder / "transistors"
        circuit = mean_code.triangular_mean(mean_code.read_bits(transistors / "bits.txt"))
        decisions, inside = lock_count.read(transistors / "lock.txt")

        bits = blocks.model_run(folder, parameters, "dc", (f"+dc_fs={vin}", "+count=128"))
        model = mean_code.triangular_mean(mean_code.read_bits(bits))
    except KeyError as error:
        print(f"agreement bench: {error} is not set", file=sys.stderr)
        return 1
    except (blocks.RunError, mean_code.BitstreamError, lock_count.TraceError, OSError,
            ValueError) as error:
        print(f"agreement bench: {error}", file=sys.stderr)
        return 1

    print(f"transistor_mean_fs = {circuit:.6f}")
    print(f"model_mean_fs = {model:.6f}")
    print(f"dc_diff_fs = {abs(model - circuit):.6f}")
    print(f"trigger_decisions = {decisions}")
    print(f"lock_transitions = {inside}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
