#!/usr/bin/env python3
"""Box drift, integrated noise, -3 dB frequency, phase margin and transient figures from ngspice wrdata files."""

import argparse
import cmath
import math
import sys

HELP = """\
Every FILE is written by ngspice's wrdata after `set wr_vecnames`, with or
without `set wr_singlescale`. The first line names the columns. The scale
comes first (temp-sweep, frequency) and, without wr_singlescale, again
before each vector. A complex vector takes two columns of the same name
(real, then imaginary part), a real vector one. Vector names must not
contain spaces (write `v(a)-v(b)`, or assign the expression with let), and
two vectors must not share a name. Lines starting with # before the names
are comments.

  drift FILE   one real vector against temperature (`dc temp ...` then
               `wrdata FILE v(out)`). Prints drift_ppm_per_c.
  noise FILE F_LOW F_HIGH
               one real vector of noise density in V/sqrt(Hz) against
               frequency (`noise ...`, then `setplot previous` to leave the
               integrated-noise plot for the spectrum, then
               `wrdata FILE onoise_spectrum`). Prints noise_vrms.
  f3db FILE    one complex vector against frequency, the transfer function
               (`ac ...` with the input at AC 1, then `wrdata FILE v(out)`).
               Prints f3db_hz.
  pm FILE      exactly four complex vectors against frequency, in this
               order: from the voltage-injection run the voltage on the
               return side and on the forward side of the series probe
               source, then from the current-injection run the current
               from the injection node into the return side and into the
               forward side. Prints pm_deg and unity_hz (worst crossing).

With several vectors in the file, --vector picks one (drift, noise, f3db).
Any bad input exits with status 1 and a message and prints no figure.
"""


# INPUT CHECKS

def _number_list(name, values, kind):
    """Check and convert every value to kind (float or complex), refusing text and non-finite."""
    try:
        items = list(values)
    except TypeError:
        raise ValueError(f"{name} is not a sequence") from None
    refused = (bool, str, bytes, complex) if kind is float else (bool, str, bytes)
    out = []
    for index, value in enumerate(items):
        if isinstance(value, refused):
            raise ValueError(f"{name}[{index}] is not a {'real ' if kind is float else ''}number: {value!r}")
        try:
            number = kind(value)
        except (TypeError, ValueError):
            raise ValueError(f"{name}[{index}] is not a number: {value!r}") from None
        if not all(math.isfinite(part) for part in (number.real, number.imag)):
            raise ValueError(f"{name}[{index}] is not finite: {number}")
        out.append(number)
    return out


def _real_list(name, values):
    return _number_list(name, values, float)


def _complex_list(name, values):
    return _number_list(name, values, complex)


def _real(name, value):
    return _real_list(name, [value])[0]


def _sorted_curve(x_name, x, y_name, y, minimum=2):
    """Sort (x, y) by x after checking lengths, count and distinct abscissae."""
    if len(x) != len(y):
        raise ValueError(f"{x_name} has {len(x)} points but {y_name} has {len(y)}")
    if len(x) < minimum:
        raise ValueError(f"need at least {minimum} points, got {len(x)}")
    pairs = sorted(zip(x, y), key=lambda pair: pair[0])
    for (left, _), (right, _) in zip(pairs, pairs[1:]):
        if left == right:
            raise ValueError(f"{x_name} repeats the value {left}")
    return [pair[0] for pair in pairs], [pair[1] for pair in pairs]


def _positive(name, values):
    for value in values:
        if value <= 0:
            raise ValueError(f"{name} must be positive, found {value}")


# BOX DRIFT

