"""Rm simulation netlist and filter resistor against the kit's resistor models."""
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import rm_netlist  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
LIBRARY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined", "sky130.lib.spice")
KIT_RM = os.path.join(ROOT, "build", "xschem", "tupref_rm.spice")
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
TEMPERATURES = (-40, 27, 105)

# KIT COEFFICIENTS, res_xhigh_po in the combined models
XHIGH_SHEET = {"tt": 2000.0, "ll": 1700.0, "hh": 2300.0}
XHIGH_BODY_TC2 = 2.7e-6
HEAD_TC1, HEAD_TC2 = -4.3e-4, -1.3e-5
XHIGH_TNOM = 25.0

# KIT COEFFICIENTS, res_high_po in the combined models
HIGH_SHEET = 325.0
HIGH_HEAD_SHEET = 345.8312
HIGH_BODY_TC1, HIGH_BODY_TC2 = 0.514e-3, 0.122e-5
HIGH_TNOM = 30.0


def read(path):
    with open(path) as handle:
        return handle.read()


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)


def devices(cell, model):
    """(W, L) of every device of one kit model in a cell's netlist from its schematic."""
    path = os.path.join(ROOT, "build", "xschem", f"{cell}.spice")
    found = []
    for _, _, device_model, params in rm_netlist.read_subckt(path, cell)[1]:
        if device_model == model:
            params = dict(param.lower().split("=", 1) for param in params)
            found.append((float(params["w"]), float(params["l"])))
    if not found:
        raise AssertionError(f"no {model} in {path}")
    return found


