import dataclasses
import math
import pathlib
import re
import sys
import tempfile
import unittest
from unittest import mock

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import bench, blocks, equations, spice  # noqa: E402

NOMINAL = equations.Corner(
    name="tt", temp_c=27, vdd=1.8, vref=0.2, offset_mean_mv=0.0, offset_sigma_mv=1.8, step_mv=0.18, half_mv=0.18,
    unit_sigma=0.0, start_error_mv=0.0, cm_slope=0.0, a0_low=3000.0, a0_high=3000.0, out_high=1.16, gbw_hz=70e6,
    slew_v_per_us=30.0, tau_us=0.03, opamp_noise_nv=30.0, unit_ohm=4000.0, network_offset_sigma_mv=0.05,
    network_gain_sigma=0.002, latch_offset_sigma_mv=0.0, latch_noise_mv=0.0, bias_sigma=0.0,
    start_error_slope=0.0)


def ideal(**changes):
    return dataclasses.replace(NOMINAL, **changes)


def search_residual(corner, offsets):
    """What the search leaves, measured from the middle of the step that the centring cell lands in."""
    code, trimmed = equations.search(offsets, corner, numpy.random.default_rng(1), latch_noise=False)
    return code, trimmed - corner.half_mv + corner.step_mv / 2


class Search(unittest.TestCase):
    offsets = numpy.linspace(-4.5, 4.5, 2001)

    def test_no_mismatch_leaves_half_a_step(self):
        _, residual = search_residual(NOMINAL, self.offsets)
        self.assertLessEqual(numpy.max(numpy.abs(residual)), NOMINAL.step_mv / 2 + 1e-9)
        self.assertGreater(numpy.max(numpy.abs(residual)), 0.45 * NOMINAL.step_mv)

    def test_doubled_step_doubles_the_bound(self):
        _, single = search_residual(NOMINAL, self.offsets)
        doubled = ideal(step_mv=2 * NOMINAL.step_mv, half_mv=2 * NOMINAL.half_mv)
        _, double = search_residual(doubled, self.offsets)
        ratio = numpy.max(numpy.abs(double)) / numpy.max(numpy.abs(single))
        self.assertAlmostEqual(ratio, 2.0, delta=0.05)

    def test_higher_offset_ends_at_lower_code(self):
        for first, second in ((-2.0, 2.0), (2.0, -2.0)):
            codes, _ = search_residual(NOMINAL, numpy.array([first, second]))
            higher = numpy.argmax([first, second])
            self.assertLess(codes[higher], equations.RESET_CODE)
            self.assertGreater(codes[1 - higher], equations.RESET_CODE)
            self.assertEqual(codes[higher] + codes[1 - higher], 2 * equations.RESET_CODE - 1 + 0 * higher)

    def test_offsets_beyond_the_range_stop_at_the_ends(self):
        codes, _ = search_residual(NOMINAL, numpy.array([-20.0, 20.0]))
        self.assertEqual(list(codes), [63, 0])

    def test_latch_offset_moves_the_decision_by_its_share(self):
        # a latch offset L shifts the threshold by L / (33 + K)
        gain = equations.SETTLE_GAIN + equations.amplify_gain(NOMINAL)
        latch = 3.0
        offsets = numpy.linspace(-0.1, 0.1, 4001)
        plain, _ = equations.search(offsets, NOMINAL, numpy.random.default_rng(1), latch_noise=False)
        shifted, _ = equations.search(offsets, NOMINAL, numpy.random.default_rng(1),
                                      latch_offset_mv=numpy.full(offsets.shape, latch), latch_noise=False)
        edge_plain = offsets[numpy.argmax(plain != plain[0])]
        edge_shifted = offsets[numpy.argmax(shifted != shifted[0])]
        self.assertAlmostEqual(edge_plain - edge_shifted, latch / gain, delta=0.001)


