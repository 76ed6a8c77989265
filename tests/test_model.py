# ------------------------------------------------------------------------------------------------
# test_model.py  Known answers and bad inputs of the Drovane model
# ------------------------------------------------------------------------------------------------
import json
import math
import pathlib
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402
import drovane as dm  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


def ideal_pfet(v0, n):
    """A pfet exactly in weak inversion: VSG = v0 + n UT ln(I / Iref), no temperature drift."""
    return dm.Pfet([v0, 0, 0, 0], [n, 0, 0, 0], [0, 0, 0, 0])


def ideal_core(delta_v0=0.12, tap=1.0):
    temps = list(range(0, 71, 10))
    mirror = dm.Mirror(temps, [1.0] * 8, [1.0] * 8, [0.4] * 8, [0.5] * 8)
    trim = [[(c - dm.MID) * 1e-3 for c in range(dm.CODES)] for _ in range(3)]
    ota = dm.Ota([0, 70], [0.0, 0.0], [0, 27, 70], trim)
    core = dm.Core(ideal_pfet(1.0, 2.0), ideal_pfet(1.0 - delta_v0, 2.0),
                   dm.Resistor(1e6), dm.Resistor(6e6), dm.Resistor(6e6), dm.Resistor(2e6),
                   dm.Resistor(tap), mirror, ota)
    # no tapped section: the OTA holds B itself, R1 whole below it
    core.ptrim = (0.0, [1.0 - c / 63 for c in range(dm.PTRIM_CODES)])
    return core


class Equations(unittest.TestCase):
    def test_vref_closed_form(self):
        # equal currents both sides: I_P = dVSG / R1 and VREF = R4 (I_P + VSG1 / R3)
        core = ideal_core()
        op = core.solve(27.0, 0.0)
        i_p = 0.12 / 1e6
        vsg1 = 1.0 + 2.0 * float(dm.thermal_voltage(27.0)) * math.log(i_p / dm.I_REF)
        self.assertAlmostEqual(op["i2"], i_p, delta=i_p * 1e-4)
        self.assertAlmostEqual(op["vref"], 2e6 * (i_p + vsg1 / 6e6), delta=1e-6)

    def test_offset_sign_and_gain(self):
        # delta = V(B) - V(A) adds to dVSG; with rd = n UT / I_P, small-signal
        # dVREF / delta = R4 (1 + rd / R3) ((1 + rd / R3) / R1 + 1 / R3)
        core = ideal_core()
        up = core.solve(27.0, 1e-4)["vref"] - core.solve(27.0, 0.0)["vref"]
        rd = 2.0 * float(dm.thermal_voltage(27.0)) / 0.12e-6
        k = 1 + rd / 6e6
        self.assertAlmostEqual(up / 1e-4, 2e6 * k * (k / 1e6 + 1 / 6e6), delta=0.01)

    def test_trim_tap(self):
        # a section of 10 % of R1 in equal steps: B sits I_P x R(B to tap) above the tap, which
        # the OTA holds at A, and VREF rises with every code
        core = ideal_core()
        core.ptrim = (0.1, [1.0 - c / 63 for c in range(dm.PTRIM_CODES)])
        for code in (0, 32, 63):
            op = core.solve(27.0, 0.0, ptrim=code)
            r_hi = 1e6 * 0.1 * code / 63
            self.assertAlmostEqual(op["vb"] - op["va"], op["i2"] * r_hi, delta=1e-9)
        curve = [core.vref(27.0, 0.0, ptrim=c) for c in range(dm.PTRIM_CODES)]
        self.assertTrue(all(b > a for a, b in zip(curve, curve[1:])))
        # equal steps of conductance give near-equal steps: a part that reads VREF(45) / VREF(32)
        # low of 0.600 V at code 32 is given code 45 by the mean step, and the ends clip
        self.assertEqual(int(core.trim_code(0.600 * curve[32] / curve[45], 27.0)), 45)
        self.assertEqual(int(core.trim_code(0.5, 27.0)), 63)
        self.assertEqual(int(core.trim_code(0.7, 27.0)), 0)

    def test_trim_table_read(self):
        sec, share = dm.load_ptrim()
        self.assertEqual(len(share), dm.PTRIM_CODES)
        self.assertEqual(share[0], 1.0)
        self.assertEqual(share[63], 0.0)
        self.assertTrue(0.05 < sec < 0.15)

    def test_arrays_match_scalars(self):
        core = ideal_core()
        deltas = np.array([-2e-3, 0.0, 1.5e-3])
        many = core.solve(40.0, deltas)["vref"]
        for d, v in zip(deltas, many):
            self.assertAlmostEqual(core.solve(40.0, float(d))["vref"], v, places=9)

    def test_pfet_fit_recovers_n(self):
        temps = [0.0, 20.0, 40.0, 70.0]
        currents = [0.08e-6, 0.12e-6, 0.2e-6]
        truth = dm.Pfet([0.95, -1.0e-1, 0, 0], [2.1, -0.05, 0, 0], [1e-3, 0, 0, 0])
        grid = [[float(truth.vsg(i, t)) for i in currents] for t in temps]
        fitted, worst = dm.Pfet.fit(temps, currents, grid)
        self.assertLess(worst, 1e-9)
        self.assertAlmostEqual(float(fitted.n(27.0)), 2.1, places=6)
        self.assertAlmostEqual(float(fitted.n(77.0)), 2.05, places=6)

    def test_card_tc(self):
        r = dm.Resistor(1e6).with_card(-2.47e-3, 2.7e-6, 25.0)
        self.assertAlmostEqual(float(r.value(25.0)), 1e6, places=3)
        self.assertAlmostEqual(float(r.value(70.0)), 1e6 * (1 - 2.47e-3 * 45 + 2.7e-6 * 45 ** 2),
                               places=3)


