"""Known-answer tests of tools/measure.py."""

import cmath
import importlib.util
import math
import os
import random
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
TOOL = os.path.join(ROOT, "tools", "measure.py")
DECK = os.path.join(CASES, "known_loop.sp")


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


measure = load("measure", TOOL)
cases = load("make_cases", os.path.join(CASES, "make_cases.py"))


def close(value, expected, relative=0.005):
    return abs(value - expected) <= relative * abs(expected)


def case(name):
    return measure.read_wrdata(os.path.join(CASES, name))


def run_tool(*arguments):
    return subprocess.run([sys.executable, TOOL, *arguments], capture_output=True,
                          text=True, timeout=60, cwd=ROOT)


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if not match:
            raise AssertionError(f"unexpected output line: {line!r}")
        values[match.group(1)] = float(match.group(2))
    return values


def reorderings(*columns):
    """The columns reversed, then shuffled twice with fixed seeds."""
    rows = list(zip(*columns))
    out = [rows[::-1]]
    for seed in (1, 2):
        shuffled = rows[:]
        random.Random(seed).shuffle(shuffled)
        out.append(shuffled)
    return [[list(column) for column in zip(*order)] for order in out]


GARBLED_REAL = [
    ([], []),
    ([1.0], [1.0]),
    ([1.0, 2.0, 3.0], [1.0, float("nan"), 1.0]),
    ([1.0, 2.0, 3.0], [1.0, float("inf"), 1.0]),
    ([1.0, 2.0, 3.0], [1.0, "abc", 1.0]),
    ([1.0, 2.0, 2.0], [1.0, 1.1, 1.2]),
    ([1.0, 2.0, 3.0], [1.0, 1.1]),
    ([1.0, None, 3.0], [1.0, 1.1, 1.2]),
]


# BOX DRIFT

class BoxDriftTest(unittest.TestCase):

    def setUp(self):
        _, self.temps, vectors = case("measure_drift.txt")
        self.values = vectors[0][1]
        self.known = cases.drift_known()

    def test_known_answer(self):
        self.assertTrue(close(measure.box_drift_ppm(self.temps, self.values), self.known))

    def test_any_order(self):
        known = measure.box_drift_ppm(self.temps, self.values)
        for temps, values in reorderings(self.temps, self.values):
            self.assertAlmostEqual(measure.box_drift_ppm(temps, values), known, delta=1e-12 * known)

    def test_double_curvature_is_caught(self):
        doubled = [2 * value - cases.DRIFT_PEAK_V for value in self.values]
        self.assertFalse(close(measure.box_drift_ppm(self.temps, doubled), self.known))

    def test_nominal_is_output_at_27c(self):
        vnom = cases.drift_value(27.0)
        self.assertTrue(close(measure.box_drift_ppm(self.temps, self.values, vnom=vnom), self.known))
        self.assertFalse(close(measure.box_drift_ppm(self.temps, self.values, vnom=vnom / 2), self.known))

    def test_nominal_interpolated_between_points(self):
        temps = [-40.0, 20.0, 30.0, 105.0]
        values = [1.0, 1.1, 1.2, 1.0]
        expected = 0.2 / (1.17 * 145) * 1e6
        self.assertAlmostEqual(measure.box_drift_ppm(temps, values), expected, delta=1e-9)

    def test_inverted_curve_stays_positive(self):
        vnom = cases.drift_value(27.0)
        inverted = [2 * vnom - value for value in self.values]
        self.assertTrue(close(measure.box_drift_ppm(self.temps, inverted), self.known))

    def test_extreme_at_either_end(self):
        mirrored = [cases.DRIFT_TEMPS[0] + cases.DRIFT_TEMPS[-1] - t for t in self.temps]
        vnom = cases.drift_value(27.0)
        for temps in (self.temps, mirrored):
            for order in reorderings(temps, self.values):
                self.assertTrue(close(measure.box_drift_ppm(*order, vnom=vnom), self.known))

    def test_span(self):
        self.assertTrue(close(
            measure.box_drift_ppm(self.temps, self.values, span_c=(-40, 105)), self.known))
        spread = cases.DRIFT_CURVATURE * (100 - cases.DRIFT_PEAK_C) ** 2
        expected = spread / (cases.drift_value(27.0) * 100) * 1e6
        self.assertTrue(close(
            measure.box_drift_ppm(self.temps, self.values, span_c=(0, 100)), expected))
        for span in ((-45, 105), (-40, 110), (-40, 102), (105, -40)):
            with self.assertRaises(ValueError):
                measure.box_drift_ppm(self.temps, self.values, span_c=span)

    def test_garbled(self):
        for temps, values in GARBLED_REAL:
            with self.assertRaises(ValueError):
                measure.box_drift_ppm(temps, values)
        for keywords in ({"vnom": 0.0}, {"vnom": -1.2}, {"vnom": float("nan")}, {"tnom_c": 200.0}):
            with self.assertRaises(ValueError):
                measure.box_drift_ppm(self.temps, self.values, **keywords)


# INTEGRATED NOISE

class NoiseTest(unittest.TestCase):

    def setUp(self):
        _, self.freqs, vectors = case("measure_noise.txt")
        self.density = vectors[0][1]

    def test_known_answer(self):
        for band in ((10, 1e5), (15, 7e4), (1, 1e6), (10.5, 11.5)):
            self.assertTrue(close(measure.integrated_noise(self.freqs, self.density, *band),
                                  cases.noise_known(*band)), band)

    def test_white_and_flicker_exact(self):
        freqs = [1, 10, 100, 1000]
        white = measure.integrated_noise(freqs, [3e-8] * 4, 2, 500)
        self.assertAlmostEqual(white, 3e-8 * math.sqrt(498), delta=1e-15)
        flicker = measure.integrated_noise(freqs, [1e-6 / math.sqrt(f) for f in freqs], 2, 500)
        self.assertAlmostEqual(flicker, 1e-6 * math.sqrt(math.log(250)), delta=1e-15)

    def test_any_order(self):
        known = measure.integrated_noise(self.freqs, self.density, 10, 1e5)
        for freqs, density in reorderings(self.freqs, self.density):
            self.assertAlmostEqual(measure.integrated_noise(freqs, density, 10, 1e5), known, delta=1e-12 * known)

    def test_double_density_is_caught(self):
        doubled = [2 * value for value in self.density]
        self.assertFalse(close(measure.integrated_noise(self.freqs, doubled, 10, 1e5),
                               cases.noise_known(10, 1e5)))

    def test_band_edges(self):
        for band in ((1e5, 10), (10, 10), (0.5, 1e5), (10, 2e6), (-10, 1e5)):
            with self.assertRaises(ValueError):
                measure.integrated_noise(self.freqs, self.density, *band)

    def test_garbled(self):
        for freqs, density in GARBLED_REAL:
            with self.assertRaises(ValueError):
                measure.integrated_noise(freqs, density, 1, 2)
        for freqs, density in (([0, 1, 2], [1, 1, 1]), ([1, 2, 3], [1, -1, 1])):
            with self.assertRaises(ValueError):
                measure.integrated_noise(freqs, density, 1, 2)


