#!/usr/bin/env python3
"""Figures of the Tupref benches from the files their decks write in $SIGNOFF_DIR."""

import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import measure  # noqa: E402

BAND_LOW_HZ, BAND_HIGH_HZ = 10.0, 100e3
FLICKER_BAND_HZ = (0.1, 10.0)
MACRO = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "design", "tupref.sp")
TRIMMED_MAX_MV = 3.0
CONVERGED_MAX_MV = 2.0
READY_BAND_V = 1e-3
STEADY_V = 50e-6        # VOUT's peak to peak before an upset
TAIL_S = 30e-3          # flat or fitted tail, the end of each run
DIP_DETECT_V = 1e-3


def folder():
    return os.environ.get("SIGNOFF_DIR", ".")


def wrdata(name):
    return measure.read_wrdata(os.path.join(folder(), name))


def only_vector(name):
    scale_name, scale, vectors = wrdata(name)
    if len(vectors) != 1:
        raise ValueError(f"{name}: expected one vector, found {len(vectors)}")
    return scale, vectors[0][1]


def rm_instances():
    """Instance names, lower case, of the tupref_rm cells in the macro."""
    names = set()
    with open(MACRO) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0][0] in "xX" and words[-1] == "tupref_rm":
                names.add(words[0].lower())
    if not names:
        raise ValueError(f"{MACRO}: no tupref_rm instances")
    return names


def supply_crossing_s():
    """When the source ramp passes 1.62 V; at the slow corner the pin itself never does."""
    return float(os.environ["SIGNOFF_TRAMP"]) * 1.62 / float(os.environ["SIGNOFF_VDD"])


# BENCHES

def settle():
    time, vref = only_vector("settle.txt")
    t0 = supply_crossing_s()
    return [("settle_us", 1e6 * measure.settle_time(time, vref, t0, 0.01))]


def transient(name, *wanted):
    """Time and the named vectors of a wrdata file, the names in lower case."""
    scale_name, scale, vectors = wrdata(name)
    found = {vector.lower(): values for vector, values in vectors}
    missing = [vector for vector in wanted if vector not in found]
    if missing:
        raise ValueError(f"{name}: no vector {', '.join(missing)}")
    return scale, [found[vector] for vector in wanted]


def half_supply():
    return float(os.environ["SIGNOFF_VDD"]) / 2


def tail_start(time, ready, may_stay_high=False):
    """Start of the fitted tail, the run's last TAIL_S, which READY's last rise must precede."""
    start = max(time) - TAIL_S
    try:
        edge = measure.last_rising_edge(time, ready, half_supply())
    except ValueError:
        if may_stay_high and min(ready) > half_supply():
            return start
        raise ValueError(f"READY: {sys.exc_info()[1]}") from None
    if edge >= start:
        raise ValueError(f"READY rises at {1e3 * edge:.3f} ms, inside the tail fitted from {1e3 * start:.3f} ms")
    return start


def powerup():
    time, (vout, ready) = transient("powerup.txt", "v(vout)", "v(ready)")
    t0 = supply_crossing_s()
    final = measure.settled_value(time, vout, tail_start(time, ready), READY_BAND_V)
    edge = measure.last_rising_edge(time, ready, half_supply())
    error = measure.largest_error_while_high(time, vout, final, ready, half_supply())
    return [("ready_ms", 1e3 * measure.settle_time_band(time, vout, t0, READY_BAND_V, final)),
            ("ready_pin_ms", 1e3 * max(0.0, edge - t0)),
            ("ready_error_mv", 1e3 * error),
            ("overshoot_mv", 1e3 * measure.overshoot(time, vout, t0, final))]


def restart(time, vout, ready, upset, back, may_stay_high):
    """Time from `back` to VOUT within the band for good, and READY's largest error, after an
    upset that starts at `upset` and ends at `back`.

    The run starts settled: READY high and VOUT steady over the last 80 % of the time before the
    upset, where VOUT is the final value. The tail must head back to it, within the band.
    """
    steady_from = upset / 5
    if ready[0] <= half_supply() or any(
            when <= upset for when, _ in measure.logic_crossings(time, ready, half_supply())):
        raise ValueError("READY is not high throughout the run's start: it did not start settled")
    final = measure.steady_value(time, vout, steady_from, upset, STEADY_V)
    if ready[-1] <= half_supply():
        raise ValueError("READY ends low")
    heading = measure.settled_value(time, vout, tail_start(time, ready, may_stay_high), READY_BAND_V)
    if abs(heading - final) > READY_BAND_V:
        raise ValueError(f"VOUT heads to {1e3 * (heading - final):+.3f} mV from its settled value")
    error = measure.largest_error_while_high(time, vout, final, ready, half_supply())
    return measure.settle_time_band(time, vout, back, READY_BAND_V, final), error


def brownout():
    time, (vout, ready, source) = transient("brownout.txt", "v(vout)", "v(ready)", "v(vsupply)")
    vdd = float(os.environ["SIGNOFF_VDD"])
    low = [index for index, level in enumerate(source) if level < vdd - DIP_DETECT_V]
    if not low or low[0] == 0:
        raise ValueError("brownout.txt: the supply does not start high and dip")
    upset = time[low[0] - 1]
    back = next((time[index] for index in range(low[-1] + 1, len(time))
                 if source[index] >= vdd - 1e-6), None)
    if back is None:
        raise ValueError("brownout.txt: the supply does not return")
    recovery, error = restart(time, vout, ready, upset, back, may_stay_high=True)
    return [("recovery_ms", 1e3 * recovery), ("ready_error_mv", 1e3 * error)]


