#!/usr/bin/env python3
import os
import re
import sys

SIMULATORS = ("icarus", "verilator")
FAILURES = re.compile(r"^failures = (\S+)$")
UNKNOWN = re.compile(r"^unknown_outputs = (\S+)$")


def read_status(path):
    try:
        with open(path) as handle:
            text = handle.read().strip()
    except OSError:
        raise ValueError(f"{path}: missing") from None
    if not re.fullmatch(r"\d+", text):
        raise ValueError(f"{path}: not an exit status: {text!r}")
    return int(text)


def read_count(log, pattern, name):
    """The one count printed under name, and the log's lines."""
    try:
        with open(log) as handle:
            lines = handle.read().splitlines()
    except OSError:
        raise ValueError(f"{log}: missing") from None
    values = [match.group(1) for match in map(pattern.match, lines) if match]
    if len(values) != 1:
        raise ValueError(f"{log}: {len(values)} lines of {name}, expected one")
    if not re.fullmatch(r"\d+", values[0]):
        raise ValueError(f"{log}: {name} is not a count: {values[0]!r}")
    return int(values[0]), lines


def checked_count(log, status_file, pattern, name):
    """A bench exits non-zero exactly when its count is above zero; anything else is a crash."""
    count, lines = read_count(log, pattern, name)
    status = read_status(status_file)
    if (status == 0) != (count == 0):
        raise ValueError(f"{log}: exit status {status} with {name} = {count}")
    return count, lines


def bench(folder, case, simulator):
    log = os.path.join(folder, case, f"{simulator}.log")
    count, lines = checked_count(log, os.path.join(folder, case, f"{simulator}.status"), FAILURES, "failures")
    results = [line for line in lines if line.split()[:2] == ["case", case]]
    if len(results) != 1:
        raise ValueError(f"{log}: {len(results)} result lines for case {case}, expected one")
    misses = [line.strip() for line in lines if line.startswith(f"  {case}: ")]
    return count, results[0], misses


def main(argv):
    if len(argv) < 2:
        print("usage: logic_figures.py FOLDER CASE...", file=sys.stderr)
        return 1
    folder, cases = argv[0], argv[1:]
    totals = {}
    report = []
    try:
        for simulator in SIMULATORS:
            totals[simulator] = 0
            for case in cases:
                count, result, misses = bench(folder, case, simulator)
                totals[simulator] += count
                report.append(f"{simulator:9s} {result}")
                report.extend(f"{simulator:9s}   {miss}" for miss in misses)
        unknown, _ = checked_count(os.path.join(folder, "reset.log"), os.path.join(folder, "reset.status"),
                                   UNKNOWN, "unknown_outputs")
    except ValueError as error:
        print(f"logic_figures: {error}", file=sys.stderr)
        return 1

    for line in report:
        print(line)
    print(f"cases = {len(cases)}")
    for simulator in SIMULATORS:
        print(f"failures_{simulator} = {totals[simulator]}")
    print(f"failures = {sum(totals.values())}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
