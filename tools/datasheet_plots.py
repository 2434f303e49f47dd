#!/usr/bin/env python3
"""Curves of the Tupref datasheet, drawn from the run folders that signoff sim leaves."""

import argparse
import glob
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import model_fit  # noqa: E402
import seeds  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
SIZE = (6.0, 3.4)
DPI = 90


def run_folder(runs, bench, corner, suffix=""):
    """The one folder of a bench at a corner among the runs, with an --at suffix such as _tramp_1e-06."""
    matches = [path for run in runs for path in glob.glob(os.path.join(run, "spec", bench, corner + suffix))]
    if len(matches) != 1:
        raise ValueError(f"expected one folder {bench}/{corner}{suffix} in {' '.join(runs)}, found {len(matches)}")
    return matches[0]


def source(folder, bench):
    """The run named on a curve: its signoff sim output folder."""
    return f"{folder.split(os.sep + 'spec' + os.sep)[0]}, {bench} bench"


def vectors(folder, name):
    scale_name, scale, columns = measure.read_wrdata(os.path.join(folder, name))
    return scale, {column.lower(): values for column, values in columns}


def figure(xlabel, ylabel, logx=False):
    fig, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    if logx:
        axis.set_xscale("log")
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, which="both", linewidth=0.3)
    return fig, axis


def save(fig, out, name, source):
    fig.text(0.99, 0.01, f"{source}; drawn by tools/datasheet_plots.py", fontsize=6, ha="right",
             va="bottom", color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    path = os.path.join(out, name)
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


# CURVES

def drift_seeds(run, out):
    fig, axis = figure("Temperature (C)", "VOUT (V)")
    folders = sorted(glob.glob(os.path.join(run, "spec", "drift", "tt_sample_*")))
    if not folders:
        raise ValueError(f"{run}: no drift samples at tt")
    for folder in folders:
        temps, columns = vectors(folder, "drift.txt")
        axis.plot(temps, list(columns.values())[0], linewidth=0.6)
    axis.set_title(f"VOUT against temperature, trimmed at 27 C, {len(folders)} seeds, tt")
    save(fig, out, "vout_temperature.png", f"{run}, drift bench, extracted core")


def trim_histograms(run, out):
    samples = seeds.read_run(run, "trim")
    untrimmed = [figures["untrimmed_mv"][-1] for figures in samples.values()]
    trimmed = [figures["err_mv"][-1] for figures in samples.values()]
    signed = []
    for (corner, sample) in samples:
        log = os.path.join(run, "spec", "trim", f"{corner}_sample_{sample}", "trim.log")
        with open(log) as handle:
            values = [float(m[1]) for m in re.finditer(r"^result trimmed_mv (\S+)$", handle.read(), re.M)]
        if len(values) != 1:
            raise ValueError(f"{log}: expected one trimmed_mv result")
        signed.append(values[0])
    if any(abs(abs(value) - error) > 1e-3 for value, error in zip(signed, trimmed)):
        raise ValueError(f"{run}: err_mv differs from the magnitude of trimmed_mv")
    fig, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    left.hist(untrimmed, bins=25, color="0.5")
    left.set_xlabel("Untrimmed error (mV)")
    left.set_ylabel("Seeds")
    right.hist(signed, bins=25, color="0.2")
    right.set_xlabel("Trimmed error (mV)")
    for axis in (left, right):
        axis.grid(True, linewidth=0.3)
    fig.suptitle(f"VOUT - 1.200 V at 27 C, tt, {len(samples)} seeds", fontsize=10)
    save(fig, out, "trim_histogram.png", f"{run}, trim bench, extracted core")


def line(run, out):
    fig, axis = figure("Supply (V)", "VOUT - VOUT(1.8 V) (uV)")
    for corner in CORNERS:
        folder = run_folder(run, "line", corner)
        supply, columns = vectors(folder, "line.txt")
        vout = columns["v(vout)"]
        middle = min(range(len(supply)), key=lambda index: abs(supply[index] - 1.8))
        axis.plot(supply, [1e6 * (value - vout[middle]) for value in vout], color=COLOURS[corner], label=corner)
    axis.legend(fontsize=8)
    axis.set_title("Line regulation, normal mode, mid code")
    save(fig, out, "line.png", source(folder, "line") + ", extracted core")


def noise(run, out):
    fig, axis = figure("Frequency (Hz)", "Output noise (nV/rtHz)", logx=True)
    axis.set_yscale("log")
    for corner in CORNERS:
        folder = run_folder(run, "noise", corner)
        freqs, columns = vectors(folder, "noise.txt")
        density = list(columns.values())[0]
        band = 1e6 * measure.integrated_noise(freqs, density, 10.0, 100e3)
        low = 1e6 * measure.integrated_noise(freqs, density, 0.1, 10.0)
        axis.plot(freqs, [1e9 * value for value in density], color=COLOURS[corner],
                  label=f"{corner}: {band:.1f} uV (10 Hz-100 kHz), {low:.1f} uV (0.1-10 Hz)")
    axis.legend(fontsize=7)
    axis.set_title("VOUT noise density, normal mode")
    save(fig, out, "noise.png", source(folder, "noise") + ", extracted core")


def psrr(run, out):
    fig, axis = figure("Frequency (Hz)", "Rejection (dB)", logx=True)
    for corner in CORNERS:
        folder = run_folder(run, "psrr", corner)
        freqs, columns = vectors(folder, "psrr.txt")
        axis.plot(freqs, [-value for value in columns["vout_gain_db"]], color=COLOURS[corner],
                  label=f"VOUT, {corner}")
        axis.plot(freqs, [-value for value in columns["vref_gain_db"]], color=COLOURS[corner],
                  linestyle=":", linewidth=0.8, label=f"core VREF, {corner}")
    axis.legend(fontsize=7, ncol=2)
    axis.set_title("Supply rejection, normal mode")
    save(fig, out, "psrr.png", source(folder, "psrr") + ", extracted core")


def filter_transfer(run, out):
    fig, axis = figure("Frequency (Hz)", "VOUT / VREF (dB)", logx=True)
    for corner in CORNERS:
        folder = run_folder(run, "filter", corner)
        freqs, columns = vectors(folder, "filter.txt")
        ratio = list(columns.values())[0]
        axis.plot(freqs, [20 * math.log10(abs(value)) for value in ratio], color=COLOURS[corner], label=corner)
    axis.legend(fontsize=8)
    axis.set_title("Filter transfer, normal mode")
    save(fig, out, "filter.png", source(folder, "filter") + ", extracted core")


def loop_gain(run, out):
    fig, (gain, phase) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), dpi=DPI, sharex=True)
    for corner in CORNERS:
        for mode, style in (("0.0", "-"), ("1.0", "--")):
            folder = run_folder(run, "stability", corner, f"_trim_mode_{mode}")
            freqs, columns = vectors(folder, "loop.txt")
            loop = measure.tian_loop_gain(*columns.values())
            freqs, loop, angles = measure.unwrapped_loop(freqs, loop)
            label = f"{corner}, {'trim' if mode == '1.0' else 'normal'} mode"
            gain.semilogx(freqs, [20 * math.log10(abs(value)) for value in loop], style,
                          color=COLOURS[corner], label=label)
            phase.semilogx(freqs, [math.degrees(value) for value in angles], style,
                           color=COLOURS[corner], label=label)
    gain.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    for axis in (gain, phase):
        axis.grid(True, which="both", linewidth=0.3)
    gain.legend(fontsize=6, ncol=2)
    gain.set_title("Error amplifier loop gain")
    save(fig, out, "loop_gain.png", source(folder, "stability") + ", extracted core")


