#!/usr/bin/env python3
"""Datasheet plots from the run folders of `signoff run signoff/hackle.toml`."""

import argparse
import pathlib
import re
import subprocess
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))
import dec_response  # noqa: E402
import mean_code  # noqa: E402
import sndr  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+0-9.eE]+)$")


def figures(log):
    values = {}
    for line in pathlib.Path(log).read_text().splitlines():
        found = FIGURE.match(line.strip())
        if found:
            values[found.group(1)] = float(found.group(2))
    return values


def spectrum(runs, out):
    """Model output spectrum at -6 dBFS at the corner with the lowest SNDR."""
    worst = min(CORNERS, key=lambda corner: figures(runs / "model" / corner / "command.log")["sndr_db"])
    # the record runs on for the decimators; the spectrum is the bench's 66560 bits
    bits = np.asarray(sndr.read_stream(runs / "model" / worst / "sine.bits")[:66560], dtype=float)
    result = sndr.analyse(bits)
    levels = 2 * bits - 1
    window = sndr.blackman_harris(len(levels))
    power = 2 * np.abs(np.fft.rfft(levels * window)) ** 2 / (len(levels) * np.sum(window ** 2))
    frequency = np.arange(len(power)) * 2.56e6 / len(levels)

    fig, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-30), lw=0.6, color="tab:blue")
    axis.axvline(10e3, color="grey", ls="--", lw=0.8)
    axis.set_xlim(100, 1.28e6)
    axis.set_ylim(-160, 0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power per bin (dBFS)")
    axis.set_title(f"model at {worst}, -6 dBFS 1 kHz, 66560 samples: SNDR {result.sndr_db:.1f} dB",
                   fontsize=9)
    axis.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    print(f"{out}: model at {worst}, sndr {result.sndr_db:.2f} dB")


def model_sweep(parameters, inputs):
    """Triangular mean of 128 bits after VALID on the model, for each DC input."""
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        binary = folder / "model.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl/hackle_seq.sv"),
                        str(ROOT / "model/hackle_model.sv"), str(ROOT / "model/hackle_model_tb.sv")],
                       check=True)
        means = []
        for vin in inputs:
            bits = folder / "dc.bits"
            subprocess.run(["vvp", "-n", str(binary), f"+model_params={parameters}", f"+bits={bits}",
                            f"+dc_fs={vin}", "+count=128"], check=True, capture_output=True)
            means.append(mean_code.triangular_mean(mean_code.read_bits(bits)))
    return np.array(means)


def transfer(runs, out):
    """DC error from reset: model sweep at each corner, transistor points of the agreement runs."""
    fig, axis = plt.subplots(figsize=(6.4, 3.6))
    inputs = np.linspace(-0.75, 0.75, 31)
    for corner in CORNERS:
        params = runs / "agreement" / f"{corner}_vin_fs_0.0" / "dc.params"
        axis.plot(inputs, model_sweep(params, inputs) - inputs, color=COLOURS[corner], lw=0.8,
                  label=f"model, {corner}")
        for vin in (-0.5, 0.0, 0.5):
            log = runs / "agreement" / f"{corner}_vin_fs_{vin}" / "command.log"
            mean = figures(log)["transistor_mean_fs"]
            axis.plot(vin, mean - vin, "o", color=COLOURS[corner], ms=5, mfc="none")
    axis.plot([], [], "o", color="black", mfc="none", label="transistors (extracted int1)")
    axis.axhline(0.02, color="grey", ls="--", lw=0.8)
    axis.axhline(-0.02, color="grey", ls="--", lw=0.8)
    axis.set_xlabel("input (full scale)")
    axis.set_ylabel("mean code - input (full scale)")
    axis.set_title("triangular mean of 128 bits after VALID, from reset", fontsize=9)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    print(f"{out}: agreement runs at {', '.join(CORNERS)}")


def wakeup(runs, out):
    """Wake-up at tt from the convert run of the function rows."""
    data = np.loadtxt(runs / "convert" / "tt_vin_fs_0.25" / "wakeup.txt")
    time = data[:, 0] * 1e6
    pd, bias_en, int_rst, valid = data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    v1 = (data[:, 9] - data[:, 11]) / 0.8
    release = time[np.argmax((time > 2.5) & (pd < 0.9))]

    fig, (logic, analog) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True,
                                        gridspec_kw={"height_ratios": [3, 2]})
    names = ("PD", "bias_en", "int_rst", "VALID")
    for offset, trace in enumerate((pd, bias_en, int_rst, valid)):
        logic.plot(time - release, trace / 1.8 * 0.8 + 3 - offset, lw=0.9)
    logic.set_yticks([3.4 - offset for offset in range(4)], names, fontsize=8)
    logic.set_title("wake-up at tt, +0.25 of full scale, transistors (extracted int1)", fontsize=9)
    analog.plot(time - release, v1, lw=0.5, color="tab:purple")
    analog.set_ylabel("v1 (full scale)")
    analog.set_xlabel("time from PD release (us)")
    analog.set_xlim(-2, 25)
    for axis in (logic, analog):
        axis.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    print(f"{out}: convert at tt")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(ROOT / "build/signoff/hackle/spec"),
                        help="spec folder of a whole signoff run")
    args = parser.parse_args()
    runs = pathlib.Path(args.runs)
    spectrum(runs, ROOT / "doc/model_spectrum.png")
    transfer(runs, ROOT / "doc/dc_transfer.png")
    wakeup(runs, ROOT / "doc/wakeup.png")
    dec_response.draw(ROOT / "doc/decimator_response.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
