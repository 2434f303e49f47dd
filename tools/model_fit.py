#!/usr/bin/env python3
"""Parameters of the Tupref real-number model from transistor runs, and the model's error."""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

TEMPERATURES_C = (-40.0, 27.0, 105.0)
REFERENCE_C = 27.0
KELVIN = 273.15
BITS = 6
CODES = 64
FIT_CODES = (0,) + tuple(1 << k for k in range(BITS))
NORMAL_CODE = 32
SUPPLY_LOW, SUPPLY_HIGH = 1.62, 1.98

# Sweep timing, in seconds. The sweep is quasi-static: each code is held for 1 ms in steps of up to
# 250 us, which settles VOUT to about a microvolt of its operating point, and costs far less than
# an operating point a code (ngspice needs gmin stepping for every one on this circuit). The first
# code after the start and each supply step are held longer, as VOUT moves most there.
HOLD_S = 1e-3
LONG_HOLD_S = 2e-3
MAX_STEP_S = 250e-6
EDGE_S = 1e-6
SUPPLY_RAMP_S = 10e-6
SAMPLE_BEFORE_S = 1e-6

# Order of the parameter file, as written in the comment block of model/tupref_model.sv
PARAMETER_ORDER = (
    ["vdd_reference", "temp_reference", "vref_code0", "vref_tc1", "vref_tc2", "vref_supply"]
    + [f"weight{k}" for k in range(BITS)]
    + [f"weight_tc1_{k}" for k in range(BITS)]
    + [f"weight_tc2_{k}" for k in range(BITS)]
    + ["weight_supply", "delta", "delta_tc1", "delta_tc2", "delta_supply", "pole_hz", "zero_hz"])


def other_supply(vdd):
    """The second supply of the fit: the far end of the specification's range."""
    return SUPPLY_LOW if vdd >= 0.5 * (SUPPLY_LOW + SUPPLY_HIGH) else SUPPLY_HIGH


# SWEEP PLAN

def sweep_plan(vdd, second_vdd):
    """Segments (start_s, end_s, code, supply) of one trim-mode transient.

    The run starts from its operating point at the normal-mode code, steps every code upwards at
    the corner's supply, then moves to the second supply and steps the fit codes.
    """
    segments = []
    time = 0.0

    def hold(code, supply, length):
        nonlocal time
        segments.append((time, time + length, code, supply))
        time += length

    hold(NORMAL_CODE, vdd, HOLD_S)
    hold(0, vdd, LONG_HOLD_S)
    for code in range(1, CODES):
        hold(code, vdd, HOLD_S)
    hold(0, second_vdd, LONG_HOLD_S)
    for code in FIT_CODES[1:]:
        hold(code, second_vdd, HOLD_S)
    return segments


def pwl_lines(segments, vdig):
    """PWL sources for the six bits and the supply, with the plan's edges."""
    lines = []
    for bit in range(BITS):
        points = []
        level = None
        for start, _, code, _ in segments:
            value = vdig if code >> bit & 1 else 0.0
            if level is None:
                points.append((0.0, value))
            elif value != level:
                points.append((start, level))
                points.append((start + EDGE_S, value))
            level = value
        lines.append(f"vtrim{bit} trim_src{bit} 0 pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")")
    points = [(0.0, segments[0][3])]
    supply = segments[0][3]
    for start, _, _, value in segments:
        if value != supply:
            points.append((start, supply))
            points.append((start + SUPPLY_RAMP_S, value))
            supply = value
    lines.append("vsupply vsupply_ramp 0 pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")")
    return lines


def normal_points(vdd, second_vdd):
    """Normal-mode operating points (celsius, supply), in the order the deck runs them."""
    return [(celsius, vdd) for celsius in TEMPERATURES_C] + [(REFERENCE_C, second_vdd)]


def sweep_files():
    return {celsius: f"sweep_{index}.txt" for index, celsius in enumerate(TEMPERATURES_C)}