class Refresh(unittest.TestCase):
    def refreshed(self, drift_steps, code=None):
        offset = numpy.array([0.05])
        held, _ = equations.search(offset, NOMINAL, numpy.random.default_rng(1), latch_noise=False)
        held = held if code is None else numpy.array([code])
        moved = offset + drift_steps * NOMINAL.step_mv
        again, _ = equations.search(moved, NOMINAL, numpy.random.default_rng(1), latch_noise=False)
        codes, residual = equations.refresh(held, moved, NOMINAL, numpy.random.default_rng(1), latch_noise=False)
        return int(held[0]), int(codes[0]), int(again[0]), float(residual[0])

    def test_matches_a_search_over_two_steps_down_to_one_up_in_code(self):
        # a higher offset needs a lower code, so offset drifts of -1 to +2 steps move the code by +1 to -2
        for drift in (-1, 0, 1, 2):
            held, code, searched, _ = self.refreshed(drift)
            self.assertEqual(code, searched, drift)
            self.assertEqual(code - held, -drift)

    def test_two_steps_of_code_up_end_one_short(self):
        held, code, searched, _ = self.refreshed(-2)
        self.assertEqual((code - held, searched - code), (1, 1))

    def test_saturates(self):
        offset = numpy.array([-20.0, 20.0])
        codes, _ = equations.refresh(numpy.array([63, 0]), offset, NOMINAL, numpy.random.default_rng(1),
                                     latch_noise=False)
        self.assertEqual(list(codes), [63, 0])
        codes, _ = equations.refresh(numpy.array([62, 1]), offset, NOMINAL, numpy.random.default_rng(1),
                                     latch_noise=False)
        self.assertEqual(list(codes), [63, 0])

    def test_draws_over_the_drift(self):
        corner = ideal(offset_sigma_mv=1.0)
        drawn = equations.draw_calibrations(corner, 4000, 1, 0.0)
        drift, refreshed, searched = drawn["drift_steps"], drawn["refreshed_mv"], drawn["opamp_mv"]
        self.assertTrue(numpy.all(numpy.abs(drift) <= equations.REFRESH_DRIFT_STEPS))
        self.assertGreater(numpy.max(drift), 1.9)
        self.assertLess(numpy.min(drift), -1.9)
        matched = (drift >= -1) & (drift <= 2)
        self.assertLessEqual(numpy.max(refreshed[matched]), numpy.max(searched) + 1e-9)
        self.assertGreaterEqual(numpy.min(refreshed[matched]), numpy.min(searched) - 1e-9)
        # past two steps of code up, the refresh stops one step short, below the search's residuals
        short = drift < -1.9
        self.assertLess(numpy.mean(refreshed[short]), numpy.mean(searched) - 0.5 * corner.step_mv)


class WakeUp(unittest.TestCase):
    def test_one_more_wait_cycle_is_one_period(self):
        before = equations.enable_to_done_us(0.005)
        with mock.patch.object(equations, "WAIT_CYCLES", equations.WAIT_CYCLES + 1):
            after = equations.enable_to_done_us(0.005)
        self.assertAlmostEqual(after - before, equations.CLOCK_PERIOD_US, places=12)

    def test_enable_to_done(self):
        # first sample 195 ns later, then one more synchroniser stage, the gate, 4 wait cycles and 18 bit cycles
        self.assertAlmostEqual(equations.enable_to_done_us(0.005), 0.195 + 24 * 0.2, places=12)
        self.assertAlmostEqual(equations.enable_to_done_us(0.150), 0.050 + 24 * 0.2, places=12)
        with self.assertRaises(ValueError):
            equations.enable_to_done_us(0.2)

    def test_linear_settling(self):
        self.assertAlmostEqual(equations.settling_us(1.0, 1.0, 1e6, 0.01), 0.01 * math.log(500), places=9)

    def test_slewing_then_settling(self):
        expected = (1.0 - 0.1) / 10 + 0.01 * math.log(0.1 / 0.002)
        self.assertAlmostEqual(equations.settling_us(1.0, 1.0, 10.0, 0.01), expected, places=9)
        self.assertAlmostEqual(equations.settling_us(-1.0, 1.0, 10.0, 0.01), expected, places=9)

    def test_constants_follow_the_logic(self):
        text = (ROOT / "rtl/capo_null_cal.sv").read_text()
        self.assertEqual(int(re.search(r"WAIT_CYCLES\s*=\s*(\d+)", text).group(1)), equations.WAIT_CYCLES)
        self.assertEqual(int(re.search(r"NBITS\s*=\s*(\d+)", text).group(1)), equations.NBITS)

    def test_deck_timing(self):
        second, third, vdiff = bench.deck_timing()
        self.assertAlmostEqual(second, 0.004, places=9)
        self.assertAlmostEqual(third, 0.004, places=9)
        self.assertAlmostEqual(vdiff, 0.04)

    def test_refresh_takes_two_decisions(self):
        search = equations.enable_to_done_us(0.004)
        refresh = equations.enable_to_done_us(0.004, decisions=equations.REFRESH_DECISIONS)
        self.assertAlmostEqual(search - refresh, 4 * equations.CYCLES_PER_BIT * equations.CLOCK_PERIOD_US, places=9)
        self.assertAlmostEqual(refresh, 0.196 + 12 * 0.2, places=9)

    def test_garbled_deck_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "channel.sp"
            path.write_text("title\nvclk clk 0 dc 0\n")
            with self.assertRaises(spice.SimulationError):
                bench.deck_timing(path)