def parse_results(text, names):
    """Values of the deck's RESULT lines; every name must be there exactly once and be a number."""
    values = {}
    for line in text.splitlines():
        if line.startswith("RESULT"):
            words = line.split()
            if len(words) != 3:
                raise AssertionError(f"garbled result line: {line!r}")
            if words[1] in values:
                raise AssertionError(f"result {words[1]} printed twice")
            try:
                value = float(words[2])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise AssertionError(f"result {words[1]} is not a number: {words[2]!r}")
            values[words[1]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise AssertionError(f"results missing from the ngspice output: {missing}")
    return values


def run_deck(template, replacements, names, extra_files=()):
    """Fill a deck from tests/cases, run ngspice on it in a temporary folder, return its results."""
    text = read(os.path.join(CASES, template))
    for key, value in replacements.items():
        text = text.replace(f"@{key}@", value)
    if re.search(r"@[A-Z]+@", text):
        raise AssertionError(f"{template}: unfilled placeholder")
    return run_text(text, names, extra_files)


def run_text(text, names, extra_files=()):
    with tempfile.TemporaryDirectory() as folder:
        for name, content in extra_files:
            write(os.path.join(folder, name), content)
        write(os.path.join(folder, "deck.sp"), text)
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    if run.returncode != 0:
        raise AssertionError(f"ngspice exited with {run.returncode}: {run.stderr[-2000:]}")
    return parse_results(run.stdout, names)


def xhigh_value(width, length, sheet, celsius):
    """One res_xhigh_po at zero bias from the kit's equations."""
    effective_width = width - 0.056 - 0.0672 * max(0.69 - width, 0.0)
    head = 188.2 / (effective_width + 1.41)
    body = sheet * (length - 0.0592) / effective_width
    delta = celsius - XHIGH_TNOM
    body_tc1 = -1.47e-3 - 5e-7 * sheet
    return (2 * head * (1 + HEAD_TC1 * delta + HEAD_TC2 * delta ** 2)
            + body * (1 + body_tc1 * delta + XHIGH_BODY_TC2 * delta ** 2))


def high_value(width, length, celsius):
    """One res_high_po from the kit's equations, typical sheet resistance."""
    effective_width = width - 0.001 - 0.0672 * max(0.69 - width, 0.0)
    head = HIGH_HEAD_SHEET / (effective_width + 0.1558)
    body = HIGH_SHEET * (length + 0.247) / effective_width
    delta = celsius - HIGH_TNOM
    return head + body * (1 + HIGH_BODY_TC1 * delta + HIGH_BODY_TC2 * delta ** 2)


def thermal_density(ohms, celsius):
    return math.sqrt(4 * BOLTZMANN * (celsius + KELVIN) * ohms)


class RmNetlist(unittest.TestCase):
    results = {}

    @classmethod
    def simulate(cls, corner):
        if corner not in cls.results:
            if not os.path.isfile(KIT_RM):
                raise AssertionError(f"{KIT_RM} is missing; build it with make netlists")
            kit = re.sub(r"\btupref_rm\b", "tupref_rm_kit", read(KIT_RM))
            with tempfile.TemporaryDirectory() as folder:
                netlist = os.path.join(folder, "tupref_rm.sp")
                subprocess.run([sys.executable, os.path.join(ROOT, "tools", "rm_netlist.py"), netlist],
                               check=True)
                generated = read(netlist)
            if "generated by tools/rm_netlist.py" not in generated:
                raise AssertionError("generated netlist does not name its generator")
            names = [f"{kind}_{celsius}" for kind in ("kit", "net") for celsius in TEMPERATURES] + ["density"]
            cls.results[corner] = run_deck("rm_value.sp", {"LIB": LIBRARY, "CORNER": corner, "KIT": "kit.spice",
                                                           "NETLIST": "tupref_rm.sp"},
                                           names, [("kit.spice", kit), ("tupref_rm.sp", generated)])
        return cls.results[corner]

    def test_dc_matches_kit_device(self):
        for corner in ("tt", "ll", "hh"):
            with self.subTest(corner=corner):
                values = self.simulate(corner)
                self.assertGreater(values["kit_27"], 1e6)
                self.assertAlmostEqual(values["net_27"] / values["kit_27"], 1.0, delta=0.01)

    def test_noise_is_thermal(self):
        values = self.simulate("tt")
        expected = thermal_density(values["net_27"], 27)
        self.assertAlmostEqual(values["density"] / expected, 1.0, delta=0.03)

    def test_temperature_follows_coefficients(self):
        strips = devices("tupref_rm", "sky130_fd_pr__res_xhigh_po")
        for corner in ("tt", "ll", "hh"):
            values = self.simulate(corner)
            for celsius in TEMPERATURES:
                with self.subTest(corner=corner, celsius=celsius):
                    expected = sum(xhigh_value(width, length, XHIGH_SHEET[corner], celsius) for width, length in strips)
                    self.assertAlmostEqual(values[f"net_{celsius}"] / expected, 1.0, delta=0.01)
        cold, hot = self.simulate("tt")["net_-40"], self.simulate("tt")["net_105"]
        self.assertGreater(cold / hot, 1.3)


class FilterResistor(unittest.TestCase):
    results = None

    @classmethod
    def simulate(cls):
        if cls.results is None:
            strips = devices("tupref_filter", "sky130_fd_pr__res_high_po")
            chain, noisy = [], []
            for index, (width, length) in enumerate(strips):
                for lines, prefix, top in ((chain, "c", "chain"), (noisy, "n", "noisy")):
                    left = top if index == 0 else f"{prefix}{index}"
                    right = "0" if index == len(strips) - 1 else f"{prefix}{index + 1}"
                    lines.append(f"X{prefix}{index} {left} {right} 0 sky130_fd_pr__res_high_po W={width:g} L={length:g} mult=1 m=1")
            names = [f"value_{celsius}" for celsius in TEMPERATURES] + ["density"]
            cls.results = (strips, run_deck("rm_high_po.sp", {"LIB": LIBRARY, "CORNER": "tt", "CHAIN": "\n".join(chain),
                                                              "NOISY": "\n".join(noisy)}, names))
        return cls.results

    def test_value_near_one_megohm(self):
        strips, values = self.simulate()
        self.assertAlmostEqual(values["value_27"] / 1e6, 1.0, delta=0.02)

    def test_noise_is_thermal(self):
        strips, values = self.simulate()
        self.assertAlmostEqual(values["density"] / thermal_density(values["value_27"], 27), 1.0, delta=0.03)

    def test_temperature_follows_coefficients(self):
        strips, values = self.simulate()
        for celsius in TEMPERATURES:
            with self.subTest(celsius=celsius):
                expected = sum(high_value(width, length, celsius) for width, length in strips)
                self.assertAlmostEqual(values[f"value_{celsius}"] / expected, 1.0, delta=0.01)
        self.assertGreater(values["value_105"], values["value_-40"])


class CellReader(unittest.TestCase):
    def test_reads_strips_across_continuation_lines(self):
        strips = rm_netlist.read_cell(os.path.join(CASES, "rm_xschem.spice"))
        self.assertEqual(strips, [("XR1", ["a", "strip1", "sub"], 0.35, 204.0), ("XR2", ["strip1", "b", "sub"], 0.35, 102.0)])

    def test_quoted_expression_is_one_word(self):
        ports, found = rm_netlist.read_subckt(os.path.join(CASES, "rm_xschem.spice"), "other")
        self.assertEqual(ports, ["vdd", "vss"])
        self.assertEqual(found[0][1], ["vdd", "vdd", "vss", "vss"])
        self.assertEqual(found[0][2], "sky130_fd_pr__nfet_01v8")

    def test_bad_netlists_fail(self):
        for case in ("rm_xschem_garbled.spice", "rm_xschem_open.spice", "missing.spice"):
            with self.subTest(case=case), self.assertRaises(SystemExit):
                rm_netlist.read_cell(os.path.join(CASES, case))
        with self.assertRaises(SystemExit):
            rm_netlist.read_subckt(os.path.join(CASES, "rm_xschem.spice"), "absent")


class ResultParser(unittest.TestCase):
    def test_reads_values(self):
        self.assertEqual(parse_results("x\nRESULT a 1.5E+06\nRESULT b -2\n", ["a", "b"]), {"a": 1.5e6, "b": -2.0})

    def test_missing_result_fails(self):
        with self.assertRaises(AssertionError):
            parse_results("RESULT a 1\n", ["a", "b"])

    def test_garbled_result_fails(self):
        with self.assertRaises(AssertionError):
            parse_results("RESULT a\n", ["a"])
        with self.assertRaises(AssertionError):
            parse_results("RESULT a nan(x)\n", ["a"])
        with self.assertRaises(AssertionError):
            parse_results("RESULT a 1\nRESULT a 2\n", ["a"])

    def test_failed_run_fails(self):
        broken = "* broken\nR1 a 0 1k\n.control\nop\necho RESULT x $&undefined_vector\n.endc\n.end\n"
        with self.assertRaises(AssertionError):
            run_text(broken, ["x"])
        with self.assertRaises(AssertionError):
            run_text("* broken\nR1 a 0 1k\n.control\nop\nquit 1\n.endc\n.end\n", [])


if __name__ == "__main__":
    unittest.main()
