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


def powerup():
    time, vout = only_vector("powerup.txt")
    t0 = supply_crossing_s()
    return [("ready_ms", 1e3 * measure.settle_time_band(time, vout, t0, READY_BAND_V)),
            ("overshoot_mv", 1e3 * measure.overshoot(time, vout, t0))]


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
           "filter": filter_response, "powerup": powerup}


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