class Search(unittest.TestCase):
    def test_known_codes(self):
        # r(c) = x + (c - 32) 1 mV, kept while r < D = 0.5 mV: the last code with r below D
        table = [(c - dm.MID) * 1e-3 for c in range(dm.CODES)]
        for x, want in ((-10.3e-3, 42), (0.0, 32), (7.2e-3, 25), (-100e-3, 63), (100e-3, 0)):
            got = dm.sar_search(lambda c: x + table[c], 0.5e-3)
            self.assertEqual(got, want, f"x = {x}")

    def test_calibrate_residual(self):
        core = ideal_core(tap=4e3)
        code, residual = core.calibrate(27.0, raw_offset=-3.4e-3)
        self.assertEqual(code, 35)
        self.assertAlmostEqual(residual, -0.4e-3, places=9)

    def test_binary_weights_round_trip(self):
        weights = np.array([1.0, 2.1, 3.9, 8.2, 15.8, 32.3]) * 1e-3
        table = dm.trim_from_weights(weights)
        np.testing.assert_allclose(dm.binary_weights(table), weights, atol=1e-12)
        self.assertEqual(table[dm.MID], 0.0)


class NoiseFit(unittest.TestCase):
    def test_flicker_white(self):
        freq = np.logspace(0, 4, 41)
        truth = dm.Noise(1.4e-12, 1.9e-10, 0.88)
        fitted, worst = dm.Noise.fit(freq, truth.density(freq))
        self.assertLess(worst, 0.01)
        self.assertAlmostEqual(fitted.exponent, 0.88, delta=0.01)
        self.assertAlmostEqual(float(fitted.density(1e3)), float(truth.density(1e3)),
                               delta=float(truth.density(1e3)) * 0.01)

    def test_bad_spectrum(self):
        with self.assertRaises(dm.ModelError):
            dm.Noise.fit([1, 10, 100, 1e3, 1e4, 1e5], [1e-6, 0, 1e-6, 1e-6, 1e-6, 1e-6])


class Inputs(unittest.TestCase):
    def test_parameters_load(self):
        core = dm.Core.load(CASES / "good.json")
        self.assertGreater(core.vref(27.0), 0.5)

    def test_missing_parameters(self):
        with self.assertRaises(dm.ModelError):
            dm.Core.load(CASES / "absent.json")

    def test_garbled_parameters(self):
        for name in ("truncated.json", "no_ota.json"):
            with self.assertRaises(dm.ModelError, msg=name):
                dm.Core.load(CASES / name)

    def test_cli_fails_on_garbled(self):
        self.assertEqual(dm.main(["comparator-table", str(CASES / "truncated.json")]), 1)

    def test_garbled_wrdata(self):
        with self.assertRaises(blocks.BenchError):
            blocks.load_columns(CASES / "garbled_wrdata.txt", 2)

    def test_garbled_echo(self):
        with self.assertRaises(blocks.BenchError):
            blocks.echoed("trim 0 53 0.0141Note: Starting dynamic gmin stepping\n", "trim", 3)

    def test_noise_sources_missing(self):
        with self.assertRaises(blocks.BenchError):
            blocks.noise_sources(CASES / "absent.raw")

    def test_outside_signoff(self):
        with tempfile.TemporaryDirectory() as empty:
            saved = dict(blocks.os.environ)
            try:
                for key in [k for k in blocks.os.environ if k.startswith("SIGNOFF_")]:
                    del blocks.os.environ[key]
                blocks.os.environ["SIGNOFF_DIR"] = empty
                self.assertNotEqual(blocks.main(), 0)
            finally:
                blocks.os.environ.clear()
                blocks.os.environ.update(saved)

    def test_case_files_are_json_where_meant(self):
        json.loads((CASES / "good.json").read_text())
        with self.assertRaises(json.JSONDecodeError):
            json.loads((CASES / "truncated.json").read_text())


if __name__ == "__main__":
    unittest.main()
