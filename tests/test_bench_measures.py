"""Known-answer tests of the measurement scripts that the benches include, on stand-in circuits."""

import math
import os
import pathlib
import re
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23
KIT_FILES = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]


def kit_header(temp, kit="sky130A"):
    """The typical-corner model lines in the order that signoff's header gives them, at temp in C."""
    combined = pathlib.Path(os.environ["PDK_ROOT"]) / kit / "libs.tech" / "combined"
    switches = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"]
    return [*(f".param {switch}" for switch in switches), *(f".include {combined / name}" for name in KIT_FILES), f".temp {temp}"]


def run(case, header=(), swap=None, **params):
    """Runs tests/cases/CASE.sp with header lines, the given parameters and one optional text swap."""
    text = (CASES / f"{case}.sp").read_text()
    for old, new in ([swap] if swap and isinstance(swap[0], str) else swap or []):
        text = text.replace(old, new)
    # the measurements write their sweeps to the working folder, so the deck runs in its own with absolute includes
    text = text.replace(".include benches/", f".include {ROOT}/benches/")
    lines = text.split("\n")
    deck = [lines[0], *header, *(f".param {name}={value}" for name, value in params.items()), *lines[1:]]
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / f"{case}.sp"
        path.write_text("\n".join(deck))
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=300)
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

    def test_gain_bandwidth(self):
        # the forward gain at 1 MHz times 1 MHz, for two integrators a factor of two apart
        for unity in (25e6, 50e6):
            figures, log = run("loop_known", unity=unity, pole=200e6, rdc=1e9)
            self.assertAlmostEqual(figures["gbw_mhz"], unity / 1e6, delta=0.01 * unity / 1e6, msg=log)

    def test_no_crossing_fails(self):
        # the sweep starts at 10 Hz, so a 1 Hz crossing lies outside it
        figures, log = run("loop_known", unity=1, pole=1e6, rdc=1e9)
        self.assertTrue(failed(log) or "pm_deg" not in figures, log)


class ClosedLoopGain(unittest.TestCase):
    defaults = dict(gain=16, curve=0, apex=0, step=3e-3, null=20.3, load=100e3)

    def measure(self, **params):
        figures, log = run("gain_known", **{**self.defaults, **params})
        self.assertIn("gain", figures, log)
        self.assertFalse(failed(log), log)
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

    def test_code_survives_reset(self):
        # the loop bench resets the deck after the search, which must keep the code that the search found
        check = ('.include benches/measure/closed_loop_gain.inc',
                 'reset\nop\nlet after_mv = 1e3 * (v(out) - v(ref))\necho "after_reset_mv = $&after_mv"')
        figures, log = run("gain_known", swap=check, **self.defaults)
        self.assertFalse(failed(log), log)
        self.assertEqual(figures["trim_code"], 20)
        self.assertAlmostEqual(figures["after_reset_mv"], figures["out_zero_mv"], delta=1e-6)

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


class KitResistorNoise(unittest.TestCase):
    def test_unit_makes_thermal_noise(self):
        for temp in (27, 110):
            figures, log = run("unit_noise_known", header=kit_header(temp), units=1)
            expected = math.sqrt(4 * BOLTZMANN * (temp + 273.15) * figures["r_unit_ohm"]) * 1e9
            self.assertAlmostEqual(figures["en_nv"], expected, delta=0.01 * expected, msg=log)

    def test_two_units_read_root_two_higher(self):
        one, _ = run("unit_noise_known", header=kit_header(110), units=1)
        two, log = run("unit_noise_known", header=kit_header(110), units=2)
        self.assertAlmostEqual(two["en_nv"] / one["en_nv"], math.sqrt(2), delta=0.01 * math.sqrt(2), msg=log)

    def test_missing_kit_fails(self):
        figures, log = run("unit_noise_known", header=kit_header(27, kit="nokit"), units=1)
        self.assertTrue(failed(log) or "en_nv" not in figures, log)

    def test_garbled_count_fails(self):
        figures, log = run("unit_noise_known", header=kit_header(27), units="two")
        self.assertTrue(failed(log) or "en_nv" not in figures, log)