def control_lines(vdd, second_vdd, vdig):
    """The deck's sources and control block: three trim-mode sweeps, normal-mode points, AC."""
    segments = sweep_plan(vdd, second_vdd)
    stop = segments[-1][1]
    lines = pwl_lines(segments, vdig)
    lines += [
        ".option method=gear",
        ".save v(VOUT) v(vref) v(xdut.vtap) v(model_temperature)",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "",
        "* TRIM MODE SWEEPS",
    ]
    for celsius, name in sweep_files().items():
        lines += [f"option temp={celsius:g}",
                  f"tran {MAX_STEP_S / 2.5:.9g} {stop:.9g} 0 {MAX_STEP_S:.9g}",
                  f"wrdata {name} v(VOUT) v(xdut.vtap) v(model_temperature)"]
    lines += ["", "* NORMAL MODE AT THE MIDDLE CODE", "alter vmode dc=0"]
    for index, (celsius, supply) in enumerate(normal_points(vdd, second_vdd)):
        lines += [f"alter vsupply_step dc={supply - vdd:.9g}",
                  f"option temp={celsius:g}",
                  "op",
                  f"let normal_vout_{index} = v(VOUT)",
                  f"let normal_temperature_{index} = v(model_temperature)",
                  f"print normal_vout_{index} normal_temperature_{index}"]
    lines += ["alter vsupply_step dc=0", "",
              "* FILTER TRANSFER, NORMAL MODE",
              f"option temp={float(os.environ.get('SIGNOFF_TEMP', REFERENCE_C)):g}",
              "alter iinject acmag=1",
              "ac dec 40 0.1 100k",
              "let ratio = v(VOUT)/v(vref)",
              "wrdata filter.txt ratio",
              ".endc",
              ".end"]
    return lines


# READING THE RUNS

def _interpolate(times, values, at):
    if not times or at < times[0] or at > times[-1]:
        raise ValueError(f"sample time {at:.6g} s outside the run")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[low]
    fraction = (at - times[low]) / (times[high] - times[low])
    return values[low] + fraction * (values[high] - values[low])


def read_sweep(path, celsius, vdd, second_vdd):
    """Trim-mode VOUT at the end of each segment: {(supply, code): volts}."""
    scale_name, times, vectors = measure.read_wrdata(path)
    named = dict(vectors)
    for name in ("v(VOUT)", "v(model_temperature)"):
        if name not in named:
            raise ValueError(f"{path}: no vector {name}")
    values = {}
    for start, end, code, supply in sweep_plan(vdd, second_vdd):
        at = end - SAMPLE_BEFORE_S
        temperature = _interpolate(times, named["v(model_temperature)"], at)
        if abs(temperature - celsius) > 1e-6:
            raise ValueError(f"{path}: ran at {temperature:g} C, not {celsius:g} C")
        values[(round(supply, 6), code)] = _interpolate(times, named["v(VOUT)"], at)
    return values


def read_normal(log_path, vdd, second_vdd):
    """Normal-mode VOUT at the middle code: {(celsius, supply): volts}."""
    printed = {}
    with open(log_path) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 3 and words[1] == "=" and words[0].startswith("normal_"):
                try:
                    value = float(words[2])
                except ValueError:
                    raise ValueError(f"{log_path}: garbled line {line.strip()!r}") from None
                if not math.isfinite(value):
                    raise ValueError(f"{log_path}: not finite: {line.strip()!r}")
                printed[words[0]] = value
    values = {}
    for index, (celsius, supply) in enumerate(normal_points(vdd, second_vdd)):
        vout, temperature = printed.get(f"normal_vout_{index}"), printed.get(f"normal_temperature_{index}")
        if vout is None or temperature is None:
            raise ValueError(f"{log_path}: no normal-mode point at {celsius:g} C, {supply:g} V")
        if abs(temperature - celsius) > 1e-6:
            raise ValueError(f"{log_path}: ran at {temperature:g} C, not {celsius:g} C")
        values[(celsius, round(supply, 6))] = vout
    return values