# -3 DB FREQUENCY

class F3dbTest(unittest.TestCase):

    def setUp(self):
        _, self.freqs, vectors = case("measure_f3db.txt")
        self.magnitude = [abs(value) for value in vectors[0][1]]

    def test_known_answer(self):
        self.assertTrue(close(measure.f3db_hz(self.freqs, self.magnitude), cases.f3db_known()))

    def test_any_order(self):
        known = measure.f3db_hz(self.freqs, self.magnitude)
        for freqs, magnitude in reorderings(self.freqs, self.magnitude):
            self.assertAlmostEqual(measure.f3db_hz(freqs, magnitude), known, delta=1e-9 * known)

    def test_double_corner_is_caught(self):
        shifted = [abs(1 / (1 + 1j * f / (2 * cases.F3DB_CORNER))) for f in self.freqs]
        self.assertFalse(close(measure.f3db_hz(self.freqs, shifted), cases.f3db_known()))

    def test_falling_edge_after_peak(self):
        quality = 2.0
        corner = 100.0
        freqs = [10 ** (step / 100) for step in range(401)]
        magnitude = [abs(1 / (1 - (f / corner) ** 2 + 1j * f / (quality * corner))) for f in freqs]
        stretch = 2 - 1 / quality ** 2
        minus = corner * math.sqrt((stretch + math.sqrt(stretch ** 2 + 4)) / 2)
        plus = corner * math.sqrt((stretch - math.sqrt(stretch ** 2 - 4 * (1 - 1 / 2))) / 2)
        found = measure.f3db_hz(freqs, magnitude)
        self.assertTrue(close(found, minus))
        self.assertFalse(close(found, plus))

    def test_first_crossing_in_both_orders(self):
        freqs = [1.0, 10.0, 100.0, 1000.0, 10000.0]
        for magnitude, expected in (([1.0, 1.0, 0.5, 1.0, 0.5], 10 * math.sqrt(10)),
                                    ([1.0, 0.5, 1.0, 0.25, 0.25], math.sqrt(10))):
            for order in reorderings(freqs, magnitude):
                self.assertAlmostEqual(measure.f3db_hz(*order), expected, delta=1e-9 * expected)

    def test_never_falls(self):
        with self.assertRaises(ValueError):
            measure.f3db_hz([1, 10, 100], [1.0, 0.9, 0.75])

    def test_garbled(self):
        for freqs, magnitude in GARBLED_REAL:
            with self.assertRaises(ValueError):
                measure.f3db_hz(freqs, magnitude)
        for freqs, magnitude in (([1, 10, 100], [1.0, 0.0, 0.1]), ([1, 10, 100], [-1.0, -0.1, -0.01]),
                                 ([0, 10, 100], [1.0, 0.5, 0.1])):
            with self.assertRaises(ValueError):
                measure.f3db_hz(freqs, magnitude)


# LOOP GAIN

class SettleTest(unittest.TestCase):
    TAU = 10e-6

    def rising(self, count=4001, stop=40):
        times = [self.TAU * stop * index / (count - 1) for index in range(count)]
        return times, [1.2 * (1 - math.exp(-time / self.TAU)) for time in times]

    def test_known_answer(self):
        # exp(-t/tau) falls to 1 % at t = tau*ln(100); the final value is 1.2 within 1e-17.
        times, values = self.rising()
        expected = self.TAU * math.log(100.0)
        self.assertAlmostEqual(measure.settle_time(times, values, 0.0, 0.01) / expected, 1.0, delta=1e-3)

    def test_from_t0(self):
        times, values = self.rising()
        expected = self.TAU * math.log(100.0) - 20e-6
        self.assertAlmostEqual(measure.settle_time(times, values, 20e-6, 0.01) / expected, 1.0, delta=2e-3)

    def test_any_order(self):
        times, values = self.rising()
        forward = measure.settle_time(times, values, 0.0, 0.01)
        self.assertEqual(measure.settle_time(times[::-1], values[::-1], 0.0, 0.01), forward)
        pairs = list(zip(times, values))
        random.Random(7).shuffle(pairs)
        self.assertEqual(measure.settle_time([p[0] for p in pairs], [p[1] for p in pairs], 0.0, 0.01), forward)

    def test_double_time_constant_is_caught(self):
        times, values = self.rising()
        slow = [1.2 * (1 - math.exp(-time / (2 * self.TAU))) for time in times]
        self.assertGreater(measure.settle_time(times, slow, 0.0, 0.01),
                           1.5 * measure.settle_time(times, values, 0.0, 0.01))

    def test_last_exit_not_first_entry(self):
        # A ringing step enters the 1 % band after about 0.5 us but leaves it again until the
        # envelope exp(-t/tau) falls below 1 %, at tau*ln(100) when the cosine peaks there.
        count, stop = 20001, 40 * self.TAU
        times = [stop * index / (count - 1) for index in range(count)]
        period = self.TAU / 4
        values = [1.0 - math.exp(-time / self.TAU) * math.cos(2 * math.pi * time / period) for time in times]
        result = measure.settle_time(times, values, 0.0, 0.01)
        self.assertGreater(result, self.TAU * math.log(100.0) - period)
        self.assertLessEqual(result, self.TAU * math.log(100.0))

    def test_falling_waveform(self):
        times, values = self.rising()
        falling = [2.4 - value for value in values]
        # Final 1.2 again, so the band and the answer are those of the rising case.
        self.assertAlmostEqual(measure.settle_time(times, falling, 0.0, 0.01),
                               measure.settle_time(times, values, 0.0, 0.01), delta=1e-9)

    def test_settled_before_t0(self):
        times, values = self.rising()
        self.assertEqual(measure.settle_time(times, values, 100e-6, 0.01), 0.0)

    def test_garbled(self):
        times, values = self.rising(count=11)
        for bad in ([], [0.0], values[:-1], values[:5] + [float("nan")] + values[6:], ["x"] * 11):
            with self.assertRaises(ValueError):
                measure.settle_time(times, bad, 0.0, 0.01)
        with self.assertRaises(ValueError):
            measure.settle_time(times, values, -1.0, 0.01)
        with self.assertRaises(ValueError):
            measure.settle_time(times, values, 0.0, 0.0)
        with self.assertRaises(ValueError):
            measure.settle_time(times, [0.0] * 11, 0.0, 0.01)
        with self.assertRaises(ValueError):
            measure.settle_time([0.0] * 11, values, 0.0, 0.01)