def box_drift_ppm(temps_c, values, vnom=None, tnom_c=27.0, span_c=None):
    """Box-method drift in ppm/C.

    drift = (max(v) - min(v)) / (vnom * (Tmax - Tmin)) * 1e6, taken over the
    sampled points. Tmin and Tmax are the ends of the sweep, or span_c =
    (Tmin, Tmax) when given, in which case the sweep must have points at
    both ends (within 1 mC) and points outside are dropped. vnom is the
    output at tnom_c (27 C), interpolated linearly between the two nearest
    points when no point sits exactly there, unless given explicitly.
    """
    temps = _real_list("temps_c", temps_c)
    volts = _real_list("values", values)
    temps, volts = _sorted_curve("temps_c", temps, "values", volts)

    if span_c is not None:
        try:
            low, high = (_real("span_c", bound) for bound in span_c)
        except TypeError:
            raise ValueError("span_c must be a pair (Tmin, Tmax)") from None
        if not low < high:
            raise ValueError(f"span_c ({low}, {high}) is empty")
        tolerance = 1e-3
        if temps[0] > low + tolerance or temps[-1] < high - tolerance:
            raise ValueError(
                f"sweep {temps[0]}..{temps[-1]} C does not cover {low}..{high} C")
        if (min(abs(t - low) for t in temps) > tolerance
                or min(abs(t - high) for t in temps) > tolerance):
            raise ValueError(f"sweep has no point at {low} C or at {high} C")
        kept = [(t, v) for t, v in zip(temps, volts)
                if low - tolerance <= t <= high + tolerance]
        temps = [t for t, _ in kept]
        volts = [v for _, v in kept]
        width = high - low
    else:
        width = temps[-1] - temps[0]

    if vnom is None:
        tnom = _real("tnom_c", tnom_c)
        vnom = _interpolate(temps, volts, tnom, "tnom_c")
    else:
        vnom = _real("vnom", vnom)
    if vnom <= 0:
        raise ValueError(f"nominal output must be positive, got {vnom}")
    return (max(volts) - min(volts)) / (vnom * width) * 1e6


def _interpolate(x, y, at, name):
    if not x[0] <= at <= x[-1]:
        raise ValueError(f"{name} = {at} lies outside {x[0]}..{x[-1]}")
    for index in range(1, len(x)):
        if at <= x[index]:
            fraction = (at - x[index - 1]) / (x[index] - x[index - 1])
            return y[index - 1] + fraction * (y[index] - y[index - 1])
    return y[-1]


# INTEGRATED NOISE

def integrated_noise(freqs_hz, density_v_per_rthz, f_low, f_high):
    """RMS noise in V over f_low..f_high from a density in V/sqrt(Hz).

    The power density S = density^2 is taken as a power law between
    neighbouring points (straight in log-log, as for a log-spaced .noise
    sweep, so white and 1/f stretches integrate exactly) and integrated in
    closed form. A segment with a zero end falls back to a straight line
    in frequency. The band ends are interpolated the same way. The sweep
    must cover the band (ends may miss by 1 ppm, from printed rounding).
    """
    freqs = _real_list("freqs_hz", freqs_hz)
    density = _real_list("density", density_v_per_rthz)
    freqs, density = _sorted_curve("freqs_hz", freqs, "density", density)
    _positive("freqs_hz", freqs)
    for value in density:
        if value < 0:
            raise ValueError(f"noise density must not be negative, found {value}")
    low = _real("f_low", f_low)
    high = _real("f_high", f_high)
    if not 0 < low < high:
        raise ValueError(f"band {low}..{high} Hz is empty or not positive")

    slack = 1e-6
    if low < freqs[0] * (1 - slack) or high > freqs[-1] * (1 + slack):
        raise ValueError(
            f"sweep {freqs[0]}..{freqs[-1]} Hz does not cover {low}..{high} Hz")
    low = max(low, freqs[0])
    high = min(high, freqs[-1])

    power = [value * value for value in density]
    total = 0.0
    for index in range(1, len(freqs)):
        f1, f2 = freqs[index - 1], freqs[index]
        start, stop = max(f1, low), min(f2, high)
        if stop <= start:
            continue
        total += _segment_integral(f1, power[index - 1], f2, power[index], start, stop)
    return math.sqrt(total)


def _segment_integral(f1, s1, f2, s2, start, stop):
    if s1 == 0 or s2 == 0:
        slope = (s2 - s1) / (f2 - f1)
        return (stop - start) * (s1 + slope * ((start + stop) / 2 - f1))
    exponent = math.log(s2 / s1) / math.log(f2 / f1)
    s_start = s1 * (start / f1) ** exponent
    span = math.log(stop / start)
    rise = (exponent + 1) * span
    factor = span if abs(rise) < 1e-12 else math.expm1(rise) / (exponent + 1)
    return s_start * start * factor


# -3 DB FREQUENCY