class Gain(unittest.TestCase):
    def test_finite_gain(self):
        self.assertAlmostEqual(equations.closed_loop_gain(ideal(a0_low=1e12, a0_high=1e12), 0.03), 16, places=6)
        self.assertAlmostEqual(equations.closed_loop_gain(ideal(a0_low=1700, a0_high=1700), 0.03), 16 / 1.01,
                               places=9)

    def test_common_mode_slope(self):
        # with no source P rises 8/17 of the input, so a slope c adds 8 c to the gain
        with mock.patch.object(equations, "SOURCE_OHM", 0.0):
            corner = ideal(a0_low=1e12, a0_high=1e12, cm_slope=0.025)
            self.assertAlmostEqual(equations.closed_loop_gain(corner, 0.03), 16.2, places=6)
            shifted = equations.normal_mode_offset_mv(numpy.array([0.0]), corner, 0.034)
            self.assertAlmostEqual(float(shifted[0]), 1e3 * 0.025 * 8 / 17 * 0.034, places=6)

    def test_p_share_with_the_sources(self):
        # R1 of 8 kOhm and 1 kOhm sources: (8/17) 9000 / (8000 + 1000/17), 0.5255, near the 0.531 read on the
        # transistor channel at ff_hot
        self.assertAlmostEqual(equations.p_share(NOMINAL), 8 / 17 * 9000 / (8000 + 1000 / 17), places=12)
        self.assertAlmostEqual(equations.p_share(NOMINAL), 0.5255, delta=0.0005)

    def test_finite_gain_lowers_the_normal_mode_offset(self):
        corner = ideal(a0_low=2000, a0_high=2000)
        shifted = equations.normal_mode_offset_mv(numpy.array([0.1]), corner, 0.05)
        self.assertAlmostEqual(float(shifted[0]), 0.1 - 1e3 * 16 * 0.05 / 2000, places=9)

    def test_gain_follows_out(self):
        corner = ideal(a0_low=1000, a0_high=10000)
        self.assertLess(equations.closed_loop_gain(corner, 0.0), equations.closed_loop_gain(corner, 0.06))
        self.assertAlmostEqual(equations.open_loop_gain(corner, 0.68), 10 ** 3.5, places=6)


class GainDraws(unittest.TestCase):
    def test_ratio_spread(self):
        corner = ideal(a0_low=1e12, a0_high=1e12, network_gain_sigma=0.01)
        errors = equations.draw_gain_errors(corner, 20000, 3, [0.0, 0.06])
        self.assertEqual(errors.shape, (20000, 2))
        self.assertAlmostEqual(numpy.std(errors[:, 0]), 1.0, delta=0.03)
        self.assertAlmostEqual(numpy.mean(errors[:, 1]), 0.0, delta=0.03)

    def test_finite_gain_alone(self):
        corner = ideal(a0_low=1700, a0_high=1700, network_gain_sigma=0.0)
        errors = equations.draw_gain_errors(corner, 10, 3, [0.03])
        self.assertTrue(numpy.allclose(errors, 100 * (1 / 1.01 - 1)))


