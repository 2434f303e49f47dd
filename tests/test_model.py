"""Known-answer tests of the real-number model and of tools/model_fit.py."""

import importlib.util
import math
import os
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
MODEL = os.path.join(ROOT, "model", "tupref_model.sv")
SWEEP = os.path.join(ROOT, "model", "tupref_model_sweep.sv")
CHECK = os.path.join(CASES, "model_check_bench.sv")

spec = importlib.util.spec_from_file_location("model_fit", os.path.join(ROOT, "tools", "model_fit.py"))
model_fit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_fit)

# The parameters of tests/cases/model_known.par
KNOWN = dict(vdd_reference=1.8, temp_reference=27.0, vref_code0=1.1, vref_tc1=-1e-4, vref_tc2=0.0,
             vref_supply=0.01, weight_supply=0.0, delta=0.5e-3, delta_tc1=0.0, delta_tc2=0.0,
             delta_supply=0.0, pole_hz=10.0, zero_hz=50.0)
for _k in range(6):
    KNOWN[f"weight{_k}"] = 1e-3 * 2 ** _k
    KNOWN[f"weight_tc1_{_k}"] = 0.0
    KNOWN[f"weight_tc2_{_k}"] = 0.0


def run(command, folder):
    return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)


class IcarusModel(unittest.TestCase):
    """The model in Icarus on a parameter file with round numbers."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp()
        for bench, name in ((SWEEP, "sweep.vvp"), (CHECK, "check.vvp")):
            result = run(["iverilog", "-g2012", "-o", name, MODEL, bench], cls.folder)
            if result.returncode != 0:
                raise RuntimeError(result.stderr)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def simulate(self, program, parameters, *arguments):
        shutil.copy(os.path.join(CASES, parameters), os.path.join(self.folder, "tupref_model.par"))
        return run(["vvp", "-n", program, *arguments], self.folder)

    def test_codes_and_temperatures(self):
        result = self.simulate("sweep.vvp", "model_known.par", "+vdd=1.8")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        model, step = model_fit.read_model_sweep_text(result.stdout)
        self.assertAlmostEqual(model[(27.0, 0)], 1.1, places=9)
        self.assertAlmostEqual(model[(27.0, 63)], 1.163, places=9)
        self.assertAlmostEqual(model[(27.0, 5)], 1.105, places=9)
        # bit 0 at 105 C: 1 mV scaled by 378.15 K / 300.15 K, on a code-0 level 7.8 mV lower
        self.assertAlmostEqual(model[(105.0, 1)], 1.1 - 7.8e-3 + 1e-3 * 378.15 / 300.15, places=9)
        self.assertAlmostEqual(model[(-40.0, 32)], 1.1 + 6.7e-3 + 32e-3 * 233.15 / 300.15, places=9)
        self.assertAlmostEqual(step["step_pole_hz"], 10.0, delta=0.01)
        self.assertAlmostEqual(step["step_floor"], 0.2, delta=0.001)

    def test_supply_slope(self):
        result = self.simulate("sweep.vvp", "model_known.par", "+vdd=1.62")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        model, _ = model_fit.read_model_sweep_text(result.stdout)
        self.assertAlmostEqual(model[(27.0, 0)], 1.1 - 0.0018, places=9)

    def test_clamp_and_normal_mode(self):
        result = self.simulate("check.vvp", "model_known.par")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        values = {line.split()[0]: float(line.split()[1]) for line in result.stdout.splitlines()
                  if len(line.split()) == 2}
        self.assertEqual(values["dead_trim"], 0.0)
        self.assertEqual(values["dead_normal"], 0.0)
        self.assertAlmostEqual(values["low_trim"], 0.9, places=12)
        self.assertAlmostEqual(values["trim"], 1.1, places=9)
        self.assertAlmostEqual(values["normal"], 1.1005, places=7)

    def test_short_file_fails(self):
        result = self.simulate("sweep.vvp", "model_short.par", "+vdd=1.8")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("30 numbers", result.stdout + result.stderr)

    def test_garbled_file_fails(self):
        result = self.simulate("sweep.vvp", "model_garbled.par", "+vdd=1.8")
        self.assertNotEqual(result.returncode, 0)

    def test_missing_file_fails(self):
        os.remove(os.path.join(self.folder, "tupref_model.par")) if os.path.exists(
            os.path.join(self.folder, "tupref_model.par")) else None
        result = run(["vvp", "-n", "sweep.vvp", "+vdd=1.8"], self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot open", result.stdout + result.stderr)


class VerilatorModel(unittest.TestCase):
    def test_same_as_icarus(self):
        folder = tempfile.mkdtemp()
        try:
            shutil.copy(os.path.join(CASES, "model_known.par"), os.path.join(folder, "tupref_model.par"))
            build = run(["verilator", "--binary", "--timescale", "1ns/1ps", "--build-jobs", "1",
                         "--Mdir", "build", "-o", "sweep", "--top-module", "tupref_model_sweep",
                         MODEL, SWEEP], folder)
            self.assertEqual(build.returncode, 0, build.stdout + build.stderr)
            result = run(["./build/sweep", "+vdd=1.8"], folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            model, step = model_fit.read_model_sweep_text(result.stdout)
            self.assertAlmostEqual(model[(105.0, 1)], 1.1 - 7.8e-3 + 1e-3 * 378.15 / 300.15, places=9)
            self.assertAlmostEqual(step["step_pole_hz"], 10.0, delta=0.01)
        finally:
            shutil.rmtree(folder)


def synthetic_runs(values, vdd, second_vdd):
    """Trim- and normal-mode points of a macro that follows the model's equations exactly."""
    trim, normal = {}, {}
    for celsius in model_fit.TEMPERATURES_C:
        for supply in (vdd, second_vdd):
            for code in range(64):
                trim[(celsius, round(supply, 6), code)] = model_fit.model_vref(values, supply, celsius, code)
    for celsius, supply in model_fit.normal_points(vdd, second_vdd):
        rise = celsius - 27.0
        delta = (values["delta"] + values["delta_tc1"] * rise + values["delta_tc2"] * rise * rise
                 + values["delta_supply"] * (supply - vdd))
        normal[(celsius, round(supply, 6))] = trim[(celsius, round(supply, 6), 32)] + delta
    return trim, normal