def f3db_hz(freqs_hz, magnitude):
    """Lowest frequency where |H| is 3.0103 dB (a factor sqrt(2)) below |H| at
    the lowest frequency of the sweep, interpolated in log-log between the
    two points around the crossing. Points are sorted by frequency first.
    """
    freqs = _real_list("freqs_hz", freqs_hz)
    gains = _real_list("magnitude", magnitude)
    freqs, gains = _sorted_curve("freqs_hz", freqs, "magnitude", gains)
    _positive("freqs_hz", freqs)
    _positive("magnitude", gains)
    target = gains[0] / math.sqrt(2.0)
    for index in range(1, len(freqs)):
        if gains[index] <= target:
            return _log_crossing(freqs[index - 1], gains[index - 1],
                                 freqs[index], gains[index], target)
    raise ValueError(
        f"|H| never falls 3 dB below {gains[0]:.6g} up to {freqs[-1]:.6g} Hz")


def _log_crossing(f1, g1, f2, g2, target):
    fraction = math.log(target / g1) / math.log(g2 / g1)
    return math.exp(math.log(f1) + fraction * math.log(f2 / f1))


# SETTLING

def settle_time(times_s, values, t0_s, tolerance):
    """Time from t0 until the waveform last leaves the band of +-tolerance
    (a fraction) about its final value, the value at the last point. The
    exit is interpolated linearly between the two samples around it, and the
    result is zero when the waveform stays in the band from t0 on. Points
    are sorted by time first.
    """
    times = _real_list("times_s", times_s)
    levels = _real_list("values", values)
    times, levels = _sorted_curve("times_s", times, "values", levels)
    t0 = _real("t0_s", t0_s)
    band = _real("tolerance", tolerance)
    if not 0 < band < 1:
        raise ValueError(f"tolerance must lie between 0 and 1, found {band}")
    if not times[0] <= t0 < times[-1]:
        raise ValueError(f"t0 {t0:.6g} s lies outside the waveform, {times[0]:.6g} to {times[-1]:.6g} s")
    final = levels[-1]
    if final == 0:
        raise ValueError("the final value is zero, so a relative band has no width")
    return settle_time_band(times, levels, t0, band * abs(final))


def settle_time_band(times_s, values, t0_s, band, final=None):
    """Time from t0 until the waveform last leaves the band of +-band (an
    absolute width, in the waveform's own unit) about its final value, the
    value at the last point unless final is given. The exit is interpolated
    linearly between the two samples around it, and the result is zero when
    the waveform stays in the band from t0 on. A given final value must have
    the last point in its band, or the waveform has not settled within the
    run. Points are sorted by time first.
    """
    times = _real_list("times_s", times_s)
    levels = _real_list("values", values)
    times, levels = _sorted_curve("times_s", times, "values", levels)
    t0 = _real("t0_s", t0_s)
    width = _real("band", band)
    if not width > 0:
        raise ValueError(f"band must be positive, found {width}")
    if not times[0] <= t0 < times[-1]:
        raise ValueError(f"t0 {t0:.6g} s lies outside the waveform, {times[0]:.6g} to {times[-1]:.6g} s")
    if final is None:
        final = levels[-1]
    else:
        final = _real("final", final)
        if abs(levels[-1] - final) > width:
            raise ValueError(f"the waveform ends {levels[-1] - final:+.6g} from its final value, outside "
                             f"the band of {width:g}: it has not settled within the run")
    for index in range(len(times) - 1, 0, -1):
        if abs(levels[index - 1] - final) > width:
            edge = final + width if levels[index - 1] > final else final - width
            fraction = (edge - levels[index - 1]) / (levels[index] - levels[index - 1])
            leave = times[index - 1] + fraction * (times[index] - times[index - 1])
            return max(0.0, leave - t0)
    return 0.0


def overshoot(times_s, values, t0_s, final=None):
    """Largest excursion of the waveform above its final value, the value at
    the last point unless final is given, over the samples at or after t0;
    zero when it never rises above it. Points are sorted by time first.
    """
    times = _real_list("times_s", times_s)
    levels = _real_list("values", values)
    times, levels = _sorted_curve("times_s", times, "values", levels)
    t0 = _real("t0_s", t0_s)
    if not times[0] <= t0 < times[-1]:
        raise ValueError(f"t0 {t0:.6g} s lies outside the waveform, {times[0]:.6g} to {times[-1]:.6g} s")
    final = levels[-1] if final is None else _real("final", final)
    return max(0.0, max(level - final for time, level in zip(times, levels) if time >= t0))