class Noise(unittest.TestCase):
    def test_network_alone(self):
        corner = ideal(opamp_noise_nv=0.0)
        kelvin = 110 + equations.KELVIN
        expected = 1e9 * math.sqrt(8 * equations.BOLTZMANN * kelvin * 8000 * 17 / 16)
        self.assertAlmostEqual(equations.input_noise_nv(corner, 110), expected, places=6)
        self.assertAlmostEqual(expected, 18.9, delta=0.1)

    def test_opamp_alone(self):
        corner = ideal(unit_ohm=0.0, opamp_noise_nv=32.0)
        self.assertAlmostEqual(equations.input_noise_nv(corner), 34.0, places=6)


class Draws(unittest.TestCase):
    def test_yield_of_a_clean_search(self):
        drawn = equations.draw_calibrations(ideal(offset_sigma_mv=1.0), 1000, 1, 0.0)
        self.assertEqual(equations.yield_pct(drawn["opamp_mv"], 0.6), 100.0)
        self.assertAlmostEqual(numpy.std(drawn["untrimmed_mv"]), 1.0, delta=0.07)

    def test_offsets_beyond_the_range_lose_yield(self):
        # code 0 leaves offset - 32 steps + the centring step, code 63 offset + 31 steps + it, against 0.6 mV
        sigma, step = 1.89, NOMINAL.step_mv
        high, low = 0.6 + 31 * step, 0.6 + 32 * step

        def tail(edge):
            return 50 * math.erfc(edge / sigma / math.sqrt(2))

        drawn = equations.draw_calibrations(ideal(offset_sigma_mv=sigma), 100000, 1, 0.0)
        self.assertAlmostEqual(100 - equations.yield_pct(drawn["opamp_mv"], 0.6), tail(high) + tail(low), delta=0.03)

    def test_a_coarse_step_loses_yield(self):
        drawn = equations.draw_calibrations(ideal(step_mv=1.0, half_mv=1.0), 1000, 1, 0.0)
        self.assertLess(equations.yield_pct(drawn["opamp_mv"], 0.6), 70.0)

    def test_fixed_seed_repeats(self):
        first = equations.draw_calibrations(NOMINAL, 200, 5, 0.03)["opamp_mv"]
        second = equations.draw_calibrations(NOMINAL, 200, 5, 0.03)["opamp_mv"]
        self.assertTrue(numpy.array_equal(first, second))