class Fit(unittest.TestCase):
    def setUp(self):
        self.values = dict(KNOWN, vref_tc2=-2e-7, weight_supply=0.02, delta_tc1=3e-6,
                           delta_tc2=-1e-8, delta_supply=-4e-4)
        for k in range(6):
            self.values[f"weight_tc1_{k}"] = 1e-4 * (k + 1)
            self.values[f"weight_tc2_{k}"] = -1e-7 * k

    def test_recovers_known_parameters(self):
        trim, normal = synthetic_runs(self.values, 1.8, 1.62)
        fitted = model_fit.fit({key: value for key, value in trim.items() if key[2] in model_fit.FIT_CODES},
                               normal, 1.8, 1.62, {"pole_hz": 10.0, "zero_hz": 50.0})
        for name in model_fit.PARAMETER_ORDER:
            self.assertAlmostEqual(fitted[name], self.values[name], delta=1e-9 + 1e-6 * abs(self.values[name]),
                                   msg=name)

    def test_missing_point_fails(self):
        trim, normal = synthetic_runs(self.values, 1.8, 1.62)
        del trim[(105.0, 1.8, 16)]
        with self.assertRaises(ValueError):
            model_fit.fit(trim, normal, 1.8, 1.62, {"pole_hz": 10.0, "zero_hz": 50.0})

    def test_parameter_file_round_trip(self):
        folder = tempfile.mkdtemp()
        try:
            path = os.path.join(folder, "tupref_model.par")
            model_fit.write_parameters(path, self.values)
            self.assertEqual(model_fit.read_parameters(path), self.values)
            with open(path) as handle:
                self.assertEqual(len(handle.read().split()), 31)
            del self.values["zero_hz"]
            with self.assertRaises(ValueError):
                model_fit.write_parameters(path, self.values)
        finally:
            shutil.rmtree(folder)


class Filter(unittest.TestCase):
    def response(self, pole, zero, roll_off=None):
        freqs = [0.1 * 10 ** (index / 40) for index in range(241)]
        ratio = []
        for f in freqs:
            h = 0.98 * (1 + 1j * f / zero) / (1 + 1j * f / pole)
            if roll_off:
                h /= 1 + 1j * f / roll_off
            ratio.append(h)
        return freqs, ratio

    def test_pole_and_zero(self):
        freqs, ratio = self.response(10.0, 50.0, roll_off=25e3)
        result = model_fit.fit_filter(freqs, ratio)
        self.assertAlmostEqual(result["floor"], 0.2, delta=0.002)
        self.assertAlmostEqual(result["pole_hz"], 10.0, delta=0.05)
        self.assertAlmostEqual(result["zero_hz"], 50.0, delta=0.5)

    def test_no_floor_fails(self):
        freqs, ratio = self.response(10.0, 12.0)
        with self.assertRaises(ValueError):
            model_fit.fit_filter(freqs, ratio)