def powerup(run, out):
    fig, (normal, trim) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        for ramp, style in (("1e-06", "-"), ("0.001", "--")):
            folder = run_folder(run, "powerup", corner, f"_tramp_{ramp}")
            time, columns = vectors(folder, "powerup.txt")
            vout = list(columns.values())[0]
            normal.plot([1e3 * value for value in time], [1e3 * (value - vout[-1]) for value in vout], style,
                        color=COLOURS[corner], linewidth=0.8, label=f"{corner}, {float(ramp) * 1e6:g} us ramp")
        chain = run_folder(run, "chain", corner)
        time, columns = vectors(chain, "chain.txt")
        vout = columns["v(vout)"]
        trim.plot([1e3 * value for value in time], [1e3 * (value - vout[-1]) for value in vout],
                  color=COLOURS[corner], linewidth=0.8, label=corner)
    normal.set_title("Normal mode", fontsize=9)
    trim.set_title("Trim mode until 0.5 ms", fontsize=9)
    for axis in (normal, trim):
        axis.set_xlabel("Time (ms)")
        axis.set_ylabel("VOUT - final value (mV)")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=6)
    normal.set_xlim(0, 4)
    normal.set_ylim(-20, 60)
    trim.set_xlim(0, 20)
    trim.set_ylim(-5, 10)
    save(fig, out, "powerup.png", source(folder, "powerup") + "; " + source(chain, "chain") + ", extracted core")


def trim_codes(run, out):
    """VOUT in trim mode against code at three temperatures, transistors and model, from the model bench."""
    fig, axis = figure("Trim code", "VOUT in trim mode (V)")
    folder = run_folder(run, "model", "tt")
    vdd = 1.8
    model, step = model_fit.read_model_sweep(os.path.join(folder, "model_icarus.txt"))
    for index, celsius in enumerate(model_fit.TEMPERATURES_C):
        sweep = model_fit.read_sweep(os.path.join(folder, model_fit.sweep_files()[celsius]), celsius,
                                     vdd, model_fit.other_supply(vdd))
        codes = list(range(model_fit.CODES))
        axis.plot(codes, [sweep[(vdd, code)] for code in codes], linewidth=1.0,
                  label=f"transistors, {celsius:g} C")
        axis.plot(codes, [model[(celsius, code)] for code in codes], "k.", markersize=2,
                  label="model (Icarus)" if index == 0 else None)
    axis.legend(fontsize=7)
    axis.set_title("Trim characteristic at 1.8 V, tt")
    save(fig, out, "trim_codes.png", source(folder, "model") + ", extracted core and model")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True, nargs="+", help="signoff sim folders of the datasheet runs")
    parser.add_argument("--trim", required=True, help="signoff sim folder of the trim seeds")
    parser.add_argument("--drift", required=True, help="signoff sim folder of the drift seeds at tt")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    steps = [(drift_seeds, args.drift), (trim_histograms, args.trim)]
    steps += [(step, args.runs) for step in (line, noise, psrr, filter_transfer, loop_gain, powerup, trim_codes)]
    failed = 0
    for step, run in steps:
        try:
            step(run, args.out)
        except (OSError, KeyError, ValueError) as error:
            print(f"datasheet_plots: {step.__name__}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
