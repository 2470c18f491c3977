"""Known-answer tests of the measurement scripts that the benches include, on stand-in circuits."""

import math
import pathlib
import re
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23


def run(case, **params):
    """Runs tests/cases/CASE.sp with the given parameters; returns the printed figures and the log."""
    lines = (CASES / f"{case}.sp").read_text().split("\n")
    deck = [lines[0], *(f".param {name}={value}" for name, value in params.items()), *lines[1:]]
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / f"{case}.sp"
        path.write_text("\n".join(deck))
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log)}
    return figures, log


def failed(log):
    return bool(re.search(r"(?i)error|failed|out of interval", log))


def phase_margin(unity, pole, share=10 / 11):
    """Phase margin of share * (unity / f) / (1 + j f / pole), found by bisection."""
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = share * unity / middle / math.sqrt(1 + (middle / pole) ** 2)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    return 90 - math.degrees(math.atan(low / pole)), low


class LoopGain(unittest.TestCase):
    def check(self, unity, pole):
        figures, log = run("loop_known", unity=unity, pole=pole, rdc=1e9)
        expected, crossover = phase_margin(unity, pole)
        self.assertIn("pm_deg", figures, log)
        self.assertAlmostEqual(figures["pm_deg"], expected, delta=0.5)
        self.assertAlmostEqual(figures["fc_mhz"], crossover / 1e6, delta=0.02 * crossover / 1e6)
        return figures

    def test_two_poles(self):
        near = self.check(50e6, 20e6)
        far = self.check(50e6, 200e6)
        self.assertGreater(far["pm_deg"], near["pm_deg"] + 20)

    def test_open_loop_gain(self):
        # 1 mS into 1 MOhm and 2 MOhm, read at 20 Hz below the integrator pole
        for rdc in (1e6, 2e6):
            figures, log = run("loop_known", unity=50e6, pole=200e6, rdc=rdc)
            pole = 50e6 / (1e-3 * rdc)
            expected = 20 * math.log10(1e-3 * rdc / math.sqrt(1 + (20 / pole) ** 2))
            self.assertAlmostEqual(figures["a0_db"], expected, delta=0.05, msg=log)

    def test_no_crossing_fails(self):
        # the sweep starts at 10 Hz, so a 1 Hz crossing lies outside it
        figures, log = run("loop_known", unity=1, pole=1e6, rdc=1e9)
        self.assertTrue(failed(log) or "pm_deg" not in figures, log)


class ClosedLoopGain(unittest.TestCase):
    defaults = dict(gain=16, curve=0, apex=0, step=3e-3, null=20.3, load=100e3)

    def measure(self, **params):
        figures, log = run("gain_known", **{**self.defaults, **params})
        self.assertIn("gain", figures, log)
        return figures

    def test_straight_line(self):
        figures = self.measure()
        self.assertAlmostEqual(figures["gain"], 16, delta=1e-3)
        self.assertAlmostEqual(figures["gain_min"], figures["gain_max"], delta=1e-3)

    def test_factor_of_two_and_sign(self):
        self.assertAlmostEqual(self.measure(gain=8)["gain"], 8, delta=1e-3)
        self.assertAlmostEqual(self.measure(gain=-16)["gain"], -16, delta=1e-3)

    def test_worst_end_in_both_orders(self):
        # the incremental gain is gain + 2 curve (vp - apex): apex 0.06 sinks the low end, apex 0 lifts the high end
        low = self.measure(curve=10, apex=0.06)
        self.assertAlmostEqual(low["gain"], 16 - 1.2, delta=0.03)
        self.assertAlmostEqual(low["gain_max"], 16, delta=0.03)
        high = self.measure(curve=10, apex=0)
        self.assertAlmostEqual(high["gain"], 16 + 1.2, delta=0.03)
        self.assertAlmostEqual(high["gain_min"], 16, delta=0.03)

    def test_larger_deviation_wins(self):
        self.assertAlmostEqual(self.measure(curve=10, apex=0.02)["gain"], 16 + 0.8, delta=0.03)
        self.assertAlmostEqual(self.measure(curve=10, apex=0.04)["gain"], 16 - 0.8, delta=0.03)

    def test_trim_search(self):
        # the largest code with out at or below ref is 20, and half adds half a step: 3 mV (20.5 - 20.3)
        figures = self.measure(null=20.3)
        self.assertEqual(figures["trim_code"], 20)
        self.assertAlmostEqual(figures["out_zero_mv"], 0.6, delta=0.01)
        figures = self.measure(null=44.9)
        self.assertEqual(figures["trim_code"], 44)
        self.assertAlmostEqual(figures["out_zero_mv"], -1.2, delta=0.01)

    def test_short_sweep_fails(self):
        figures, log = run("gain_known", **{**self.defaults, "load": 5e3})
        self.assertNotIn("gain", figures, log)
        self.assertIn("never reaches 60 mV", log)


class InputNoise(unittest.TestCase):
    def test_resistor_noise(self):
        for resistance in (10e3, 40e3):
            figures, log = run("noise_known", resistance=resistance, gain=16)
            expected = math.sqrt(4 * BOLTZMANN * 300.15 * resistance) * 1e9
            self.assertAlmostEqual(figures["en_nv"], expected, delta=0.01 * expected, msg=log)

    def test_gain_is_divided_out(self):
        low, _ = run("noise_known", resistance=10e3, gain=4)
        high, _ = run("noise_known", resistance=10e3, gain=16)
        self.assertAlmostEqual(low["en_nv"], high["en_nv"], delta=0.01 * high["en_nv"])


class StartUp(unittest.TestCase):
    def test_exponential(self):
        for tau in (50e-9, 100e-9):
            figures, log = run("startup_known", tau=tau, final=5e-6, leak=2e-7)
            self.assertAlmostEqual(figures["startup_us"], tau * math.log(50) * 1e6, delta=0.005, msg=log)
            self.assertAlmostEqual(figures["ibias_ua"], 5.0, delta=0.01)
            self.assertAlmostEqual(figures["ipd_ua"], 0.2, delta=0.002)

    def test_no_current_fails(self):
        figures, log = run("startup_known", tau=50e-9, final=0, leak=2e-7)
        self.assertTrue(failed(log) or not math.isfinite(figures.get("startup_us", math.nan)), log)


class SleepSupply(unittest.TestCase):
    def test_worst_in_both_orders(self):
        for after_done, mid_search in ((0.6e-6, 1.1e-6), (1.1e-6, 0.6e-6)):
            figures, log = run("supply_known", after_done=after_done, mid_search=mid_search)
            self.assertAlmostEqual(figures["supply_ua"], 1.1, delta=0.005, msg=log)
            self.assertAlmostEqual(figures["supply_after_done_ua"], after_done * 1e6, delta=0.005)
            self.assertAlmostEqual(figures["supply_mid_search_ua"], mid_search * 1e6, delta=0.005)


if __name__ == "__main__":
    unittest.main()