# FIT

def _quadratic(xs, ys):
    """Coefficients (a0, a1, a2) of the parabola through three points, in x about REFERENCE_C."""
    if len(xs) != 3 or len(set(xs)) != 3:
        raise ValueError("a quadratic needs three distinct temperatures")
    (x0, x1, x2), (y0, y1, y2) = [x - REFERENCE_C for x in xs], ys
    denominator = (x0 - x1) * (x0 - x2) * (x1 - x2)
    a2 = (x2 * (y1 - y0) + x1 * (y0 - y2) + x0 * (y2 - y1)) / denominator
    a1 = (x2 * x2 * (y0 - y1) + x1 * x1 * (y2 - y0) + x0 * x0 * (y1 - y2)) / denominator
    a0 = (x1 * x2 * (x1 - x2) * y0 + x2 * x0 * (x2 - x0) * y1 + x0 * x1 * (x0 - x1) * y2) / denominator
    return a0, a1, a2


def ptat(celsius):
    return (celsius + KELVIN) / (REFERENCE_C + KELVIN)


def fit_filter(freqs_hz, ratio):
    """Pole and zero of (1 + s/wz)/(1 + s/wp) with the transistors' -3 dB frequency and floor.

    The ratio is normalised to its lowest-frequency value (the divider). The floor is |H| where
    its slope in log-log is flattest above the -3 dB frequency, the plateau between the
    multiplier's zero and the output capacitance's roll-off.
    """
    magnitude = [abs(value) for value in ratio]
    f3db = measure.f3db_hz(freqs_hz, magnitude)
    gain = magnitude[0]
    best = None
    for index in range(len(freqs_hz) - 1):
        if freqs_hz[index] <= f3db:
            continue
        slope = (math.log(magnitude[index + 1] / magnitude[index])
                 / math.log(freqs_hz[index + 1] / freqs_hz[index]))
        if best is None or slope > best[0]:
            best = (slope, math.sqrt(magnitude[index] * magnitude[index + 1]) / gain)
    if best is None:
        raise ValueError("no points above the -3 dB frequency")
    floor = best[1]
    if not 0.0 < floor < 1.0 / math.sqrt(2.0):
        raise ValueError(f"floor {floor:.4g} leaves no -3 dB point in a first-order section")
    pole = f3db * math.sqrt(1.0 - 2.0 * floor * floor)
    return {"f3db_hz": f3db, "floor": floor, "pole_hz": pole, "zero_hz": pole / floor}


def fit(trim, normal, vdd, second_vdd, filter_fit):
    """Model parameters from the trim-mode points {(celsius, supply, code): V}, the normal-mode
    points {(celsius, supply): V} at the middle code and the filter fit."""
    a, b = round(vdd, 6), round(second_vdd, 6)
    step = second_vdd - vdd

    def point(celsius, supply, code):
        key = (celsius, supply, code)
        if key not in trim:
            raise ValueError(f"no trim-mode point at {celsius:g} C, {supply:g} V, code {code}")
        return trim[key]

    temps = list(TEMPERATURES_C)
    code0 = [point(t, a, 0) for t in temps]
    vref_code0, vref_tc1, vref_tc2 = _quadratic(temps, code0)
    vref_supply = sum(point(t, b, 0) - point(t, a, 0) for t in temps) / (len(temps) * step)

    weights, tc1, tc2 = [], [], []
    moved, base = 0.0, 0.0
    for k in range(BITS):
        code = 1 << k
        rises = [point(t, a, code) - point(t, a, 0) for t in temps]
        scaled = [rise / ptat(t) for rise, t in zip(rises, temps)]
        w0, w1, w2 = _quadratic(temps, scaled)
        if w0 == 0.0:
            raise ValueError(f"bit {k} does not move VOUT")
        weights.append(w0)
        tc1.append(w1 / w0)
        tc2.append(w2 / w0)
        for t, rise in zip(temps, rises):
            moved += (point(t, b, code) - point(t, b, 0) - rise) * rise
            base += rise * rise
    weight_supply = moved / (base * step)

    def normal_point(celsius, supply):
        key = (celsius, supply)
        if key not in normal:
            raise ValueError(f"no normal-mode point at {celsius:g} C, {supply:g} V")
        return normal[key]

    deltas = [normal_point(t, a) - point(t, a, NORMAL_CODE) for t in temps]
    delta, delta_tc1, delta_tc2 = _quadratic(temps, deltas)
    delta_b = normal_point(REFERENCE_C, b) - point(REFERENCE_C, b, NORMAL_CODE)
    delta_supply = (delta_b - delta) / step

    values = dict(vdd_reference=vdd, temp_reference=REFERENCE_C, vref_code0=vref_code0,
                  vref_tc1=vref_tc1, vref_tc2=vref_tc2, vref_supply=vref_supply,
                  weight_supply=weight_supply, delta=delta, delta_tc1=delta_tc1,
                  delta_tc2=delta_tc2, delta_supply=delta_supply,
                  pole_hz=filter_fit["pole_hz"], zero_hz=filter_fit["zero_hz"])
    for k in range(BITS):
        values[f"weight{k}"] = weights[k]
        values[f"weight_tc1_{k}"] = tc1[k]
        values[f"weight_tc2_{k}"] = tc2[k]
    return values