class TrimStep(unittest.TestCase):
    def check(self, step_low, step_high, half_step=0.05, offset0=1.5):
        figures, log = run("trim_known", offset0=offset0, step_low=step_low, step_high=step_high, half_step=half_step)
        self.assertIn("trim_range_mv", figures, log)
        low, high = 32 * abs(step_low), 31 * abs(step_high)
        self.assertAlmostEqual(figures["trim_step_mv"], (low + high) / 63, delta=1e-4, msg=log)
        self.assertAlmostEqual(figures["trim_range_low_mv"], low, delta=1e-4)
        self.assertAlmostEqual(figures["trim_range_high_mv"], high, delta=1e-4)
        self.assertAlmostEqual(figures["trim_range_mv"], min(low, high), delta=1e-4)
        self.assertAlmostEqual(figures["offset_mid_mv"], offset0, delta=1e-4)
        return figures

    def test_known_step(self):
        figures = self.check(0.2, 0.2, half_step=0.1)
        self.assertAlmostEqual(figures["trim_step_mv"], 0.2, delta=1e-4)
        self.assertAlmostEqual(figures["half_step_mv"], 0.1, delta=1e-4)

    def test_doubled_step_reads_double(self):
        single = self.check(0.2, 0.2)
        double = self.check(0.4, 0.4)
        self.assertAlmostEqual(double["trim_step_mv"], 2 * single["trim_step_mv"], delta=1e-4)
        self.assertAlmostEqual(double["trim_range_mv"], 2 * single["trim_range_mv"], delta=1e-4)

    def test_other_direction_reads_positive(self):
        figures = self.check(-0.2, -0.2, half_step=-0.1, offset0=-2)
        self.assertAlmostEqual(figures["trim_step_mv"], 0.2, delta=1e-4)
        self.assertAlmostEqual(figures["half_step_mv"], 0.1, delta=1e-4)

    def test_smaller_range_in_both_orders(self):
        self.assertAlmostEqual(self.check(0.3, 0.1)["trim_range_mv"], 3.1, delta=1e-4)
        self.assertAlmostEqual(self.check(0.1, 0.3)["trim_range_mv"], 3.2, delta=1e-4)

    def test_missing_node_fails(self):
        figures, log = run("trim_known", swap=("bm m 0", "bm mx 0"), offset0=1.5, step_low=0.2, step_high=0.2, half_step=0.1)
        self.assertTrue(failed(log) or "trim_step_mv" not in figures, log)


class StartUp(unittest.TestCase):
    def test_exponential(self):
        for tau in (50e-9, 100e-9):
            figures, log = run("startup_known", tau=tau, final=5e-6, leak=2e-7, tail=4.6e-6)
            self.assertAlmostEqual(figures["startup_us"], tau * math.log(50) * 1e6, delta=0.005, msg=log)
            self.assertAlmostEqual(figures["ibias_ua"], 5.0, delta=0.01)
            self.assertAlmostEqual(figures["tail_ua"], 4.6, delta=0.01)
            self.assertAlmostEqual(figures["ipd_ua"], 0.2, delta=0.002)

    def test_no_current_fails(self):
        figures, log = run("startup_known", tau=50e-9, final=0, leak=2e-7, tail=4.6e-6)
        self.assertTrue(failed(log) or not math.isfinite(figures.get("startup_us", math.nan)), log)

    def test_missing_tail_fails(self):
        figures, log = run("startup_known", swap=("vtail ntail 0 0", "vtailx ntail 0 0"), tau=50e-9, final=5e-6,
                           leak=2e-7, tail=4.6e-6)
        self.assertTrue(failed(log) or "tail_ua" not in figures, log)