def bumps(times, first, second):
    """1.2 V with a half-sine bump of height first at 2 ms and of height second at 6 ms, 1 ms wide."""
    values = []
    for time in times:
        value = 1.2
        for start, height in ((2e-3, first), (6e-3, second)):
            if start <= time <= start + 1e-3:
                value += height * math.sin(math.pi * (time - start) / 1e-3)
        values.append(value)
    return values


class SettleBandTest(unittest.TestCase):
    TAU = 2e-3

    def rising(self, count=4001, stop=20):
        times = [self.TAU * stop * index / (count - 1) for index in range(count)]
        return times, [1.2 * (1 - math.exp(-time / self.TAU)) for time in times]

    def test_known_answer(self):
        # 1.2 exp(-t/tau) falls to 1 mV at t = tau*ln(1200); the final value is 1.2 within 3e-9.
        times, values = self.rising()
        expected = self.TAU * math.log(1200.0)
        self.assertAlmostEqual(measure.settle_time_band(times, values, 0.0, 1e-3) / expected, 1.0, delta=1e-3)

    def test_from_t0(self):
        times, values = self.rising()
        expected = self.TAU * math.log(1200.0) - 5e-3
        self.assertAlmostEqual(measure.settle_time_band(times, values, 5e-3, 1e-3) / expected, 1.0, delta=2e-3)

    def test_any_order(self):
        times, values = self.rising()
        forward = measure.settle_time_band(times, values, 0.0, 1e-3)
        for order_times, order_values in reorderings(times, values):
            self.assertEqual(measure.settle_time_band(order_times, order_values, 0.0, 1e-3), forward)

    def test_double_band_and_time_constant_are_caught(self):
        times, values = self.rising()
        known = measure.settle_time_band(times, values, 0.0, 1e-3)
        self.assertLess(measure.settle_time_band(times, values, 0.0, 2e-3), known - 0.5 * self.TAU)
        slow = [1.2 * (1 - math.exp(-time / (2 * self.TAU))) for time in times]
        self.assertGreater(measure.settle_time_band(times, slow, 0.0, 1e-3), 1.5 * known)

    def test_band_is_absolute(self):
        # The same waveform at a tenth of the level settles into a 1 mV band sooner, by tau*ln(10).
        times, values = self.rising()
        scaled = [value / 10 for value in values]
        self.assertAlmostEqual(measure.settle_time_band(times, scaled, 0.0, 1e-3),
                               self.TAU * math.log(120.0), delta=1e-3 * self.TAU)

    def test_last_excursion_in_both_orders(self):
        # Bumps of 5 mV and 3 mV, either way round: the later one ends the settling, and it leaves
        # the 1 mV band where the half-sine falls back through 1 mV.
        times = [10e-3 * index / 20000 for index in range(20001)]
        for first, second in ((5e-3, 3e-3), (3e-3, 5e-3)):
            expected = 6e-3 + 1e-3 * (1 - math.asin(1e-3 / second) / math.pi)
            result = measure.settle_time_band(times, bumps(times, first, second), 0.0, 1e-3)
            self.assertAlmostEqual(result, expected, delta=2e-6)

    def test_falling_waveform(self):
        times, values = self.rising()
        falling = [2.4 - value for value in values]
        self.assertAlmostEqual(measure.settle_time_band(times, falling, 0.0, 1e-3),
                               measure.settle_time_band(times, values, 0.0, 1e-3), delta=1e-9)

    def test_settled_before_t0(self):
        times, values = self.rising()
        self.assertEqual(measure.settle_time_band(times, values, 30e-3, 1e-3), 0.0)

    def test_given_final(self):
        # The run stops at 8 tau, 0.4 mV short of 1.2 V: against 1.2 V the 1 mV band is left at
        # tau*ln(1200), against the last point at tau*ln(1.2/1.4m), 0.34 tau earlier.
        times, values = self.rising(stop=8)
        result = measure.settle_time_band(times, values, 0.0, 1e-3, final=1.2)
        self.assertAlmostEqual(result / (self.TAU * math.log(1200.0)), 1.0, delta=1e-3)
        last = self.TAU * math.log(1.2 / (1e-3 + 1.2 * math.exp(-8)))
        self.assertAlmostEqual(measure.settle_time_band(times, values, 0.0, 1e-3) / last, 1.0, delta=1e-3)

    def test_given_final_must_be_reached(self):
        times, values = self.rising(stop=4)
        for final in (1.2, 1.25, float("nan"), "1.2"):
            with self.assertRaises(ValueError):
                measure.settle_time_band(times, values, 0.0, 1e-3, final=final)


    def test_garbled(self):
        times, values = self.rising(count=11)
        for bad in ([], [0.0], values[:-1], values[:5] + [float("nan")] + values[6:], ["x"] * 11, None):
            with self.assertRaises(ValueError):
                measure.settle_time_band(times, bad, 0.0, 1e-3)
        for band in (0.0, -1e-3, float("nan"), "1m"):
            with self.assertRaises(ValueError):
                measure.settle_time_band(times, values, 0.0, band)
        for t0 in (-1.0, times[-1], float("inf")):
            with self.assertRaises(ValueError):
                measure.settle_time_band(times, values, t0, 1e-3)
        with self.assertRaises(ValueError):
            measure.settle_time_band([0.0] * 11, values, 0.0, 1e-3)