def write_parameters(path, values):
    missing = [name for name in PARAMETER_ORDER if name not in values]
    if missing:
        raise ValueError(f"missing parameters: {', '.join(missing)}")
    with open(path, "w") as handle:
        for name in PARAMETER_ORDER:
            value = values[name]
            if not math.isfinite(value):
                raise ValueError(f"{name} is not finite")
            handle.write(f"{value!r}\n")


def read_parameters(path):
    with open(path) as handle:
        words = handle.read().split()
    if len(words) != len(PARAMETER_ORDER):
        raise ValueError(f"{path}: {len(words)} numbers, {len(PARAMETER_ORDER)} expected")
    return dict(zip(PARAMETER_ORDER, (float(word) for word in words)))


# THE MODEL'S EQUATIONS, FOR THE TESTS AND THE FIT'S OWN CHECK

def model_vref(values, vdd, celsius, code):
    rise = celsius - values["temp_reference"]
    step = vdd - values["vdd_reference"]
    scale = (celsius + KELVIN) / (values["temp_reference"] + KELVIN)
    vref = (values["vref_code0"] + values["vref_tc1"] * rise + values["vref_tc2"] * rise * rise
            + values["vref_supply"] * step)
    for k in range(BITS):
        if code >> k & 1:
            vref += (values[f"weight{k}"] * scale
                     * (1.0 + values[f"weight_tc1_{k}"] * rise + values[f"weight_tc2_{k}"] * rise * rise)
                     * (1.0 + values["weight_supply"] * step))
    return min(max(vref, 0.0), max(vdd, 0.0))


# COMPARISON

def read_model_sweep(path):
    with open(path) as handle:
        try:
            return read_model_sweep_text(handle.read())
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None


