#!/usr/bin/env python3
# Datasheet plots from a sign-off run

import argparse
import math
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import evm  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CORNERS = (("tt", 1.8), ("ss_cold", 1.62), ("ss_hot", 1.62), ("ff_cold", 1.98))
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}


def progress(message):
    print(f"datasheet_plots.py: {message}", file=sys.stderr, flush=True)


def sweep(run, corner, vdd):
    path = os.path.join(run, "spec", "whole", corner, "whole.dat")
    amplitudes, phases, powers = measure.measure_codes(measure.read_waveforms(path), vdd)
    return np.array(amplitudes), np.array(phases), np.array(powers)


def footnote(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="dimgray")


def plot_codes(run, label, path):
    codes = np.array(measure.CODES)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for corner, vdd in CORNERS:
        amplitudes, phases, _ = sweep(run, corner, vdd)
        relative = [measure.wrap_degrees(phase - phases[-1]) for phase in phases]
        upper.plot(codes, amplitudes, "o-", ms=3, color=COLOURS[corner], label=f"{corner}, transistors")
        lower.plot(codes, relative, "o-", ms=3, color=COLOURS[corner])

        # Overlay the model of the same corner where the model bench ran
        table = os.path.join(run, "spec", "model", corner, "model_table.txt")
        if os.path.isfile(table):
            model_amplitudes, model_phases = evm.read_model(table)
            model_relative = [measure.wrap_degrees(phase - model_phases[-1]) for phase in model_phases]
            upper.plot(evm.MODEL_CODES[1:], model_amplitudes[1:], "--", lw=1, color=COLOURS[corner])
            lower.plot(evm.MODEL_CODES[1:], model_relative[1:], "--", lw=1, color=COLOURS[corner])
    upper.set_ylabel("output amplitude (V)")
    upper.legend(fontsize=7)
    upper.grid(alpha=0.3)
    lower.set_ylabel("phase against code 62 (deg)")
    lower.set_xlabel("ACW code")
    lower.grid(alpha=0.3)
    upper.set_title("Output against code: whole testbench (solid), model (dashed)", fontsize=9)
    footnote(figure, label)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_efficiency(run, label, path):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner, vdd in CORNERS:
        amplitudes, _, powers = sweep(run, corner, vdd)
        output = amplitudes ** 2 / (2 * measure.LOAD_OHM)
        backoff = 10 * np.log10(output / output[-1])
        axes.plot(backoff, 100 * output / powers, "o-", ms=3, color=COLOURS[corner], label=corner)
    axes.set_xlabel("output power against code 62 (dB)")
    axes.set_ylabel("efficiency (%)")
    axes.set_xlim(-20, 0.5)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_title("Efficiency against back-off, whole testbench, 16 codes", fontsize=9)
    footnote(figure, label)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_constellation(run, label, path, corner="tt"):
    folder = os.path.join(run, "spec", "evm", corner)
    transistor = evm.read_transistor(os.path.join(folder, "transistor_table.txt"))
    model = evm.read_model(os.path.join(folder, "model_table.txt"))
    received, sent = evm.constellation(transistor, model)
    error = evm.evm_db(received, sent)
    scale = math.sqrt(np.mean(np.abs(sent) ** 2))
    figure, axes = plt.subplots(figsize=(4.5, 4.5))
    axes.plot(received.real / scale, received.imag / scale, ".", ms=1.5, color="tab:blue", label="received")
    ideal = np.unique(np.round(sent / scale, 9))
    axes.plot(ideal.real, ideal.imag, "+", ms=4, mew=0.8, color="tab:red", label="ideal")
    axes.set_aspect("equal")
    axes.set_title(f"64-QAM through the model, table from the transistors, {corner}\n"
                   f"EVM {error:.1f} dB", fontsize=9)
    footnote(figure, label)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet_plots.py", description="Datasheet plots from a sign-off run.")
    parser.add_argument("run", help="output folder of signoff run signoff/foudra.toml")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--label", required=True, help="the run, written under each plot")
    args = parser.parse_args(argv)

    try:
        os.makedirs(args.out, exist_ok=True)
        for name, plot in (("output_codes.png", plot_codes), ("efficiency_backoff.png", plot_efficiency),
                           ("evm_constellation.png", plot_constellation)):
            progress(f"plotting {name}")
            plot(args.run, args.label, os.path.join(args.out, name))
    except (MeasureError, OSError) as error:
        print(f"datasheet_plots.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