class OvershootTest(unittest.TestCase):
    DAMPING = 0.3
    OMEGA = 2 * math.pi * 1e3

    def step(self, count=20001, stop=10e-3):
        """Second-order step response to 1.2 V, whose peak overshoot is exp(-pi z / sqrt(1 - z^2))."""
        damping, omega = self.DAMPING, self.OMEGA
        damped = omega * math.sqrt(1 - damping ** 2)
        times = [stop * index / (count - 1) for index in range(count)]
        values = [1.2 * (1 - math.exp(-damping * omega * time)
                         * (math.cos(damped * time) + damping / math.sqrt(1 - damping ** 2) * math.sin(damped * time)))
                  for time in times]
        return times, values

    def known(self):
        return 1.2 * math.exp(-math.pi * self.DAMPING / math.sqrt(1 - self.DAMPING ** 2))

    def test_known_answer(self):
        times, values = self.step()
        self.assertAlmostEqual(measure.overshoot(times, values, 0.0) / self.known(), 1.0, delta=1e-4)

    def test_any_order(self):
        times, values = self.step()
        forward = measure.overshoot(times, values, 0.0)
        for order_times, order_values in reorderings(times, values):
            self.assertEqual(measure.overshoot(order_times, order_values, 0.0), forward)

    def test_double_excursion_is_caught(self):
        times, values = self.step()
        doubled = [2 * value - 1.2 for value in values]
        self.assertAlmostEqual(measure.overshoot(times, doubled, 0.0) / self.known(), 2.0, delta=1e-3)

    def test_largest_of_unequal_peaks_in_both_orders(self):
        times = [10e-3 * index / 20000 for index in range(20001)]
        for first, second in ((5e-3, 3e-3), (3e-3, 5e-3)):
            self.assertAlmostEqual(measure.overshoot(times, bumps(times, first, second), 0.0), 5e-3, delta=1e-9)

    def test_only_after_t0(self):
        times = [10e-3 * index / 20000 for index in range(20001)]
        self.assertAlmostEqual(measure.overshoot(times, bumps(times, 5e-3, 3e-3), 4e-3), 3e-3, delta=1e-9)

    def test_given_final(self):
        times = [10e-3 * index / 20000 for index in range(20001)]
        values = bumps(times, 5e-3, 3e-3)
        self.assertAlmostEqual(measure.overshoot(times, values, 0.0, final=1.198), 7e-3, delta=1e-9)
        self.assertAlmostEqual(measure.overshoot(times, values, 0.0, final=1.202), 3e-3, delta=1e-9)
        with self.assertRaises(ValueError):
            measure.overshoot(times, values, 0.0, final=float("inf"))

    def test_never_negative(self):
        times = [10e-3 * index / 1000 for index in range(1001)]
        rising = [1.2 * (1 - math.exp(-time / 1e-3)) for time in times]
        self.assertEqual(measure.overshoot(times, rising, 0.0), 0.0)
        below = bumps(times, -5e-3, -3e-3)
        self.assertEqual(measure.overshoot(times, below, 0.0), 0.0)

    def test_garbled(self):
        times, values = self.step(count=11)
        for bad in ([], [0.0], values[:-1], values[:5] + [float("inf")] + values[6:], ["x"] * 11, None):
            with self.assertRaises(ValueError):
                measure.overshoot(times, bad, 0.0)
        for t0 in (-1.0, times[-1], float("nan")):
            with self.assertRaises(ValueError):
                measure.overshoot(times, values, t0)
        with self.assertRaises(ValueError):
            measure.overshoot([0.0] * 11, values, 0.0)


# SETTLED VALUE

def tail_times(stop=40e-3):
    """Samples 5 us apart to 2 ms, then 40 us apart, as a transient with a larger step on its tail."""
    times = [index * 5e-6 for index in range(400)]
    times += [2e-3 + index * 40e-6 for index in range(int(round((stop - 2e-3) / 40e-6)) + 1)]
    return times


class SettledValueTest(unittest.TestCase):
    TAU = 30e-3
    FINAL = 1.2

    def tail(self, step, tau=None, stop=40e-3):
        times = tail_times(stop)
        return times, [self.FINAL + step * math.exp(-time / (tau or self.TAU)) for time in times]

    def test_known_answer(self):
        # 0.8 mV decaying with 30 ms: the last point is still 0.21 mV off, the fit lands on 1.2 V.
        times, values = self.tail(0.8e-3)
        self.assertGreater(values[-1] - self.FINAL, 0.2e-3)
        self.assertAlmostEqual(measure.settled_value(times, values, 20e-3, 1e-3), self.FINAL, delta=2e-6)

    def test_falling_tail(self):
        times, values = self.tail(-0.8e-3)
        self.assertAlmostEqual(measure.settled_value(times, values, 20e-3, 1e-3), self.FINAL, delta=2e-6)

    def test_other_steps_and_time_constants(self):
        for step, tau in ((1.6e-3, self.TAU), (0.8e-3, 1.5 * self.TAU), (0.8e-3, self.TAU / 2)):
            times, values = self.tail(step, tau)
            self.assertAlmostEqual(measure.settled_value(times, values, 20e-3, 1e-3), self.FINAL, delta=4e-6)

    def test_any_order(self):
        times, values = self.tail(0.8e-3)
        forward = measure.settled_value(times, values, 20e-3, 1e-3)
        for order_times, order_values in reorderings(times, values):
            self.assertAlmostEqual(measure.settled_value(order_times, order_values, 20e-3, 1e-3), forward,
                                   delta=1e-12)

    def test_flat_tail_is_its_last_point(self):
        times = tail_times()
        values = [self.FINAL + 20e-6 * math.sin(2 * math.pi * time / 7e-3) for time in times]
        self.assertEqual(measure.settled_value(times, values, 20e-3, 1e-3), values[-1])

    def test_only_the_tail_counts(self):
        # A 50 mV step at 5 ms lies before the tail and does not disturb the fit.
        times, values = self.tail(0.8e-3)
        values = [value + (50e-3 if time < 5e-3 else 0.0) for time, value in zip(times, values)]
        self.assertAlmostEqual(measure.settled_value(times, values, 20e-3, 1e-3), self.FINAL, delta=2e-6)

    def test_unsettled_run_fails(self):
        # 10 mV with 30 ms ends 2.6 mV from its final value: the run is too short.
        times, values = self.tail(10e-3)
        with self.assertRaisesRegex(ValueError, "has not settled"):
            measure.settled_value(times, values, 20e-3, 1e-3)

    def test_straight_tail_fails(self):
        times = tail_times()
        values = [self.FINAL + 0.5e-3 * time / 40e-3 for time in times]
        with self.assertRaisesRegex(ValueError, "straight line"):
            measure.settled_value(times, values, 20e-3, 1e-3)

    def test_poor_fit_fails(self):
        times, values = self.tail(0.8e-3)
        for upset in ([0.3e-3 if time > 30e-3 else 0.0 for time in times],
                      [0.2e-3 * math.sin(2 * math.pi * time / 4e-3) for time in times],
                      [2e-3 * math.exp((20e-3 - time) / 3e-3) if time > 20e-3 else 0.0 for time in times]):
            with self.assertRaisesRegex(ValueError, "not one exponential"):
                measure.settled_value(times, [v + u for v, u in zip(values, upset)], 20e-3, 1e-3)

    def test_garbled(self):
        times, values = self.tail(0.8e-3)
        for bad_times, bad_values in GARBLED_REAL:
            with self.assertRaises(ValueError):
                measure.settled_value(bad_times, bad_values, 1.5, 1e-3)
        for start in (-1.0, times[-1], 50e-3, float("nan"), 39.9e-3):
            with self.assertRaises(ValueError):
                measure.settled_value(times, values, start, 1e-3)
        for band in (0.0, -1e-3, "1m", None):
            with self.assertRaises(ValueError):
                measure.settled_value(times, values, 20e-3, band)