class Compare(unittest.TestCase):
    def test_worst_in_both_orders(self):
        transistors = {(27.0, 0): 1.0, (27.0, 1): 1.0}
        first = {(27.0, 0): 1.002, (27.0, 1): 0.9995}
        second = {(27.0, 0): 1.0005, (27.0, 1): 0.998}
        self.assertEqual(model_fit.worst_error(transistors, first)[1], (27.0, 0))
        self.assertAlmostEqual(model_fit.worst_error(transistors, first)[0], 0.002)
        self.assertEqual(model_fit.worst_error(transistors, second)[1], (27.0, 1))
        self.assertAlmostEqual(model_fit.worst_error(transistors, second)[0], 0.002)

    def test_missing_point_fails(self):
        with self.assertRaises(ValueError):
            model_fit.worst_error({(27.0, 0): 1.0, (27.0, 1): 1.0}, {(27.0, 0): 1.0})

    def test_short_model_output_fails(self):
        lines = [f"vout 27.00 {code} 1.2" for code in range(64)] + ["step_pole_hz 10", "step_floor 0.2"]
        with self.assertRaises(ValueError):
            model_fit.read_model_sweep_text("\n".join(lines))

    def test_garbled_model_output_fails(self):
        lines = [f"vout {t:.2f} {code} 1.2" for t in model_fit.TEMPERATURES_C for code in range(64)]
        lines[5] = "vout 27.00 5"
        with self.assertRaises(ValueError):
            model_fit.read_model_sweep_text("\n".join(lines + ["step_pole_hz 10", "step_floor 0.2"]))


class Runs(unittest.TestCase):
    def test_normal_points_missing_fails(self):
        folder = tempfile.mkdtemp()
        try:
            path = os.path.join(folder, "model.log")
            with open(path, "w") as handle:
                handle.write("normal_vout_0 = 1.2\nnormal_temperature_0 = -4.000000000e+01\n")
            with self.assertRaises(ValueError):
                model_fit.read_normal(path, 1.8, 1.62)
            with open(path, "w") as handle:
                for index, (celsius, _) in enumerate(model_fit.normal_points(1.8, 1.62)):
                    handle.write(f"normal_vout_{index} = 1.2\nnormal_temperature_{index} = {celsius}\n")
            self.assertEqual(len(model_fit.read_normal(path, 1.8, 1.62)), 4)
            with open(path, "a") as handle:
                handle.write("normal_vout_1 = nan\n")
            with self.assertRaises(ValueError):
                model_fit.read_normal(path, 1.8, 1.62)
        finally:
            shutil.rmtree(folder)

    def test_sweep_at_wrong_temperature_fails(self):
        folder = tempfile.mkdtemp()
        try:
            path = os.path.join(folder, "sweep.txt")
            stop = model_fit.sweep_plan(1.8, 1.62)[-1][1]
            with open(path, "w") as handle:
                handle.write(" time v(VOUT) v(xdut.vtap) v(model_temperature)\n")
                for index in range(101):
                    handle.write(f"{stop * index / 100:.9e} 1.2 1.2 27\n")
            self.assertEqual(len(model_fit.read_sweep(path, 27.0, 1.8, 1.62)), 64 + 7)
            with self.assertRaises(ValueError):
                model_fit.read_sweep(path, 105.0, 1.8, 1.62)
        finally:
            shutil.rmtree(folder)

    def test_plan_steps_every_code(self):
        plan = model_fit.sweep_plan(1.8, 1.62)
        corner_codes = [code for _, _, code, supply in plan if supply == 1.8]
        self.assertEqual(sorted(set(corner_codes)), list(range(64)))
        self.assertEqual(len(corner_codes), 65)
        self.assertEqual(sorted(code for _, _, code, supply in plan if supply == 1.62), list(model_fit.FIT_CODES))
        self.assertEqual(model_fit.other_supply(1.8), 1.62)
        self.assertEqual(model_fit.other_supply(1.62), 1.98)
        self.assertEqual(model_fit.other_supply(1.98), 1.62)


if __name__ == "__main__":
    unittest.main()
