#!/usr/bin/env python3
import json
import math
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
WORST = re.compile(r"^worst (\S+) (\S+) (\S+)$")
ROUTE_KEY = "detailedroute__route__drc_errors"


def slacks(log):
    """Worst slack in ns of each corner, the lesser of setup and hold."""
    try:
        with open(log) as handle:
            lines = handle.read().splitlines()
    except OSError:
        raise ValueError(f"{log}: missing") from None
    found = {}
    for line in lines:
        match = WORST.match(line.strip())
        if not match:
            continue
        corner, check, text = match.groups()
        if corner not in CORNERS or check not in CHECKS:
            raise ValueError(f"{log}: unknown corner or check in {line.strip()!r}")
        if (corner, check) in found:
            raise ValueError(f"{log}: {corner} {check} given twice")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{log}: {corner} {check} slack is not a number: {text!r}") from None
        # OpenSTA gives 1e30 where no path is constrained.
        if not math.isfinite(value) or abs(value) >= 1e29:
            raise ValueError(f"{log}: {corner} {check} slack is {text}, no constrained path")
        found[(corner, check)] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in found]
    if missing:
        raise ValueError(f"{log}: no slack for {', '.join(missing)}")
    return {corner: min(found[(corner, check)] for check in CHECKS) for corner in CORNERS}


def route_violations(path):
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except OSError:
        raise ValueError(f"{path}: missing") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    value = metrics.get(ROUTE_KEY) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError(f"{path}: no count under {ROUTE_KEY}")
    return value


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py SLACK_LOG ROUTE_JSON", file=sys.stderr)
        return 1
    try:
        worst = slacks(argv[0])
        violations = route_violations(argv[1])
    except ValueError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {worst[corner]:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