# SETTLED VALUE

TAIL_MIN_POINTS = 20
TAIL_FLAT = 0.05        # of the band, over the whole tail
TAIL_FIT = 0.05         # of the band, largest miss of the fit
TAU_SHORTEST = 1 / 20   # of the tail's length
TAU_LONGEST = 3.0       # of the tail's length
TAU_GRID = 61


def settled_value(times_s, values, start_s, band):
    """Settled final value of a waveform from its tail, the samples from
    start_s to the end.

    A tail that moves by at most 5 % of band is flat, and its last sample is
    the final value. Any other tail must be one exponential,
    v = final + step exp(-(t - t_start) / tau), fitted by least squares with
    each sample weighted by its share of the time: final and step are linear
    for each tau, and tau is searched in log from a twentieth of the tail's
    length to three times it, on a grid and then by golden section. The
    whole tail and its last half are fitted apart. It fails when either fit
    misses a sample by more than 5 % of band, or their final values differ
    by more than that (a second pole, ringing or an edge in the tail), when
    the whole tail's tau reaches the longest bound (a straight tail, whose
    end cannot be extrapolated), or when the last sample lies more than band
    from the final value (the run ended before the waveform settled). Points
    are sorted by time first.
    """
    times = _real_list("times_s", times_s)
    levels = _real_list("values", values)
    times, levels = _sorted_curve("times_s", times, "values", levels)
    start = _real("start_s", start_s)
    width = _real("band", band)
    if not width > 0:
        raise ValueError(f"band must be positive, found {width}")
    if not times[0] <= start < times[-1]:
        raise ValueError(f"the tail's start {start:.6g} s lies outside the waveform, "
                         f"{times[0]:.6g} to {times[-1]:.6g} s")
    tail = [(time, level) for time, level in zip(times, levels) if time >= start]
    if len(tail) < 2 * TAIL_MIN_POINTS:
        raise ValueError(f"the tail holds {len(tail)} samples, fewer than {2 * TAIL_MIN_POINTS}")
    spread = max(level for _, level in tail) - min(level for _, level in tail)
    if spread <= TAIL_FLAT * width:
        return tail[-1][1]

    length = tail[-1][0] - tail[0][0]
    bounds = (math.log(TAU_SHORTEST * length), math.log(TAU_LONGEST * length))
    middle = tail[0][0] + length / 2
    final, tau, worst = _exponential_fit(tail, bounds)
    half_final, half_tau, half_worst = _exponential_fit([point for point in tail if point[0] >= middle], bounds)
    tolerance = TAIL_FIT * width
    if max(worst, half_worst) > tolerance:
        raise ValueError(f"the tail is not one exponential: a fit misses a sample by "
                         f"{max(worst, half_worst):.3g}, more than {tolerance:.3g}")
    if tau >= TAU_LONGEST * length * (1 - 1e-3):
        raise ValueError(f"the tail moves {spread:.3g} in a straight line over {length:.3g} s: "
                         f"its final value cannot be extrapolated")
    if abs(final - half_final) > tolerance:
        raise ValueError(f"the tail is not one exponential: fitted over all of it and over its last half "
                         f"it ends at {final:.6g} (tau {tau:.3g} s) and {half_final:.6g} (tau {half_tau:.3g} s)")
    if abs(tail[-1][1] - final) > width:
        raise ValueError(f"the run ends {tail[-1][1] - final:+.3g} from the fitted final value "
                         f"(tau {tau:.3g} s), outside the band of {width:g}: it has not settled")
    return final