class WindowAverageTest(unittest.TestCase):

    def test_known_answer(self):
        # A half sine of 1 nA peak averages 2/pi nA; window ends fall between samples.
        times = [index * 1e-6 for index in range(1001)]
        values = [-1e-9 * math.sin(math.pi * time / 1e-3) for time in times]
        self.assertAlmostEqual(measure.window_average(times, values, 0.0, 1e-3), -2e-9 / math.pi, delta=1e-14)
        self.assertAlmostEqual(measure.window_average(times, values, 0.2505e-3, 0.7505e-3),
                               -1e-9 * 2 * math.sqrt(2) / math.pi * math.cos(math.pi * 0.0005), delta=1e-14)

    def test_only_the_window(self):
        times = [0.0, 1.0, 2.0, 3.0, 4.0]
        values = [100.0, 0.0, 2.0, 4.0, -50.0]
        self.assertAlmostEqual(measure.window_average(times, values, 1.0, 3.0), 2.0, delta=1e-12)
        self.assertAlmostEqual(measure.window_average(times, values, 1.5, 2.5), 2.0, delta=1e-12)
        for order_times, order_values in reorderings(times, values):
            self.assertAlmostEqual(measure.window_average(order_times, order_values, 1.0, 3.0), 2.0,
                                   delta=1e-12)

    def test_garbled(self):
        for times, values in GARBLED_REAL:
            with self.assertRaises(ValueError):
                measure.window_average(times, values, 1.0, 1.5)
        for start, stop in ((2.0, 1.0), (1.0, 1.0), (-1.0, 1.0), (1.0, 4.5), (float("nan"), 1.0)):
            with self.assertRaises(ValueError):
                measure.window_average([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0, 3.0], start, stop)


class SteadyValueTest(unittest.TestCase):

    def test_known_answer(self):
        times = [index * 10e-6 for index in range(101)]
        values = [1.2031 + 10e-6 * math.sin(2 * math.pi * time / 0.3e-3) for time in times]
        expected = 1.2031 + 10e-6 * math.sin(2 * math.pi * 0.9e-3 / 0.3e-3)
        self.assertAlmostEqual(measure.steady_value(times, values, 0.2e-3, 0.9e-3, 50e-6), expected, delta=1e-12)

    def test_moving_fails_either_way(self):
        times = [index * 10e-6 for index in range(101)]
        for sign in (1, -1):
            values = [1.2 + sign * 60e-6 * time / 1e-3 for time in times]
            with self.assertRaisesRegex(ValueError, "not steady"):
                measure.steady_value(times, values, 0.0, 1e-3, 50e-6)
            self.assertAlmostEqual(measure.steady_value(times, values, 0.5e-3, 1e-3, 50e-6),
                                   1.2 + sign * 60e-6, delta=1e-12)

    def test_garbled(self):
        for times, values in GARBLED_REAL:
            with self.assertRaises(ValueError):
                measure.steady_value(times, values, 1.0, 1.5, 1e-3)
        for start, stop, tolerance in ((2.0, 1.0, 1e-3), (0.0, 4.0, 1e-3), (0.0, 1.0, 0.0), (0.0, 1.0, "x")):
            with self.assertRaises(ValueError):
                measure.steady_value([0.0, 1.0, 2.0, 3.0], [1.0, 1.0, 1.0, 1.0], start, stop, tolerance)


# LOGIC SIGNALS

def ready_pulses(times, edges, high=1.8, slope=10e-6):
    """A logic signal that starts low and toggles at each edge time, with linear edges of slope s."""
    values = []
    for time in times:
        level = 0.0
        for index, edge in enumerate(edges):
            share = min(1.0, max(0.0, (time - edge) / slope))
            level = level + share * (high if index % 2 == 0 else -high)
        values.append(level)
    return values