class BiasSpread(unittest.TestCase):
    offsets = numpy.linspace(-4.5, 4.5, 2001)

    def test_drawn_spread(self):
        drawn = equations.draw_calibrations(ideal(bias_sigma=0.05), 4000, 1, 0.0)
        self.assertAlmostEqual(numpy.std(drawn["bias"]), 0.05, delta=0.003)
        self.assertAlmostEqual(numpy.mean(drawn["bias"]), 1.0, delta=0.003)
        none = equations.draw_calibrations(NOMINAL, 100, 1, 0.0)
        self.assertTrue(numpy.all(none["bias"] == 1.0))

    def test_step_follows_bias(self):
        # the step goes as I^(1 - 0.6), so four times the current makes it 4^0.4 times larger
        rng = numpy.random.default_rng(1)
        _, low = equations.search(self.offsets, NOMINAL, rng, latch_noise=False, bias=1.0)
        _, high = equations.search(self.offsets, NOMINAL, rng, latch_noise=False, bias=4.0)
        # the residual before centring reaches one whole step, and the centring cell scales with it
        self.assertAlmostEqual(numpy.max(high) / numpy.max(low), 4 ** 0.4, delta=0.005)

    def test_wakeup_follows_bias(self):
        corner = ideal(slew_v_per_us=10.0, tau_us=0.01)
        nominal = equations.wakeup_us(corner, 0.04, 0.005)
        half = equations.wakeup_us(corner, 0.04, 0.005, bias=0.5)
        done = equations.enable_to_done_us(0.005)
        step, final = 0.64, 0.84
        expected = (step - 10.0 * 0.5 * 0.01 * 2 ** 0.6) / 5.0 + 0.01 * 2 ** 0.6 * math.log(
            10.0 * 0.5 * 0.01 * 2 ** 0.6 / (0.002 * final))
        self.assertAlmostEqual(half - done, expected, places=9)
        self.assertGreater(half, nominal)

    def test_bias_runs(self):
        values = iter([5.0, 5.2, 4.8, 5.1] + [4.9] * (blocks.BIAS_SAMPLES - 4) + [5.0])

        def fake(corner, source, tag, **keywords):
            return {"tail_ua": next(values)}, None

        with mock.patch.object(blocks.spice, "run", fake):
            found = blocks.bias_spread(None)
        expected = numpy.std([5.0, 5.2, 4.8, 5.1] + [4.9] * (blocks.BIAS_SAMPLES - 4), ddof=1) / 5.0
        self.assertAlmostEqual(found["bias_sigma"], expected, places=12)
        self.assertEqual(found["bias_ua"], 5.0)

    def test_no_bias_current_fails(self):
        def fake(corner, source, tag, **keywords):
            return {"tail_ua": 0.0}, None

        with mock.patch.object(blocks.spice, "run", fake), self.assertRaises(spice.SimulationError):
            blocks.bias_spread(None)


class StartError(unittest.TestCase):
    def test_slope_from_both_ends(self):
        # D = out - 33 m: 1.0 mV at no input, 5.8 mV at 60 mV, whichever order the runs come in
        readings = {0.0: (1.33, 0.01), 0.04: (9.0, 0.0), 0.06: (6.13, 0.01)}

        def fake(corner, source, tag, params, needs):
            out, offset = readings[params["vdiff"]]
            return {"out_balanced_mv": out, "offset_balanced_mv": offset, "cm_slope": params["vdiff"]}, None

        with mock.patch.object(blocks.spice, "run", fake):
            found = blocks.settle(None, 32)
        self.assertAlmostEqual(found["start_error_mv"], 1.0, places=9)
        self.assertAlmostEqual(found["start_error_slope"], 4.8 / 0.06, places=6)
        self.assertAlmostEqual(found["cm_slope"], 0.04)
        corner = bench.at_sources(ideal(start_error_mv=1.0, start_error_slope=80.0), 0.04)
        self.assertAlmostEqual(corner.start_error_mv, 4.2, places=9)

    def test_missing_reading_fails(self):
        def fake(corner, source, tag, params, needs):
            raise spice.SimulationError("settle: no out_balanced_mv in the output")

        with mock.patch.object(blocks.spice, "run", fake), self.assertRaises(spice.SimulationError):
            blocks.settle(None, 32)


class BlockReadings(unittest.TestCase):
    def test_step_response(self):
        times = numpy.arange(0, 3e-6, 0.1e-9)
        start, slew, tau, step = 1e-6, 20e6, 5e-9, 0.6
        knee = slew * tau
        ramp_end = start + (step - knee) / slew
        out = numpy.where(times < start, 0.2,
                          numpy.where(times < ramp_end, 0.2 + slew * (times - start),
                                      0.2 + step - knee * numpy.exp(-(times - ramp_end) / tau)))
        found = blocks.step_response(list(times), list(out), 1.0)
        self.assertAlmostEqual(found["slew_v_per_us"], 20.0, delta=0.4)
        self.assertAlmostEqual(found["tau_us"], 0.005, delta=0.0002)

    def test_flat_response_fails(self):
        times = list(numpy.arange(0, 3e-6, 1e-9))
        with self.assertRaises(spice.SimulationError):
            blocks.step_response(times, [0.2] * len(times), 1.0)

    def test_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "table.txt"
            path.write_text("time v(out)\n" + "0 0.2\n" * 5 + "x 0.3\n" * 10)
            with self.assertRaises(spice.SimulationError):
                blocks.read_waveform(path, ("v(out)",))
            path.write_text("time v(ref)\n" + "0 0.2\n" * 20)
            with self.assertRaises(spice.SimulationError):
                blocks.read_waveform(path, ("v(out)",))

    def test_balancing_code(self):
        # a residual of -1 mV at the reset code needs five codes up with a 0.2 mV step, and +1 mV five down
        self.assertEqual(blocks.balancing_code(-1.0, 0.2), 37)
        self.assertEqual(blocks.balancing_code(1.0, 0.2), 27)
        self.assertEqual(blocks.balancing_code(-20.0, 0.2), 63)
        self.assertEqual(blocks.balancing_code(20.0, 0.2), 0)

    def test_latch_estimate(self):
        self.assertAlmostEqual(blocks.latch_offset_sigma_mv(), math.sqrt(2) * 10.9 / math.sqrt(8 * 0.8), places=6)


