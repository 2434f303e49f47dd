#!/usr/bin/env python3
"""Summary of a mismatch run of one bench: statistics of every figure and the samples that miss."""

import argparse
import math
import os
import re
import sys

LOGS = ("command.log", "run.log", "post.log")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
SAMPLE = re.compile(r"^(\S+)_sample_(\d+)$")


def read_sample(folder):
    """Figures printed in one sample's logs: {name: [values in print order]}."""
    figures = {}
    found = False
    for log in LOGS:
        path = os.path.join(folder, log)
        if not os.path.exists(path):
            continue
        found = True
        with open(path, errors="replace") as handle:
            for line in handle:
                match = FIGURE.match(line.strip())
                if not match:
                    continue
                try:
                    value = float(match[2])
                except ValueError:
                    raise ValueError(f"{path}: {match[1]} is not a number: {match[2]}") from None
                if not math.isfinite(value):
                    raise ValueError(f"{path}: {match[1]} is not finite")
                figures.setdefault(match[1], []).append(value)
    if not found:
        raise ValueError(f"{folder}: no log")
    return figures


def read_run(run, bench):
    """{(corner, sample): figures} for every sample folder of the bench."""
    root = os.path.join(run, "spec", bench)
    if not os.path.isdir(root):
        raise ValueError(f"{root}: no such folder")
    samples = {}
    for name in os.listdir(root):
        match = SAMPLE.match(name)
        if match:
            samples[(match[1], int(match[2]))] = read_sample(os.path.join(root, name))
    if not samples:
        raise ValueError(f"{root}: no sample folders")
    return samples


def statistics(values):
    """(least, greatest, mean, sample standard deviation)."""
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) if len(values) > 1 else 0.0
    return min(values), max(values), mean, sigma


def bound(text):
    name, _, limit = text.partition("=")
    if not name or not limit:
        raise argparse.ArgumentTypeError(f"expected FIGURE=LIMIT, found {text}")
    return name, float(limit)


def summarise(samples, figures, maxima, minima, magnitude):
    """Report lines and the number of samples that miss a bound or lack a figure."""
    lines, misses = [], 0
    corners = sorted({corner for corner, _ in samples})
    for corner in corners:
        numbers = sorted(number for where, number in samples if where == corner)
        lines.append(f"corner {corner}: {len(numbers)} samples")
        for figure in figures:
            values = [samples[(corner, n)][figure][-1] for n in numbers if figure in samples[(corner, n)]]
            if not values:
                lines.append(f"  {figure}: no value in any sample")
                continue
            least, greatest, mean, sigma = statistics(values)
            lines.append(f"  {figure}: least {least:.4g}, greatest {greatest:.4g}, mean {mean:.4g}, sigma {sigma:.4g}")
            if figure in magnitude:
                worst = max(abs(value) for value in values)
                lines.append(f"  {figure}: worst magnitude {worst:.4g}")
        for number in numbers:
            figures_here = samples[(corner, number)]
            reasons = []
            for name, limit in maxima:
                for value in figures_here.get(name, []):
                    if (abs(value) if name in magnitude else value) > limit:
                        reasons.append(f"{name} = {value:.4g} above {limit:g}")
            for name, limit in minima:
                for value in figures_here.get(name, []):
                    if value < limit:
                        reasons.append(f"{name} = {value:.4g} below {limit:g}")
            absent = [name for name in figures if name not in figures_here]
            if absent:
                reasons.append("no value for " + ", ".join(absent))
            if reasons:
                misses += 1
                shown = ", ".join(f"{name} = {figures_here[name][-1]:.4g}" for name in figures if name in figures_here)
                lines.append(f"  miss: {corner} sample {number}: {'; '.join(sorted(set(reasons)))} ({shown})")
    lines.append(f"misses = {misses}")
    return lines, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the folder given to signoff sim --out")
    parser.add_argument("bench")
    parser.add_argument("--figures", required=True, help="figures to summarise, with commas between them")
    parser.add_argument("--max", action="append", type=bound, default=[], metavar="FIGURE=LIMIT")
    parser.add_argument("--min", action="append", type=bound, default=[], metavar="FIGURE=LIMIT")
    parser.add_argument("--magnitude", default="", help="figures whose bound and worst are on the magnitude")
    args = parser.parse_args(argv)
    figures = [name for name in args.figures.split(",") if name]
    try:
        samples = read_run(args.run, args.bench)
    except (OSError, ValueError) as error:
        print(f"seeds.py: {error}", file=sys.stderr)
        return 1
    lines, misses = summarise(samples, figures, args.max, args.min, set(args.magnitude.split(",")))
    print("\n".join(lines))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