class LogicEdgeTest(unittest.TestCase):
    EDGES = [1.0e-3, 2.5e-3, 6.0e-3]

    def setUp(self):
        # 1 us samples and 10 us edges: 0.63 V is crossed 3.5 us into an edge, between samples.
        self.times = [index * 1e-6 for index in range(10001)]

    def test_crossings_known_answer(self):
        values = ready_pulses(self.times, self.EDGES)
        crossings = measure.logic_crossings(self.times, values, 0.63)
        self.assertEqual([rising for _, rising in crossings], [True, False, True])
        for (time, rising), edge in zip(crossings, self.EDGES):
            self.assertAlmostEqual(time, edge + (3.5e-6 if rising else 6.5e-6), delta=1e-12)

    def test_last_rise_not_first(self):
        for edges in (self.EDGES, [4.0e-3, 4.5e-3, 5.0e-3], [1.0e-3]):
            values = ready_pulses(self.times, edges)
            self.assertAlmostEqual(measure.last_rising_edge(self.times, values, 0.63), edges[-1] + 3.5e-6,
                                   delta=1e-12)
            for order_times, order_values in reorderings(self.times, values):
                self.assertAlmostEqual(measure.last_rising_edge(order_times, order_values, 0.63),
                                       edges[-1] + 3.5e-6, delta=1e-12)

    def test_threshold_moves_the_edge(self):
        values = ready_pulses(self.times, [1.0e-3], slope=100e-6)
        self.assertAlmostEqual(measure.last_rising_edge(self.times, values, 0.9), 1.05e-3, delta=1e-12)
        self.assertAlmostEqual(measure.last_rising_edge(self.times, values, 0.45), 1.025e-3, delta=1e-12)

    def test_no_last_rise_fails(self):
        falling = ready_pulses(self.times, [1.0e-3, 2.5e-3])
        inverted = [1.8 - value for value in ready_pulses(self.times, [1.0e-3])]
        for values, message in ((falling, "ends below"), (inverted, "ends below"),
                                ([1.8] * len(self.times), "from its first sample"),
                                ([0.0] * len(self.times), "never rises")):
            with self.assertRaisesRegex(ValueError, message):
                measure.last_rising_edge(self.times, values, 0.9)

    def test_garbled(self):
        for times, values in GARBLED_REAL:
            with self.assertRaises(ValueError):
                measure.last_rising_edge(times, values, 0.9)
        with self.assertRaises(ValueError):
            measure.last_rising_edge(self.times, ready_pulses(self.times, [1e-3]), "half")


class ErrorWhileHighTest(unittest.TestCase):

    def setUp(self):
        self.times = [10e-3 * index / 20000 for index in range(20001)]

    def test_known_answer(self):
        # Bumps at 2 and 6 ms; READY high from 5 ms sees only the second.
        ready = ready_pulses(self.times, [5.0e-3])
        values = bumps(self.times, 5e-3, 3e-3)
        self.assertAlmostEqual(measure.largest_error_while_high(self.times, values, 1.2, ready, 0.9), 3e-3,
                               delta=1e-9)
        self.assertAlmostEqual(measure.largest_error_while_high(self.times, values, 1.201, ready, 0.9), 2e-3,
                               delta=1e-9)

    def test_worst_of_unequal_errors_in_both_orders_and_signs(self):
        ready = ready_pulses(self.times, [1e-3])
        for first, second in ((5e-3, 3e-3), (3e-3, 5e-3), (-5e-3, 3e-3), (3e-3, -5e-3)):
            result = measure.largest_error_while_high(self.times, bumps(self.times, first, second), 1.2, ready, 0.9)
            self.assertAlmostEqual(result, 5e-3, delta=1e-9)

    def test_high_spans_only(self):
        ready = ready_pulses(self.times, [1e-3, 1.5e-3, 7.5e-3])
        values = bumps(self.times, -5e-3, 3e-3)
        self.assertAlmostEqual(measure.largest_error_while_high(self.times, values, 1.2, ready, 0.9), 0.0,
                               delta=1e-12)

    def test_error_at_the_edge(self):
        # VOUT ramps 1 mV per us; READY rises between samples at 3.5 us, where VOUT is 1.5 mV off.
        times = [index * 1e-6 for index in range(11)]
        values = [min(1.2, 1.2 - 5e-3 + 1e-3 * index) for index in range(11)]
        ready = [0.0] * 3 + [0.45, 1.35] + [1.8] * 6
        self.assertAlmostEqual(measure.largest_error_while_high(times, values, 1.2, ready, 0.9), 1.5e-3,
                               delta=1e-12)

    def test_never_high_fails(self):
        values = bumps(self.times, 5e-3, 3e-3)
        with self.assertRaisesRegex(ValueError, "never rises"):
            measure.largest_error_while_high(self.times, values, 1.2, [0.5] * len(self.times), 0.9)

    def test_garbled(self):
        ready = [0.0, 1.8, 1.8]
        for times, values in GARBLED_REAL:
            with self.assertRaises(ValueError):
                measure.largest_error_while_high(times, values, 1.2, [1.8] * len(values), 0.9)
        for bad in ([0.0, 1.8], [0.0, "x", 1.8], None, [0.0, float("nan"), 1.8]):
            with self.assertRaises(ValueError):
                measure.largest_error_while_high([0.0, 1.0, 2.0], [1.2, 1.2, 1.2], 1.2, bad, 0.9)
        for final in (float("nan"), "1.2", None):
            with self.assertRaises(ValueError):
                measure.largest_error_while_high([0.0, 1.0, 2.0], [1.2, 1.2, 1.2], final, ready, 0.9)