class SleepSupply(unittest.TestCase):
    # run 1 holds the trim after DONE and run 2 is in a search, both with KEEP low,
    # and run 3 keeps the trim with VALID set; each level is taken before EN falls and in sleep
    right = dict(held=0.6e-6, search=1.1e-6, kept=0.7e-6,
                 done_held=1.89, cal_held=0, done_held_sleep=0, cal_held_sleep=0,
                 done_search=0, cal_search=1.89, done_search_sleep=0, cal_search_sleep=0,
                 done_kept=1.89, cal_kept=0, valid_kept=1.89, done_kept_sleep=0, cal_kept_sleep=0,
                 valid_kept_sleep=1.89, trim2_kept_sleep=1.89, trim0_kept_sleep=1.89)

    def measure(self, swap=None, **change):
        return run("supply_known", swap=swap, **{**self.right, **change})

    def assert_no_figure(self, figures, log):
        for name in ("supply_ua", "supply_after_done_ua", "supply_mid_search_ua"):
            self.assertNotIn(name, figures, log)

    def assert_no_keep_figure(self, figures, log):
        self.assertNotIn("supply_keep_ua", figures, log)
        self.assertIn("no keep supply figure", log)
        # the runs with KEEP low are judged on their own
        self.assertAlmostEqual(figures["supply_ua"], 1.1, delta=0.005, msg=log)

    def test_worst_in_both_orders(self):
        for held, search in ((0.6e-6, 1.1e-6), (1.1e-6, 0.6e-6)):
            figures, log = self.measure(held=held, search=search)
            self.assertAlmostEqual(figures["supply_ua"], 1.1, delta=0.005, msg=log)
            self.assertAlmostEqual(figures["supply_after_done_ua"], held * 1e6, delta=0.005)
            self.assertAlmostEqual(figures["supply_mid_search_ua"], search * 1e6, delta=0.005)
            self.assertNotIn("no supply figure", log)

    def test_state_before_sleep(self):
        # DONE low in the held run, CAL low in the search run, or a level short of 90 % of the supply
        for change in (dict(done_held=0), dict(cal_search=0), dict(done_held=1.6), dict(cal_search=1.6)):
            with self.subTest(**change):
                figures, log = self.measure(**change)
                self.assert_no_figure(figures, log)
                self.assertIn("no supply figure", log)

    def test_swapped_cases(self):
        figures, log = self.measure(done_held=0, cal_held=1.89, done_search=1.89, cal_search=0)
        self.assert_no_figure(figures, log)

    def test_cleared_in_sleep(self):
        for name in ("done_held_sleep", "cal_held_sleep", "done_search_sleep", "cal_search_sleep"):
            with self.subTest(name=name):
                figures, log = self.measure(**{name: 0.3})
                self.assert_no_figure(figures, log)
                self.assertIn("no supply figure", log)

    def test_keep_figure(self):
        for kept in (0.3e-6, 2.4e-6):
            figures, log = self.measure(kept=kept)
            self.assertAlmostEqual(figures["supply_keep_ua"], kept * 1e6, delta=0.005, msg=log)
            self.assertAlmostEqual(figures["supply_ua"], 1.1, delta=0.005, msg=log)
            self.assertNotIn("no keep supply figure", log)

    def test_keep_state_before_sleep(self):
        # DONE or VALID low before EN falls, or short of 90 % of the supply
        for change in (dict(done_kept=0), dict(valid_kept=0), dict(done_kept=1.6), dict(valid_kept=1.6)):
            with self.subTest(**change):
                self.assert_no_keep_figure(*self.measure(**change))

    def test_keep_swapped_cases(self):
        # run 3 with the levels of run 1, whose trim clears in sleep without VALID
        figures, log = self.measure(valid_kept=0, valid_kept_sleep=0, trim2_kept_sleep=0, trim0_kept_sleep=0)
        self.assert_no_keep_figure(figures, log)

    def test_keep_held_in_sleep(self):
        for change in (dict(done_kept_sleep=0.3), dict(cal_kept_sleep=0.3), dict(valid_kept_sleep=1.6),
                       dict(trim2_kept_sleep=0), dict(trim0_kept_sleep=1.6)):
            with self.subTest(**change):
                self.assert_no_keep_figure(*self.measure(**change))

    def test_missing_signal_fails(self):
        for swap in (("bcal cal 0", "bcal calx 0"), ("btrim0 trim0 0", "btrim0 trim0x 0"),
                     ("bvalid valid ground", "bvalid validx ground")):
            with self.subTest(swap=swap):
                figures, log = self.measure(swap=swap)
                self.assertTrue(failed(log), log)
                self.assertNotIn("supply_keep_ua", figures, log)
        figures, log = self.measure(swap=("bcal cal 0", "bcal calx 0"))
        self.assert_no_figure(figures, log)

    def test_one_run_fails(self):
        figures, log = self.measure(swap=("tran 5n 1.7u 0 10n\n.include", ".include"))
        self.assertTrue(failed(log), log)
        self.assert_no_figure(figures, log)
        self.assertNotIn("supply_keep_ua", figures, log)

    def test_enable_never_falls_fails(self):
        figures, log = self.measure(swap=("0.25u 1.89 0.252u 0", "0.25u 1.89 0.252u 1.89"))
        self.assertTrue(failed(log), log)
        self.assert_no_figure(figures, log)
        self.assertNotIn("supply_keep_ua", figures, log)


