"""Known-answer tests of the readers behind make crossings and make mismatch, on small hand-made results."""

import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import crossings  # noqa: E402
import mismatch  # noqa: E402
import signoff_results as results  # noqa: E402

VALUES = """row,where,value,unit,netlist
gain,slow_cold vcm=0.3,15.9417,V/V,schematic
phase_margin,slow_cold vcm=0.3,58.5,deg,schematic
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Closed-loop gain | at least 15.84, at most 16.16 | 15.942 | V/V | slow_cold vcm=0.3 | 15.942 | 15.942 | met on the schematic |
| Phase margin | at least 60 | 58.5 | deg | slow_cold vcm=0.3 | 58.5 | 58.5 | missed on the schematic |
"""

ROWS = {"gain": {"name": "gain", "about": "Closed-loop gain", "figure": "dc.gain", "min": 15.84, "max": 16.16},
        "phase_margin": {"name": "phase_margin", "about": "Phase margin", "figure": "loop.pm_deg", "min": 60},
        "offset": {"name": "offset", "about": "Offset", "figure": "channel.offset_mv", "min": -0.6, "max": 0.6,
                   "samples": 10}}


def write(folder, files):
    for name, text in files.items():
        path = pathlib.Path(folder) / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


class Readers(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def test_values_read_back(self):
        write(self.path, {"values.csv": VALUES})
        self.assertEqual(results.read_values(self.path / "values.csv"),
                         [("gain", "slow_cold vcm=0.3", 15.9417, "V/V"),
                          ("phase_margin", "slow_cold vcm=0.3", 58.5, "deg")])

    def test_values_garbled(self):
        for text in (VALUES.replace("row,where", "row,place"), VALUES.replace("15.9417", "15.94x"),
                     VALUES.replace(",deg,schematic", ",deg"), VALUES.replace("58.5", "nan"), ""):
            write(self.path, {"values.csv": text})
            with self.assertRaises(results.ResultError):
                results.read_values(self.path / "values.csv")

    def test_corners_in_order(self):
        text = '[[corner]]\nname = "ff_hot"\nvdd = 1.89\n\n[[corner]]\nname = "tt"\nvdd = 1.8\n'
        write(self.path, {"limits.toml": text})
        self.assertEqual([corner["name"] for corner in results.read_corners(self.path / "limits.toml")],
                         ["ff_hot", "tt"])

    def test_corners_missing_or_garbled(self):
        for text in ('kind = "models"\n', '[[corner]\nname = "tt"\n'):
            write(self.path, {"limits.toml": text})
            with self.assertRaises(results.ResultError):
                results.read_corners(self.path / "limits.toml")
        with self.assertRaises(results.ResultError):
            results.read_corners(self.path / "none.toml")

    def test_values_missing(self):
        with self.assertRaises(results.ResultError):
            results.read_values(self.path / "values.csv")

    def test_statuses(self):
        write(self.path, {"table.md": TABLE})
        statuses = results.read_statuses(self.path / "table.md")
        self.assertEqual(statuses["Phase margin"], {"limit": "at least 60", "status": "missed on the schematic"})
        write(self.path, {"table.md": TABLE.replace("| met on the schematic |", "|")})
        with self.assertRaises(results.ResultError):
            results.read_statuses(self.path / "table.md")

    def test_printed(self):
        text = ("loop slow_cold vcm=0.3: fc=5.8e+06, t0_db=50.933..50.94, pm_deg=58.5\n"
                "loop slow_cold vcm=0.5: ngspice: Error: unknown subckt, and 1 more\n"
                "channel tt mismatch: offset_mv=-0.36887..-0.25482(sigma 0.0572)\n"
                "row phase_margin, missed: 58.5 deg\n")
        printed = results.read_printed(text, "loop")
        self.assertEqual(printed["slow_cold vcm=0.3"],
                         {"fc": (5.8e6, 5.8e6), "t0_db": (50.933, 50.94), "pm_deg": (58.5, 58.5)})
        self.assertIsInstance(printed["slow_cold vcm=0.5"], str)
        self.assertEqual(results.read_printed(text, "channel")["tt mismatch"]["offset_mv"], (-0.36887, -0.25482))

    def test_post_log(self):
        write(self.path, {"post.log": "offset_mv = -0.25\noffset_untrimmed_mv = 1.25e0\n"})
        self.assertEqual(results.read_post_log(self.path / "post.log"),
                         {"offset_mv": -0.25, "offset_untrimmed_mv": 1.25})
        for text in ("offset_mv = -0.25\nTraceback (most recent call last)\n", "", "offset_mv = inf\n"):
            write(self.path, {"post.log": text})
            with self.assertRaises(results.ResultError):
                results.read_post_log(self.path / "post.log")


    def test_figures(self):
        text = "a0_db               =  6.434466e+01\nnoise at 10 kHz\na0_db = 64.3447\npm_deg = 68.4\nlabel = text\n"
        self.assertEqual(results.read_figures(text, "run.log"), {"a0_db": 64.3447, "pm_deg": 68.4})
        self.assertEqual(results.read_figures("gain = 16.1\ngain = 15.9\n", "run.log"), {"gain": 15.9})
        self.assertEqual(results.read_figures("gain = 15.9\ngain = 16.1\n", "run.log"), {"gain": 16.1})
        with self.assertRaises(results.ResultError):
            results.read_figures("gain = 1e999\n", "run.log")


class Crossings(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.saved = crossings.ROOT
        crossings.ROOT = pathlib.Path(self.folder.name)

    def tearDown(self):
        crossings.ROOT = self.saved
        self.folder.cleanup()

    def place(self, job, files):
        write(crossings.ROOT / job.folder, files)

    def test_miss_is_marked(self):
        job = crossings.Job("loop", "slow_cold", "0.3")
        self.place(job, {"signoff.log": "loop slow_cold vcm=0.3: fc=5.8e+06, pm_deg=58.5\n", "signoff.exit": "1\n",
                         "spec/values.csv": VALUES, "spec/table.md": TABLE})
        outcome, = crossings.collect(job, ROWS)
        self.assertEqual(outcome["figures"]["pm_deg"]["value"], 58.5)
        self.assertEqual(outcome["figures"]["fc"]["value"], 5.8e6)
        self.assertEqual(outcome["misses"], ["phase_margin (missed on the schematic)"])
        self.assertIn("phase_margin missed", crossings.cell(outcome["figures"]["pm_deg"]))

    def test_crash_is_recorded(self):
        job = crossings.Job("loop", "slow_cold", "0.5")
        self.place(job, {"signoff.log": "loop slow_cold vcm=0.5: ngspice: Error: unknown subckt\n",
                         "signoff.exit": "1\n"})
        outcome, = crossings.collect(job, ROWS)
        self.assertEqual(outcome["figures"], {})
        self.assertIn("unknown subckt", outcome["failure"])
        job = crossings.Job("bias", "slow_cold", None)
        self.place(job, {"signoff.log": "SIGNOFF ERROR: something\n", "signoff.exit": "2\n"})
        self.assertIn("SIGNOFF ERROR", crossings.collect(job, ROWS)[0]["failure"])

    def test_each_point_is_kept(self):
        job = crossings.Job("loop", "slow_cold", "0.3")
        log = ("loop slow_cold vcm=0.3: pm_deg=61\nloop slow_cold vcm=0.3 vdiff=0: pm_deg=70\n"
               "loop slow_cold vcm=0.3 vdiff=0.06: pm_deg=58.5\nloop slow_cold vcm=0.5: pm_deg=99\n")
        self.place(job, {"signoff.log": log, "signoff.exit": "0\n",
                         "spec/values.csv": "row,where,value,unit,netlist\n", "spec/table.md": TABLE})
        outcomes = crossings.collect(job, ROWS)
        self.assertEqual([outcome["point"] for outcome in outcomes], ["", "vdiff=0", "vdiff=0.06"])
        self.assertEqual([outcome["figures"]["pm_deg"]["value"] for outcome in outcomes], [61, 70, 58.5])

    def test_missing_record_fails(self):
        with self.assertRaises(results.ResultError):
            crossings.collect(crossings.Job("dc", "slow_cold", "0.3"), ROWS)

    def test_pass_without_values_fails(self):
        job = crossings.Job("dc", "slow_cold", "0.3")
        self.place(job, {"signoff.log": "dc slow_cold vcm=0.3: gain=15.94\n", "signoff.exit": "0\n"})
        with self.assertRaises(results.ResultError):
            crossings.collect(job, ROWS)

    def test_plan(self):
        corners = [{"name": "cold", "temp": -20}, {"name": "hot", "temp": 110}]
        jobs = crossings.plan(corners)
        self.assertEqual([(job.corner, job.vcm) for job in jobs if job.bench == "noise"],
                         [("hot", "0.3"), ("hot", "0.5")])
        self.assertEqual([job.vcm for job in jobs if job.bench == "bias"], [None, None])
        self.assertEqual(len([job for job in jobs if job.bench == "channel"]), 4)


class Mismatch(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def sample(self, number, post, ends=(0.0, 0.0), wakeups=(5.0, 5.0)):
        files = {f"spec/channel/tt_sample_{number}/run.sp": f"* run\n.option seed={number} reltol=1e-4\n"}
        if post is not None:
            files[f"spec/channel/tt_sample_{number}/post.log"] = post
        for vdiff, offset, wakeup in zip(("0", "0.06"), ends, wakeups):
            files[f"spec/channel/tt_vdiff_{vdiff}_sample_{number}/post.log"] = (
                f"offset_mv = {offset}\nwakeup_us = {wakeup}\n")
        write(self.path, files)

    def test_samples_read_back(self):
        write(self.path, {"signoff.exit": "1\n", "spec/values.csv":
                          "row,where,value,unit,netlist\noffset,tt sample 1,-0.25,mV,schematic\n"
                          "offset,tt sample 2,0.125,mV,schematic\nwakeup,tt,5.1,us,schematic\n"})
        self.sample(1, "offset_mv = -0.25\noffset_untrimmed_mv = 1.5\nactive_ua = 170\nwakeup_us = 5.2\n",
                    ends=(0.3, -0.5), wakeups=(5.1, 5.3))
        self.sample(2, "offset_mv = 0.125\noffset_untrimmed_mv = -3\nactive_ua = 150\nwakeup_us = 5.4\n",
                    ends=(-0.1, 0.2), wakeups=(5.3, 5.1))
        self.sample(3, None)
        records = mismatch.collect(self.path, "tt", 4)
        self.assertEqual((records[0]["offset_0_mv"], records[0]["offset_0.06_mv"]), (0.3, -0.5))
        self.assertEqual((records[0]["wakeup_us"], records[1]["wakeup_us"]), (5.3, 5.4))
        self.assertEqual((records[0]["active_ua"], records[1]["active_ua"]), (170, 150))
        self.assertEqual((records[0]["seed"], records[0]["offset_mv"], records[0]["offset_untrimmed_mv"]),
                         (1, -0.25, 1.5))
        self.assertEqual(records[1]["offset_untrimmed_mv"], -3)
        self.assertIn("post.log", records[2]["failure"])
        self.assertIn("no run folder", records[3]["failure"])
        figures = mismatch.summary(records, "offset_untrimmed_mv")
        self.assertEqual((figures["mean"], figures["worst"]), (-0.75, -3))
        self.assertAlmostEqual(figures["sigma"], 4.5 / 2 ** 0.5)
        self.assertEqual(mismatch.seed_text(records), "1 to 3")

    def test_garbled_values_fail(self):
        write(self.path, {"signoff.exit": "0\n", "spec/values.csv": "row,where\noffset,tt sample 1\n"})
        self.sample(1, "offset_mv = -0.25\noffset_untrimmed_mv = 1.5\nactive_ua = 170\nwakeup_us = 5.2\n")
        with self.assertRaises(results.ResultError):
            mismatch.collect(self.path, "tt", 1)

    def test_void_run_is_a_failed_sample(self):
        write(self.path, {"signoff.exit": "1\n", "spec/values.csv": "row,where,value,unit,netlist\n"})
        self.sample(1, "offset_mv = -0.25\noffset_untrimmed_mv = 1.5\nactive_ua = 170\nwakeup_us = 5.2\n")
        self.sample(2, "offset_mv = 0.125\noffset_untrimmed_mv = -3\nactive_ua = 150\nwakeup_us = 5.4\n")
        write(self.path, {"spec/channel/tt_sample_2/run.log": "Error: time reversal in Icarus Shim VPI!\n",
                          "spec/channel/tt_vdiff_0.06_sample_1/run.log": "Note: fine\nError: singular matrix\n"})
        records = mismatch.collect(self.path, "tt", 2)
        self.assertIn("60 mV: Error: singular matrix", records[0]["failure"])
        self.assertIn("time reversal", records[1]["failure"])

    def test_offset_from_post_log_where_values_leave_it_out(self):
        write(self.path, {"signoff.exit": "1\n", "spec/values.csv": "row,where,value,unit,netlist\n"})
        self.sample(1, "offset_mv = -0.25\noffset_untrimmed_mv = 1.5\nactive_ua = 170\nwakeup_us = 5.2\n")
        records = mismatch.collect(self.path, "tt", 1)
        self.assertEqual(records[0]["offset_mv"], -0.25)
        self.assertIsNone(records[0]["failure"])

    def test_missing_figure_fails(self):
        write(self.path, {"signoff.exit": "0\n", "spec/values.csv":
                          "row,where,value,unit,netlist\noffset,tt sample 1,-0.25,mV,schematic\n"})
        self.sample(1, "offset_mv = -0.25\noffset_untrimmed_mv = 1.5\nwakeup_us = 5.2\n")
        with self.assertRaises(results.ResultError):
            mismatch.collect(self.path, "tt", 1)

    def test_missing_end_run_is_a_failed_sample(self):
        write(self.path, {"signoff.exit": "1\n", "spec/values.csv":
                          "row,where,value,unit,netlist\noffset,tt sample 1,-0.25,mV,schematic\n"})
        self.sample(1, "offset_mv = -0.25\noffset_untrimmed_mv = 1.5\nactive_ua = 170\nwakeup_us = 5.2\n")
        (self.path / "spec/channel/tt_vdiff_0.06_sample_1/post.log").unlink()
        records = mismatch.collect(self.path, "tt", 1)
        self.assertIn("post.log", records[0]["failure"])

    def test_bias_read_back(self):
        runs = {"spec/bias/tt/run.log": "startup_us = 0.3\ntail_ua = 5.0\n",
                "spec/bias/tt_sample_1/run.log": "tail_ua = 4.75\n",
                "spec/bias/tt_sample_2/run.log": "tail_ua               =  5.250000e+00\n"}
        write(self.path, runs)
        self.assertEqual(mismatch.collect_bias(self.path, "tt", 2), (5.0, [4.75, 5.25]))
        (self.path / "spec/bias/tt_sample_2/run.log").write_text("startup_us = 0.3\n")
        with self.assertRaises(results.ResultError):
            mismatch.collect_bias(self.path, "tt", 2)
        (self.path / "spec/bias/tt_sample_2/run.log").unlink()
        with self.assertRaises(results.ResultError):
            mismatch.collect_bias(self.path, "tt", 2)

    def test_no_record_fails(self):
        with self.assertRaises(results.ResultError):
            mismatch.collect(self.path, "tt", 1)

    def test_no_seed_fails(self):
        write(self.path, {"signoff.exit": "0\n", "spec/values.csv":
                          "row,where,value,unit,netlist\noffset,tt sample 1,-0.25,mV,schematic\n",
                          "spec/channel/tt_sample_1/run.sp": "* run\n", "spec/channel/tt_sample_1/post.log":
                          "offset_mv = -0.25\noffset_untrimmed_mv = 1.5\n"})
        with self.assertRaises(results.ResultError):
            mismatch.collect(self.path, "tt", 1)


    def test_input_ends(self):
        write(self.path, {"spec/values.csv": "row,where,value,unit,netlist\n"
                          "offset,tt sample 1,0.1,mV,schematic\n"
                          "offset_input_ends,tt vdiff=0 sample 1,0.3,mV,schematic\n"
                          "offset_input_ends,tt vdiff=0.06 sample 1,-0.5,mV,schematic\n"
                          "offset_input_ends,tt vdiff=0.06 sample 2,-0.1,mV,schematic\n"})
        self.assertEqual(mismatch.input_ends(self.path), {0.0: [0.3], 0.06: [-0.5, -0.1]})

    def test_input_ends_garbled(self):
        write(self.path, {"spec/values.csv": "row,where,value\noffset_input_ends,tt vdiff=0 sample 1,0.3\n"})
        with self.assertRaises(results.ResultError):
            mismatch.input_ends(self.path)


if __name__ == "__main__":
    unittest.main()