class LoopGainTest(unittest.TestCase):

    def setUp(self):
        _, self.freqs, vectors = case("measure_loop.txt")
        self.runs = [values for _, values in vectors]
        self.unity_hz, self.margin = cases.loop_known(cases.LOOP)

    def test_formula_gives_return_ratio(self):
        for freq in (1.0, 1e3, 1e5, 1e7):
            forward, y_return, y_forward = cases.loop_parts(cases.LOOP, freq)
            runs = cases.loop_runs(cases.LOOP, freq)
            loop = measure.tian_loop_gain(*([value] for value in runs))[0]
            expected = forward / (y_return + y_forward)
            self.assertLess(abs(loop - expected), 1e-9 * abs(expected))

    def test_known_margin(self):
        crossings = measure.unity_crossings(self.freqs, measure.tian_loop_gain(*self.runs))
        self.assertEqual(len(crossings), 1)
        frequency, margin = crossings[0]
        self.assertAlmostEqual(margin, self.margin, delta=0.2)
        self.assertTrue(close(frequency, self.unity_hz))

    def test_any_order(self):
        loop = measure.tian_loop_gain(*self.runs)
        known = measure.phase_margin_deg(self.freqs, loop)
        for freqs, gains in reorderings(self.freqs, loop):
            self.assertAlmostEqual(measure.phase_margin_deg(freqs, gains), known, delta=1e-9)

    def test_double_gain_is_caught(self):
        params = dict(cases.LOOP, gm1=2 * cases.LOOP["gm1"])
        runs = zip(*(cases.loop_runs(params, f) for f in self.freqs))
        margin = measure.phase_margin_deg(self.freqs, measure.tian_loop_gain(*runs))
        self.assertGreater(abs(margin - self.margin), 1.0)

    def test_swapped_sign_is_refused(self):
        loop = [-value for value in measure.tian_loop_gain(*self.runs)]
        with self.assertRaises(ValueError):
            measure.phase_margin_deg(self.freqs, loop)

    def test_swapped_probe_sides_are_caught(self):
        v_return, v_forward, i_return, i_forward = self.runs
        try:
            margin = measure.phase_margin_deg(
                self.freqs, measure.tian_loop_gain(v_forward, v_return, i_forward, i_return))
        except ValueError:
            return
        self.assertGreater(abs(margin - self.margin), 5.0)

    def test_single_injection_misses_at_high_impedance_node(self):
        v_return, v_forward, i_return, i_forward = self.runs
        voltage_only = [-r / f for r, f in zip(v_return, v_forward)]
        self.assertGreater(abs(measure.phase_margin_deg(self.freqs, voltage_only) - self.margin), 10.0)

    def test_worst_crossing_in_both_orders(self):
        freqs = [1.0, 10.0, 100.0, 1000.0, 10000.0]
        gains = [10.0, 0.5, 2.0, 0.5, 0.1]
        fraction = math.log(0.1) / math.log(0.05)
        for phases, expected in (([0, -100, -120, -150, -160], 45.0),
                                 ([0, -170, -60, -60, -60], 180 - 170 * fraction)):
            loop = [g * cmath.exp(1j * math.radians(p)) for g, p in zip(gains, phases)]
            for order in reorderings(freqs, loop):
                self.assertAlmostEqual(measure.phase_margin_deg(*order), expected, delta=1e-9)

    def test_resonance_past_crossover(self):
        _, freqs, vectors = case("measure_loop_resonant.txt")
        loop = measure.tian_loop_gain(*(values for _, values in vectors))
        exact = [cases.resonant_loop(f) for f in freqs]
        errors = [abs(a - b) / abs(b) for a, b in zip(loop, exact) if 0.1 < abs(b) < 10]
        self.assertLess(max(errors), 1e-5)
        crossings = measure.unity_crossings(freqs, loop)
        self.assertEqual(len(crossings), 3)
        self.assertAlmostEqual(crossings[0][1], 90.0, delta=1.0)
        self.assertEqual(measure.phase_margin_deg(freqs, loop), min(m for _, m in crossings))
        self.assertLess(measure.phase_margin_deg(freqs, loop), crossings[0][1] - 45)

    def test_phase_followed_past_180(self):
        freqs = [1.0, 10.0, 100.0, 1000.0]
        gains = [100.0, 10.0, 1.0, 0.01]
        phases = [-10, -120, -190, -250]
        loop = [g * cmath.exp(1j * math.radians(p)) for g, p in zip(gains, phases)]
        self.assertAlmostEqual(measure.phase_margin_deg(freqs, loop), -10.0, delta=1e-9)

    def test_no_crossing(self):
        for gains in ([10.0, 5.0, 2.0], [0.5, 0.2, 0.1], [0.5, 2.0, 0.5]):
            with self.assertRaises(ValueError):
                measure.phase_margin_deg([1, 10, 100], gains)

    def test_garbled(self):
        good = [complex(value) for value in (1, 1, 1)]
        for runs in (([], [], [], []), (good, good, good, good[:2]),
                     (good, [0j, 1, 1], good, good), (good, good, good, [1, complex("nan"), 1]),
                     (good, good, good, [1, "x", 1])):
            with self.assertRaises(ValueError):
                measure.tian_loop_gain(*runs)
        for freqs, gains in GARBLED_REAL:
            with self.assertRaises(ValueError):
                measure.phase_margin_deg(freqs, gains)


# NGSPICE DECK OF THE LOOP

class GainMarginTest(unittest.TestCase):
    """Three equal poles: the phase reaches -180 deg at p*sqrt(3), where |T| is A/8."""

    FREQS = [10 ** (exponent / 40) for exponent in range(0, 321)]

    @staticmethod
    def three_poles(gain, pole_hz, freqs):
        return [gain / (1 + 1j * f / pole_hz) ** 3 for f in freqs]

    def test_known_answer(self):
        loop = self.three_poles(2.0, 1e3, self.FREQS)
        self.assertAlmostEqual(measure.gain_margin_db(self.FREQS, loop), 20 * math.log10(4), delta=0.05)

    def test_any_order(self):
        loop = self.three_poles(2.0, 1e3, self.FREQS)
        known = measure.gain_margin_db(self.FREQS, loop)
        for freqs, gains in reorderings(self.FREQS, loop):
            self.assertAlmostEqual(measure.gain_margin_db(freqs, gains), known, delta=1e-9)

    def test_double_gain_is_caught(self):
        loop = self.three_poles(4.0, 1e3, self.FREQS)
        self.assertAlmostEqual(measure.gain_margin_db(self.FREQS, loop), 20 * math.log10(2), delta=0.05)

    def test_unstable_loop_is_negative(self):
        loop = self.three_poles(16.0, 1e3, self.FREQS)
        self.assertAlmostEqual(measure.gain_margin_db(self.FREQS, loop), -20 * math.log10(2), delta=0.05)

    def test_no_phase_crossing(self):
        loop = [2.0 / (1 + 1j * f / 1e3) for f in self.FREQS]
        with self.assertRaises(ValueError):
            measure.gain_margin_db(self.FREQS, loop)

    def test_swapped_sign_is_refused(self):
        loop = [-value for value in self.three_poles(2.0, 1e3, self.FREQS)]
        with self.assertRaises(ValueError):
            measure.gain_margin_db(self.FREQS, loop)

    def test_garbled(self):
        for freqs, values in GARBLED_REAL:
            with self.assertRaises((ValueError, TypeError)):
                measure.gain_margin_db(freqs, [complex(v) if isinstance(v, float) else v for v in values])


class KnownLoopDeckTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp(prefix="known_loop_")
        params = {}
        with open(DECK, encoding="ascii") as handle:
            for line in handle:
                if line.lower().startswith(".param"):
                    for item in line.split()[1:]:
                        name, value = item.split("=")
                        params[name] = float(value)
        cls.unity_hz, cls.margin = cases.loop_known(params)
        cls.error = None
        try:
            cls.result = subprocess.run(["ngspice", "-b", DECK], cwd=cls.folder,
                                        capture_output=True, text=True, timeout=120)
        except (OSError, subprocess.TimeoutExpired) as error:
            cls.error = f"ngspice did not run: {error}"

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def output(self, name):
        if self.error:
            self.fail(self.error)
        self.assertEqual(self.result.returncode, 0, self.result.stderr)
        return os.path.join(self.folder, name)

    def test_tian_probe_gives_analytic_margin(self):
        result = run_tool("pm", self.output("known_loop.txt"))
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result)
        self.assertAlmostEqual(values["pm_deg"], self.margin, delta=1.0)
        self.assertTrue(close(values["unity_hz"], self.unity_hz, 0.01))

    def test_voltage_injection_misses(self):
        _, freqs, vectors = measure.read_wrdata(self.output("known_loop.txt"))
        v_return, v_forward = vectors[0][1], vectors[1][1]
        voltage_only = [-r / f for r, f in zip(v_return, v_forward)]
        self.assertGreater(abs(measure.phase_margin_deg(freqs, voltage_only) - self.margin), 20.0)

    def test_inductor_break_misses(self):
        _, freqs, vectors = measure.read_wrdata(self.output("known_loop_break.txt"))
        broken = [-r / f for r, f in zip(vectors[0][1], vectors[1][1])]
        self.assertGreater(abs(measure.phase_margin_deg(freqs, broken) - self.margin), 20.0)


# COMMAND LINE

class CommandLineTest(unittest.TestCase):

    def check(self, arguments, name, expected, relative=0.005):
        result = run_tool(*arguments)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result)
        self.assertTrue(close(values[name], expected, relative), (values, expected))

    def refused(self, *arguments):
        result = run_tool(*arguments)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertEqual(result.stdout, "")
        self.assertTrue(result.stderr.strip())
        return result.stderr

    def test_good_cases(self):
        path = os.path.join(CASES, "{}").format
        self.check(["drift", path("measure_drift.txt")], "drift_ppm_per_c", cases.drift_known())
        self.check(["drift", path("measure_drift.txt"), "--span", "-40", "105"],
                   "drift_ppm_per_c", cases.drift_known())
        self.check(["drift", path("measure_drift_plain.txt"), "--vector", "v(vout)"],
                   "drift_ppm_per_c", cases.drift_known())
        self.check(["noise", path("measure_noise.txt"), "10", "100e3"],
                   "noise_vrms", cases.noise_known(10, 1e5))
        self.check(["f3db", path("measure_f3db.txt")], "f3db_hz", cases.f3db_known())
        self.check(["pm", path("measure_loop.txt")], "pm_deg", cases.loop_known(cases.LOOP)[1], 0.01)
        _, freqs, vectors = case("measure_loop_resonant.txt")
        frequency, margin = measure.worst_crossing(
            freqs, measure.tian_loop_gain(*(values for _, values in vectors)))
        self.check(["pm", path("measure_loop_resonant.txt")], "pm_deg", margin, 1e-6)
        self.check(["pm", path("measure_loop_resonant.txt")], "unity_hz", frequency, 1e-6)

    def test_bad_files(self):
        names = ["measure_bad_empty.txt", "measure_bad_single.txt", "measure_bad_noheader.txt",
                 "measure_bad_text.txt", "measure_bad_nan.txt", "measure_bad_columns.txt",
                 "measure_bad_repeat.txt", "measure_bad_spaces.txt", "measure_missing.txt"]
        for name in names:
            path = os.path.join(CASES, name)
            for arguments in (["noise", path, "1", "1.2"], ["f3db", path], ["pm", path],
                              ["drift", path]):
                with self.subTest(name=name, command=arguments[0]):
                    self.refused(*arguments)

    def test_empty_file(self):
        with tempfile.NamedTemporaryFile(suffix=".txt") as handle:
            self.refused("noise", handle.name, "1", "2")

    def test_wrong_use(self):
        path = os.path.join(CASES, "{}").format
        self.refused("drift", path("measure_drift_plain.txt"))
        self.refused("drift", path("measure_drift_plain.txt"), "--vector", "v(none)")
        self.refused("drift", path("measure_drift.txt"), "--span", "-40", "125")
        self.refused("drift", path("measure_noise.txt"))
        self.refused("noise", path("measure_drift.txt"), "10", "100")
        self.refused("noise", path("measure_noise.txt"), "10", "1e7")
        self.refused("noise", path("measure_noise.txt"), "10", "ten")
        self.refused("noise", path("measure_f3db.txt"), "1", "10")
        self.refused("pm", path("measure_f3db.txt"))
        self.refused("pm", path("measure_noise.txt"))
        self.refused("f3db", path("measure_noise.txt"))
        self.refused("volume", path("measure_noise.txt"))


# CASE FILES

class CaseFilesTest(unittest.TestCase):

    def test_cases_match_generator(self):
        with tempfile.TemporaryDirectory() as folder:
            cases.main(folder)
            written = sorted(os.listdir(folder))
            stored = sorted(name for name in os.listdir(CASES)
                            if name.startswith("measure_") and name.endswith(".txt"))
            self.assertEqual(written, stored)
            for name in written:
                with open(os.path.join(folder, name), encoding="ascii") as fresh, \
                        open(os.path.join(CASES, name), encoding="ascii") as kept:
                    text = kept.read()
                    self.assertTrue(fresh.read() == text, f"{name} differs from what make_cases.py writes")
                    self.assertTrue(text.startswith(cases.BANNER), name)


if __name__ == "__main__":
    unittest.main()