def enable():
    time, (vout, ready, enable_pin, supply_current) = transient(
        "enable.txt", "v(vout)", "v(ready)", "v(en)", "i(vsupply)")
    edges = measure.logic_crossings(time, enable_pin, (max(enable_pin) + min(enable_pin)) / 2)
    if [rising for _, rising in edges] != [False, True]:
        raise ValueError(f"enable.txt: EN has {len(edges)} edges, not one fall and one rise")
    (off, _), (on, _) = edges
    idle = -measure.window_average(time, supply_current, (off + on) / 2, on)
    ready_s, error = restart(time, vout, ready, off, on, may_stay_high=False)
    edge = measure.last_rising_edge(time, ready, half_supply())
    if edge <= on:
        raise ValueError("READY does not rise after EN's rising edge")
    return [("idd_off_na", 1e9 * idle), ("ready_ms", 1e3 * ready_s),
            ("ready_pin_ms", 1e3 * (edge - on)), ("ready_error_mv", 1e3 * error)]


def stability():
    scale_name, scale, vectors = wrdata("loop.txt")
    loop = measure.tian_loop_gain(*(values for _, values in vectors))
    frequency, margin = measure.worst_crossing(scale, loop)
    return [("pm_deg", margin), ("gm_db", measure.gain_margin_db(scale, loop)),
            ("unity_khz", frequency / 1e3)]


def drift():
    temps, vout = only_vector("drift.txt")
    return [("drift_ppm", measure.box_drift_ppm(temps, vout, span_c=(-40.0, 105.0)))]


def noise():
    freqs, density = only_vector("noise.txt")
    rms = measure.integrated_noise(freqs, density, BAND_LOW_HZ, BAND_HIGH_HZ)
    flicker = measure.integrated_noise(freqs, density, *FLICKER_BAND_HZ)
    lines = [("noise_uv", 1e6 * rms), ("noise_0p1_10hz_uv", 1e6 * flicker)]
    values = {}
    with open(os.path.join(folder(), "contributions.txt")) as handle:
        for line in handle:
            match = re.match(r"\s*onoise_total[._](\S+)\s*=\s*(\S+)", line)
            if match:
                values[match[1]] = float(match[2])
    if not values:
        raise ValueError("contributions.txt: no device contributions")
    # A device's own parts (flicker, drain and others) carry its name and a suffix.
    devices = [name for name in values
               if not any(name != other and name.startswith(other) and name[len(other)] in "._"
                          for other in values)]
    # The strips of a tupref_rm cell add up, in power, to that cell's one contribution. The cells
    # are found by their instance path; the kit's own resistors also carry xr<n>.rbody names.
    rm_cells = rm_instances()
    power = {}
    for name in devices:
        strip = re.match(r"r\.(.+)\.xr\d+\.r(body|end1|end2)$", name)
        if strip and strip[1].rsplit(".", 1)[-1] in rm_cells:
            instance = strip[1]
        else:
            instance = re.sub(r"\.[a-z]sky130_fd_pr__\S+$", "", re.sub(r"^[a-z]\.", "", name))
        power[instance] = power.get(instance, 0.0) + values[name] ** 2
    for instance in sorted(power, key=power.get, reverse=True)[:5]:
        print(f"contributor {instance}: {1e6 * math.sqrt(power[instance]):.2f} uV rms")
    return lines


def filter_response():
    scale_name, scale, vectors = wrdata("filter.txt")
    if len(vectors) != 1:
        raise ValueError("filter.txt: expected one vector")
    return [("f3db_hz", measure.f3db_hz(scale, [abs(value) for value in vectors[0][1]]))]


def trim(log):
    results = {}
    with open(log) as handle:
        for line in handle:
            match = re.match(r"result (\w+) (\S+)$", line.strip())
            if match:
                results[match[1]] = float(match[2])
    wanted = ("untrimmed_mv", "search_mv", "kept_code", "trimmed_mv", "delta_mv")
    missing = [name for name in wanted if name not in results]
    if missing:
        raise ValueError(f"{log}: no result for {', '.join(missing)}")
    error = abs(results["trimmed_mv"])
    converged = 1 if results["search_mv"] <= CONVERGED_MAX_MV else 0
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    if error > TRIMMED_MAX_MV or not converged:
        print(f"trim: seed {seed} misses: code {results['kept_code']:.0f}, error {error:.2f} mV, "
              f"search error {results['search_mv']:.2f} mV, delta {results['delta_mv']:.2f} mV")
    return [("err_mv", error), ("converged", converged), ("untrimmed_mv", results["untrimmed_mv"]),
            ("delta_mv", results["delta_mv"]), ("kept_code", results["kept_code"])]


BENCHES = {"settle": settle, "stability": stability, "drift": drift, "noise": noise,
           "filter": filter_response, "powerup": powerup, "brownout": brownout, "enable": enable}


def main(argv):
    if len(argv) < 2 or argv[1] not in list(BENCHES) + ["trim"]:
        print(f"usage: figures.py {'|'.join(list(BENCHES) + ['trim LOG'])}", file=sys.stderr)
        return 2
    try:
        figures = trim(argv[2]) if argv[1] == "trim" else BENCHES[argv[1]]()
    except (OSError, KeyError, ValueError) as error:
        print(f"figures.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not math.isfinite(value):
            print(f"figures.py {argv[1]}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