class DecisionSteps(unittest.TestCase):
    """The step control of the channel bench: trtol 1 from each rise of the strobe, the run whole to tstop."""

    def steps(self, tstop=1.05e-6, high=1.8, width=100e-9, swap=None):
        figures, log = run("decision_steps", swap=swap or ("let tstop = 1.05e-6", f"let tstop = {tstop}"),
                           high=high, width=width)
        return figures, log

    def test_one_window_for_each_rise(self):
        # rises at 0.1 us + k 0.2 us, so five before 1.05 us and eight before 1.65 us
        for tstop, rises in ((1.05e-6, 5), (1.65e-6, 8)):
            figures, log = self.steps(tstop)
            self.assertEqual(figures["stops"], rises, log)
            self.assertEqual(log.count("Override trtol to 1 "), rises)
            self.assertAlmostEqual(figures["end_s"], tstop, delta=1e-12)
            self.assertFalse(failed(log), log)

    def test_bypass_off_after_each_search(self):
        # rises at 0.1 us + k 0.2 us; with three decisions a search bypass goes off 50 ns after the third
        # and the sixth, and with two after the second and the fourth
        tstop = ("let tstop = 1.05e-6", "let tstop = 1.65e-6")
        two = ("let decisions = 3", "let decisions = 2")
        for swaps, offs in (([], [0.55e-6]), ([tstop], [0.55e-6, 1.15e-6]), ([two], [0.35e-6, 0.75e-6])):
            figures, log = run("decision_steps", swap=swaps, high=1.8, width=100e-9)
            found = [float(value) for value in re.findall(r"bypass off from ([-+0-9.eE]+) s", log)]
            self.assertEqual(len(found), len(offs), log)
            for moment, expected in zip(found, offs):
                self.assertAlmostEqual(moment, expected, delta=3e-9)
            self.assertFalse(failed(log), log)

    def test_bypass_stays_off_after_the_searches(self):
        # five rises, two decisions a search: with one search bypass goes on after the first decision only,
        # with nine after the first, third and fifth
        for searches, ons in ((1, [0.15e-6]), (9, [0.15e-6, 0.55e-6, 0.95e-6])):
            swaps = [("let decisions = 3", "let decisions = 2"), ("let searches = 9", f"let searches = {searches}")]
            figures, log = run("decision_steps", swap=swaps, high=1.8, width=100e-9)
            found = [float(value) for value in re.findall(r"bypass on from ([-+0-9.eE]+) s", log)]
            self.assertEqual(len(found), len(ons), log)
            for moment, expected in zip(found, ons):
                self.assertAlmostEqual(moment, expected, delta=3e-9)
            self.assertFalse(failed(log), log)

    def test_no_search_count_fails(self):
        figures, log = run("decision_steps", swap=("let searches = 9", ""), high=1.8, width=100e-9)
        self.assertTrue(failed(log), log)

    def test_no_decision_count_fails(self):
        figures, log = run("decision_steps", swap=("let decisions = 3", ""), high=1.8, width=100e-9)
        self.assertTrue(failed(log), log)

    def test_strobe_high_at_the_end(self):
        # the fifth pulse is still high at 0.95 us, and a resume past the end would set the run up again
        figures, log = self.steps(0.95e-6)
        self.assertEqual(figures["stops"], 5, log)
        self.assertAlmostEqual(figures["end_s"], 0.95e-6, delta=1e-12)
        self.assertEqual(log.count("Initial Transient Solution"), 1, log)

    def test_no_strobe_no_window(self):
        figures, log = self.steps(high=0)
        self.assertEqual(figures["stops"], 0, log)
        self.assertAlmostEqual(figures["end_s"], 1.05e-6, delta=1e-12)
        self.assertNotIn("Override trtol to 1 ", log)

    def test_runaway_stops_short(self):
        figures, log = self.steps(9.05e-6)
        self.assertEqual(figures["stops"], 41, log)
        self.assertLess(figures["end_s"], 9.05e-6)

    def test_missing_strobe_name_fails(self):
        _, log = self.steps(swap=("set strobe = strobe_d", "set strobe_net = strobe_d"))
        self.assertTrue(failed(log), log)


if __name__ == "__main__":
    unittest.main()