class RootLink(unittest.TestCase):
    def test_root_is_a_lower_case_link(self):
        # ngspice lowers the case of a d_cosim path, so an upper-case folder name must not reach the deck
        with tempfile.TemporaryDirectory(prefix="Upper") as folder:
            header = pathlib.Path(folder) / "header.spice"
            netlist = pathlib.Path(folder) / "cells.spice"
            header.write_text("* header\n")
            netlist.write_text("* cells\n")
            corner = spice.Corner(header, netlist, folder, "tt", 1.8, 27.0, {"vcm": 0.4, "vref": 0.2})
            deck = spice.assemble("spice/capo_null.spice", corner)
            line = next(line for line in deck.splitlines() if "sim_args" in line)
            self.assertIn('sim_args=["project/build/logic/capo_null_cal.vvp"]', line)
            self.assertNotIn(str(spice.ROOT), line)


class Decks(unittest.TestCase):
    def corner(self, folder, header_text):
        header = pathlib.Path(folder) / "header.spice"
        netlist = pathlib.Path(folder) / "cells.spice"
        header.write_text(header_text)
        netlist.write_text(".subckt opamp_core a b\nr1 a b 1\n.ends\n")
        return spice.Corner(header, netlist, folder, "tt", 1.8, 27.0, {"vcm": 0.4, "vref": 0.2})

    def test_flatten_drops_the_cells_it_is_given(self):
        lines = spice.flatten(ROOT / "spice/opamp.spice", {"opamp_core"})
        text = "\n".join(lines).lower()
        self.assertIn(".subckt opamp ", text)
        self.assertNotIn(".subckt opamp_core", text)
        self.assertNotIn(".include", text)

    def test_mismatch_header(self):
        with tempfile.TemporaryDirectory() as folder:
            corner = self.corner(folder, "* tt\n.param MC_MM_SWITCH=0\n.option seed=1 reltol=1e-4\n")
            text = spice.mismatch_header(corner, 17).read_text()
            self.assertIn(".param MC_MM_SWITCH=1", text)
            self.assertIn(".option seed=17 reltol=1e-4", text)
            deck = spice.assemble("model/decks/offset_sample.sp", corner, seed=17)
            self.assertIn("header_seed17.spice", deck)
            self.assertNotIn(".subckt opamp_core", deck.lower())

    def test_header_without_a_seed_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            corner = self.corner(folder, "* tt\n.param MC_MM_SWITCH=0\n")
            with self.assertRaises(spice.SimulationError):
                spice.mismatch_header(corner, 3)

    def test_missing_environment_fails(self):
        with self.assertRaises(spice.SimulationError):
            spice.Corner.from_environment({"SIGNOFF_HEADER": "x"})

    def test_figures(self):
        figures = spice.parse_figures("a0_db = 70.5\nnoise\npm_deg = 6.8e+01\nlabel = text\n")
        self.assertEqual(figures, {"a0_db": 70.5, "pm_deg": 68.0})
        with self.assertRaises(spice.SimulationError):
            spice.parse_figures("a0_db = nan\n")


if __name__ == "__main__":
    unittest.main()