def _exponential_fit(points, bounds):
    """(final, tau, largest miss) of the least-squares fit of final + step exp(-(t - t_first) / tau)
    to (time, level) points, log tau searched between bounds."""
    times = [time for time, _ in points]
    levels = [level for _, level in points]
    first = times[0]
    weights = [(times[min(index + 1, len(times) - 1)] - times[max(index - 1, 0)]) / 2
               for index in range(len(times))]

    def fit(log_tau):
        tau = math.exp(log_tau)
        basis = [math.exp((first - time) / tau) for time in times]
        sw = sum(weights)
        se = sum(w * e for w, e in zip(weights, basis))
        see = sum(w * e * e for w, e in zip(weights, basis))
        sv = sum(w * v for w, v in zip(weights, levels))
        sev = sum(w * e * v for w, e, v in zip(weights, basis, levels))
        step = (sw * sev - se * sv) / (sw * see - se * se)
        final = (sv - step * se) / sw
        misses = [v - final - step * e for v, e in zip(levels, basis)]
        return sum(w * m * m for w, m in zip(weights, misses)), final, misses

    low, high = bounds
    grid = [low + (high - low) * index / (TAU_GRID - 1) for index in range(TAU_GRID)]
    errors = [fit(point)[0] for point in grid]
    best = min(range(TAU_GRID), key=errors.__getitem__)
    left, right = grid[max(best - 1, 0)], grid[min(best + 1, TAU_GRID - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        inner_left = right - ratio * (right - left)
        inner_right = left + ratio * (right - left)
        if fit(inner_left)[0] <= fit(inner_right)[0]:
            right = inner_right
        else:
            left = inner_left
    log_tau = (left + right) / 2
    _, final, misses = fit(log_tau)
    return final, math.exp(log_tau), max(abs(miss) for miss in misses)


def window_average(times_s, values, start_s, stop_s):
    """Time average of the waveform from start_s to stop_s, the integral of
    its linear interpolation over the window's width. The window must lie
    inside the waveform. Points are sorted by time first.
    """
    times = _real_list("times_s", times_s)
    levels = _real_list("values", values)
    times, levels = _sorted_curve("times_s", times, "values", levels)
    start, stop = _real("start_s", start_s), _real("stop_s", stop_s)
    if not times[0] <= start < stop <= times[-1]:
        raise ValueError(f"window {start:.6g} to {stop:.6g} s is empty or lies outside the waveform, "
                         f"{times[0]:.6g} to {times[-1]:.6g} s")
    points = [(start, _interpolate(times, levels, start, "start_s"))]
    points += [(time, level) for time, level in zip(times, levels) if start < time < stop]
    points.append((stop, _interpolate(times, levels, stop, "stop_s")))
    area = sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(points, points[1:]))
    return area / (stop - start)


def steady_value(times_s, values, start_s, stop_s, tolerance):
    """Value of the waveform at stop_s, provided that it moves by at most
    tolerance (peak to peak) from start_s to stop_s; fails otherwise. Points
    are sorted by time first.
    """
    times = _real_list("times_s", times_s)
    levels = _real_list("values", values)
    times, levels = _sorted_curve("times_s", times, "values", levels)
    start, stop = _real("start_s", start_s), _real("stop_s", stop_s)
    limit = _real("tolerance", tolerance)
    if not limit > 0:
        raise ValueError(f"tolerance must be positive, found {limit}")
    if not times[0] <= start < stop <= times[-1]:
        raise ValueError(f"window {start:.6g} to {stop:.6g} s is empty or lies outside the waveform, "
                         f"{times[0]:.6g} to {times[-1]:.6g} s")
    window = [_interpolate(times, levels, start, "start_s"), _interpolate(times, levels, stop, "stop_s")]
    window += [level for time, level in zip(times, levels) if start < time < stop]
    if max(window) - min(window) > limit:
        raise ValueError(f"the waveform moves {max(window) - min(window):.3g} from {start:.6g} to "
                         f"{stop:.6g} s, more than {limit:.3g}: it is not steady")
    return window[1]


# LOGIC SIGNALS

def _sorted_columns(times_s, *columns):
    """Times and columns sampled at them, as real lists, sorted by time."""
    times = _real_list("times_s", times_s)
    lists = [_real_list(name, values) for name, values in columns]
    for (name, _), values in zip(columns, lists):
        if len(values) != len(times):
            raise ValueError(f"times_s has {len(times)} points but {name} has {len(values)}")
    if len(times) < 2:
        raise ValueError(f"need at least 2 points, got {len(times)}")
    rows = sorted(zip(times, *lists), key=lambda row: row[0])
    for left, right in zip(rows, rows[1:]):
        if left[0] == right[0]:
            raise ValueError(f"times_s repeats the value {left[0]}")
    return [list(column) for column in zip(*rows)]


def logic_crossings(times_s, logic, threshold):
    """Every crossing of a logic signal through threshold, as (time,
    rising), in time order. A sample is high when it lies above threshold,
    and each crossing is interpolated linearly between the two samples
    around it. Points are sorted by time first.
    """
    times, levels = _sorted_columns(times_s, ("logic", logic))
    level = _real("threshold", threshold)
    crossings = []
    for index in range(1, len(times)):
        was, now = levels[index - 1] > level, levels[index] > level
        if was != now:
            fraction = (level - levels[index - 1]) / (levels[index] - levels[index - 1])
            crossings.append((times[index - 1] + fraction * (times[index] - times[index - 1]), now))
    return crossings


def last_rising_edge(times_s, logic, threshold):
    """Time of the last rising crossing of a logic signal through threshold,
    after which it stays high to the end. A signal that ends low, or that is
    high from its first sample on, has no such edge and fails.
    """
    crossings = logic_crossings(times_s, logic, threshold)
    if crossings and crossings[-1][1]:
        return crossings[-1][0]
    if crossings:
        raise ValueError(f"the signal ends below {threshold:g}")
    if max(_real_list("logic", logic)) > threshold:
        raise ValueError(f"the signal is above {threshold:g} from its first sample: no rising edge")
    raise ValueError(f"the signal never rises above {threshold:g}")


def largest_error_while_high(times_s, values, final, logic, threshold):
    """Largest distance of the waveform from final while a logic signal,
    sampled at the same times, lies above threshold. The waveform is also
    taken at each crossing of the logic signal, interpolated linearly, so
    the high span counts from its edge and not from the next sample. A logic
    signal that is never high fails. Points are sorted by time first.
    """
    times, levels, states = _sorted_columns(times_s, ("values", values), ("logic", logic))
    target = _real("final", final)
    level = _real("threshold", threshold)
    errors = [abs(value - target) for value, state in zip(levels, states) if state > level]
    for index in range(1, len(times)):
        if (states[index - 1] > level) != (states[index] > level):
            fraction = (level - states[index - 1]) / (states[index] - states[index - 1])
            value = levels[index - 1] + fraction * (levels[index] - levels[index - 1])
            errors.append(abs(value - target))
    if not any(state > level for state in states):
        raise ValueError(f"the logic signal never rises above {level:g}")
    return max(errors)


# LOOP GAIN

def tian_loop_gain(v_return, v_forward, i_return, i_forward):
    """Loop gain T(f) from the two AC runs of a double-injection probe.

    The probe is a series voltage source at the break point plus a current
    source into the node on its forward side. The forward side feeds the
    loop (towards the feedback network), the return side is where the loop
    comes back (the driving output). Run 1 sets the voltage source to AC 1
    and the current source to 0; run 2 the other way round.

      v_return, v_forward  node voltages either side of the voltage source, run 1
      i_return, i_forward  currents from the injection node into the return
                           side and into the forward side, run 2

    Tv = -v_return / v_forward and Ti = i_return / i_forward are the voltage
    and current loop gains, and T = (Tv*Ti - 1) / (Tv + Ti + 2), so that
    1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti). This is the loop gain of Tian's
    method, independent of the impedances either side of the break.
    Sign: a negative-feedback loop has T > 0 at low frequency, and the
    closed loop divides by 1 + T.
    """
    vectors = [_complex_list(name, values) for name, values in (
        ("v_return", v_return), ("v_forward", v_forward),
        ("i_return", i_return), ("i_forward", i_forward))]
    lengths = {len(vector) for vector in vectors}
    if len(lengths) != 1:
        raise ValueError(f"run vectors differ in length: {sorted(lengths)}")
    if not vectors[0]:
        raise ValueError("run vectors are empty")
    gains = []
    for index, (vr, vf, ir, fw) in enumerate(zip(*vectors)):
        if vf == 0 or fw == 0:
            raise ValueError(f"forward-side voltage or current is zero at point {index}")
        tv = -vr / vf
        ti = ir / fw
        if tv + ti + 2 == 0:
            raise ValueError(f"loop gain is singular at point {index}")
        gains.append((tv * ti - 1) / (tv + ti + 2))
    return gains


def unwrapped_loop(freqs_hz, loop_gain):
    """Sorted frequencies, loop gains and the phase of T followed continuously from the lowest
    frequency, where it must lie within +-90 deg (negative feedback)."""
    freqs = _real_list("freqs_hz", freqs_hz)
    gains = _complex_list("loop_gain", loop_gain)
    freqs, gains = _sorted_curve("freqs_hz", freqs, "loop_gain", gains)
    _positive("freqs_hz", freqs)
    for value in gains:
        if value == 0:
            raise ValueError("loop gain is zero at some point")
    phase = [cmath.phase(gains[0])]
    if abs(phase[0]) >= math.pi / 2:
        raise ValueError(
            f"phase of T at the lowest frequency is {math.degrees(phase[0]):.1f} deg: "
            "positive feedback or a swapped sign")
    for index in range(1, len(gains)):
        phase.append(phase[-1] + cmath.phase(gains[index] / gains[index - 1]))
    return freqs, gains, phase


def unity_crossings(freqs_hz, loop_gain):
    """Every frequency where |T| crosses 1, with the phase margin there.

    The phase of T is followed continuously from the lowest frequency,
    where it must lie within +-90 deg with |T| > 1 (negative feedback),
    and the margin is 180 deg plus that phase. Frequency and phase are
    interpolated linearly in log|T| and log f between the two points
    around each crossing. Returns [(f_hz, margin_deg), ...].
    """
    freqs, gains, phase = unwrapped_loop(freqs_hz, loop_gain)
    if abs(gains[0]) <= 1:
        raise ValueError(f"|T| = {abs(gains[0]):.6g} at the lowest frequency: no gain to cross")

    crossings = []
    for index in range(1, len(gains)):
        m1, m2 = abs(gains[index - 1]), abs(gains[index])
        if (m1 > 1) == (m2 > 1):
            continue
        f1, f2 = freqs[index - 1], freqs[index]
        fraction = math.log(1 / m1) / math.log(m2 / m1)
        frequency = math.exp(math.log(f1) + fraction * math.log(f2 / f1))
        angle = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
        crossings.append((frequency, 180.0 + math.degrees(angle)))
    if not crossings:
        raise ValueError(f"|T| never crosses 1 up to {freqs[-1]:.6g} Hz")
    return crossings


def gain_margin_db(freqs_hz, loop_gain):
    """Gain margin in dB: the smallest -20 log10 |T| over every frequency
    where the phase of T, followed continuously as in unity_crossings,
    passes -180 deg (or -540, ...). A crossing where |T| is still above 1
    gives a negative margin. |T| and frequency are interpolated linearly in
    phase and log f between the two points around each crossing.
    """
    freqs, gains, phase = unwrapped_loop(freqs_hz, loop_gain)

    margins = []
    for index in range(1, len(gains)):
        turns1 = math.floor((phase[index - 1] + math.pi) / (2 * math.pi))
        turns2 = math.floor((phase[index] + math.pi) / (2 * math.pi))
        if turns1 == turns2:
            continue
        edge = (max(turns1, turns2)) * 2 * math.pi - math.pi
        fraction = (edge - phase[index - 1]) / (phase[index] - phase[index - 1])
        log_gain = (math.log(abs(gains[index - 1]))
                    + fraction * (math.log(abs(gains[index])) - math.log(abs(gains[index - 1]))))
        margins.append(-20.0 * log_gain / math.log(10.0))
    if not margins:
        raise ValueError(f"the phase of T never reaches -180 deg up to {freqs[-1]:.6g} Hz")
    return min(margins)


def worst_crossing(freqs_hz, loop_gain):
    """(f_hz, margin_deg) of the unity crossing with the smallest margin."""
    return min(unity_crossings(freqs_hz, loop_gain), key=lambda crossing: crossing[1])


def phase_margin_deg(freqs_hz, loop_gain):
    """Phase margin in degrees: the smallest over every unity crossing."""
    return worst_crossing(freqs_hz, loop_gain)[1]


# WRDATA FILES

def read_wrdata(path):
    """Read a wrdata file written with wr_vecnames.

    Returns (scale_name, scale, vectors), vectors a list of (name, values)
    in file order with complex values for two-column vectors.
    """
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read the file: {error}") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1)]
    rows = [(number, fields) for number, fields in rows if fields]
    while rows and rows[0][1][0].startswith("#"):
        rows.pop(0)
    if not rows:
        raise ValueError("no data")
    number, names = rows[0]
    if _is_number(names[0]):
        raise ValueError("no vector names on the first line (set wr_vecnames before wrdata)")
    data = rows[1:]
    if not data:
        raise ValueError("names but no data")

    columns = [[] for _ in names]
    for number, fields in data:
        if len(fields) != len(names):
            raise ValueError(
                f"line {number}: {len(fields)} columns where the names give {len(names)}"
                " (names with spaces are not allowed)")
        for index, field in enumerate(fields):
            try:
                value = float(field)
            except ValueError:
                raise ValueError(f"line {number}: not a number: {field!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"line {number}: not finite: {field!r}")
            columns[index].append(value)

    scale_name, scale = names[0], columns[0]
    vectors = []
    index = 1
    while index < len(names):
        name = names[index]
        if name == scale_name:
            if columns[index] != scale:
                raise ValueError(f"column {index + 1} ({name}) differs from the scale")
            index += 1
            continue
        if index + 1 < len(names) and names[index + 1] == name:
            values = [complex(re, im) for re, im in zip(columns[index], columns[index + 1])]
            index += 2
        else:
            values = columns[index]
            index += 1
        if any(name == seen for seen, _ in vectors):
            raise ValueError(f"vector {name} appears twice")
        vectors.append((name, values))
    if not vectors:
        raise ValueError(f"no vector besides the scale {scale_name}")
    return scale_name, scale, vectors


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _pick(vectors, wanted):
    if wanted is None:
        if len(vectors) != 1:
            names = ", ".join(name for name, _ in vectors)
            raise ValueError(f"several vectors ({names}): choose one with --vector")
        return vectors[0]
    for name, values in vectors:
        if name == wanted:
            return name, values
    raise ValueError(f"no vector named {wanted}")


def _real_vector(name, values):
    if any(isinstance(value, complex) for value in values):
        raise ValueError(f"vector {name} is complex where a real one is needed")
    return values


# COMMAND LINE

def _run(arguments):
    scale_name, scale, vectors = read_wrdata(arguments.file)
    if (scale_name == "frequency") != (arguments.command != "drift"):
        raise ValueError(f"scale {scale_name} does not suit {arguments.command}")
    if arguments.command == "drift":
        name, values = _pick(vectors, arguments.vector)
        span = tuple(arguments.span) if arguments.span else None
        drift = box_drift_ppm(scale, _real_vector(name, values),
                              vnom=arguments.vnom, tnom_c=arguments.tnom, span_c=span)
        return [("drift_ppm_per_c", drift)]
    if arguments.command == "noise":
        name, values = _pick(vectors, arguments.vector)
        rms = integrated_noise(scale, _real_vector(name, values),
                               arguments.f_low, arguments.f_high)
        return [("noise_vrms", rms)]
    if arguments.command == "f3db":
        name, values = _pick(vectors, arguments.vector)
        if not all(isinstance(value, complex) for value in values):
            raise ValueError(f"vector {name} is real where a complex transfer function is needed")
        return [("f3db_hz", f3db_hz(scale, [abs(value) for value in values]))]
    if len(vectors) != 4 or not all(
            isinstance(value, complex) for _, values in vectors for value in values):
        raise ValueError("pm needs exactly four complex vectors")
    loop = tian_loop_gain(*(values for _, values in vectors))
    frequency, margin = worst_crossing(scale, loop)
    return [("pm_deg", margin), ("unity_hz", frequency)]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="measure.py", description=__doc__, epilog=HELP,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)

    drift = commands.add_parser("drift", help="box-method drift in ppm/C")
    drift.add_argument("file")
    drift.add_argument("--vector")
    drift.add_argument("--vnom", type=float, help="nominal output in V (default: value at --tnom)")
    drift.add_argument("--tnom", type=float, default=27.0, help="nominal temperature in C")
    drift.add_argument("--span", type=float, nargs=2, metavar=("TMIN", "TMAX"),
                       help="temperature range the sweep must cover, in C")

    noise = commands.add_parser("noise", help="rms noise over a band")
    noise.add_argument("file")
    noise.add_argument("f_low", type=float)
    noise.add_argument("f_high", type=float)
    noise.add_argument("--vector")

    f3db = commands.add_parser("f3db", help="-3 dB frequency")
    f3db.add_argument("file")
    f3db.add_argument("--vector")

    margin = commands.add_parser("pm", help="phase margin from a double-injection probe")
    margin.add_argument("file")

    arguments = parser.parse_args(argv)
    try:
        results = _run(arguments)
    except ValueError as error:
        print(f"measure.py {arguments.command}: {arguments.file}: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