def read_model_sweep_text(text):
    """The sweep testbench's output: {(celsius, code): volts} and its step response."""
    values, step = {}, {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "vout":
                if len(words) != 4:
                    raise ValueError
                values[(float(words[1]), int(words[2]))] = float(words[3])
            elif words[0] in ("step_pole_hz", "step_floor"):
                if len(words) != 2:
                    raise ValueError
                step[words[0]] = float(words[1])
        except ValueError:
            raise ValueError(f"garbled line {line.strip()!r}") from None
    expected = {(t, code) for t in TEMPERATURES_C for code in range(CODES)}
    if set(values) != expected:
        raise ValueError(f"{len(values)} of {len(expected)} code and temperature points")
    if set(step) != {"step_pole_hz", "step_floor"}:
        raise ValueError("no step response")
    if not all(math.isfinite(value) for value in list(values.values()) + list(step.values())):
        raise ValueError("a value is not finite")
    return values, step


def worst_error(transistors, model):
    """Largest |model - transistors| over the common points, with its point."""
    if set(transistors) != set(model):
        raise ValueError("the model and the transistors cover different points")
    worst = None
    for key in sorted(transistors):
        error = abs(model[key] - transistors[key])
        if worst is None or error > worst[0]:
            worst = (error, key)
    if worst is None:
        raise ValueError("no points to compare")
    return worst


# COMMANDS

def corner():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vdig = float(os.environ["SIGNOFF_VDIG"])
    except (KeyError, ValueError) as error:
        raise ValueError(f"corner environment: {error}") from None
    return vdd, other_supply(vdd), vdig


def command_deck(arguments):
    vdd, second_vdd, vdig = corner()
    print("\n".join(control_lines(vdd, second_vdd, vdig)))


def load_runs(folder, log):
    vdd, second_vdd, _ = corner()
    trim = {}
    for celsius, name in sweep_files().items():
        for (supply, code), value in read_sweep(os.path.join(folder, name), celsius, vdd, second_vdd).items():
            trim[(celsius, supply, code)] = value
    normal = read_normal(log, vdd, second_vdd)
    scale_name, freqs, vectors = measure.read_wrdata(os.path.join(folder, "filter.txt"))
    if len(vectors) != 1:
        raise ValueError("filter.txt: expected one vector")
    return vdd, second_vdd, trim, normal, fit_filter(freqs, vectors[0][1])


def command_fit(arguments):
    vdd, second_vdd, trim, normal, filter_fit = load_runs(arguments.folder, arguments.log)
    fit_only = {key: value for key, value in trim.items() if key[2] in FIT_CODES}
    values = fit(fit_only, normal, vdd, second_vdd, filter_fit)
    write_parameters(arguments.output, values)
    print(f"floor = {filter_fit['floor']:.6g}")
    print(f"delta_mv = {1e3 * values['delta']:.6g}")
    print(f"lsb_27c_mv = {1e3 * values['weight0']:.6g}")


def command_compare(arguments):
    vdd, second_vdd, trim, normal, filter_fit = load_runs(arguments.folder, arguments.log)
    transistors = {(t, code): trim[(t, round(vdd, 6), code)]
                   for t in TEMPERATURES_C for code in range(CODES)}
    worst_all = None
    poles = []
    for label, path in (("icarus", arguments.icarus), ("verilator", arguments.verilator)):
        model, step = read_model_sweep(path)
        error, (celsius, code) = worst_error(transistors, model)
        print(f"worst {label}: {1e3 * error:.4f} mV at code {code}, {celsius:g} C")
        print(f"err_{label}_mv = {1e3 * error:.6g}")
        poles.append(step["step_pole_hz"])
        if worst_all is None or error > worst_all:
            worst_all = error
    print(f"err_mv = {1e3 * worst_all:.6g}")
    print(f"model_pole_hz = {poles[0]:.6g}")
    if abs(poles[1] - poles[0]) > 1e-6 * poles[0]:
        raise ValueError(f"the simulators' poles differ: {poles[0]:.6g} and {poles[1]:.6g} Hz")
    print(f"f3db_hz = {filter_fit['f3db_hz']:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("deck", help="print the deck's sources and control block")
    fitting = commands.add_parser("fit", help="fit the model and write its parameter file")
    comparing = commands.add_parser("compare", help="worst model error over every code")
    for sub in (fitting, comparing):
        sub.add_argument("folder")
        sub.add_argument("log")
    fitting.add_argument("output")
    comparing.add_argument("icarus")
    comparing.add_argument("verilator")
    arguments = parser.parse_args(argv)
    try:
        {"deck": command_deck, "fit": command_fit, "compare": command_compare}[arguments.command](arguments)
    except (OSError, ValueError, ZeroDivisionError) as error:
        print(f"model_fit {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
