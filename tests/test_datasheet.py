"""Known-answer tests of the datasheet generator on a hand-made checkout with runs of the channel and its leaves."""

import contextlib
import datetime
import io
import json
import os
import pathlib
import sys
import tempfile
import unittest
from unittest import mock

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402

COMMIT = "0123456789ab"
RUN = "build/signoff/capo_null"
DATE = datetime.datetime(2026, 12, 25, 12, 0)

CORNERS = """kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vcm = 0.4}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -20
res = "high"
cap = "high"
params = {vcm = 0.5}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.89
temp = 110
res = "low"
cap = "low"
params = {vcm = 0.3}
"""

LIMITS = CORNERS + """
[[spec]]
name = "offset"
about = "Op-amp offset after calibration"
figure = "channel.offset_mv"
min = -0.6
max = 0.6
unit = "mV"
samples = 2

[[spec]]
name = "gain"
about = "Closed-loop gain"
figure = "dc.gain"
min = 15.84
max = 16.16
unit = "V/V"

[[spec]]
name = "phase_margin"
about = "Phase margin"
figure = "loop.pm_deg"
min = 60
unit = "deg"

[[spec]]
name = "powerdown_current"
about = "Power-down supply current"
figure = "powerdown.supply_ua"
max = 5
unit = "uA"
corners = ["ff_hot"]

[[spec]]
name = "noise"
about = "Input noise at 10 kHz"
figure = "noise.en_nv"
max = 50
unit = "nV/rtHz"
stretch = true
corners = ["tt"]
at = {temp = 110}

[[spec]]
name = "logic_bench"
about = "Failures of the logic bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
"""

CONFIG = """include = "signoff/capo_null.limits.toml"

[library]
cells = ["opamp_core", "bias", "network", "latch"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "opamp_core"
layout = "build/layout/opamp_core.gds"

[[cell]]
name = "bias"
layout = "build/layout/bias.gds"

[[bench]]
name = "channel"
deck = "benches/channel.sp"

[[bench]]
name = "logic"
command = "python3 benches/logic_bench.py"
"""

# gain and phase margin are nearest their limits at ff_hot, and offset sample 1 there is outside
VALUES = """row,where,value,unit,netlist
offset,tt sample 1,-0.2,mV,schematic
offset,tt sample 2,0.1,mV,schematic
offset,ss_cold sample 1,0.3,mV,schematic
offset,ss_cold sample 2,-0.1,mV,schematic
offset,ff_hot sample 1,0.7,mV,schematic
offset,ff_hot sample 2,0.2,mV,schematic
gain,tt,15.9,V/V,schematic
gain,ss_cold,15.95,V/V,schematic
gain,ff_hot,15.85,V/V,schematic
phase_margin,tt,70,deg,schematic
phase_margin,ss_cold,75,deg,schematic
phase_margin,ff_hot,65,deg,schematic
powerdown_current,ff_hot,0.85,uA,schematic
noise,tt temp=110,39,nV/rtHz,schematic
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Op-amp offset after calibration | at least -0.6, at most 0.6 | 0.7 | mV | ff_hot sample 1 | -0.2 | 0.7 | missed on the schematic |
| Closed-loop gain | at least 15.84, at most 16.16 | 15.85 | V/V | ff_hot | 15.85 | 15.95 | met on the schematic |
| Phase margin | at least 60 | 65 | deg | ff_hot | 65 | 75 | met on the schematic |
| Power-down supply current | at most 5 | 0.85 | uA | ff_hot | 0.85 | 0.85 | met on the schematic |
| Input noise at 10 kHz | at most 50 | 39 | nV/rtHz | tt temp=110 | 39 | 39 | met on the schematic (stretch) |
| Failures of the logic bench | at most 0 |  |  |  |  |  | not measured |
"""

CHANNEL_DECK = "* channel\n.param vdd=1.8 vcm=0.4 vref=0.2 vdiff=0.04\n"
CHANNEL_SPICE = ".subckt channel OUT VSS\ncw_out OUT VSS 30f $ op-amp to pin\ncw_pb PB VSS 50f $ bias\n.ends\n"

PENDING = """# rows not met yet
capo_null:spec:offset         unmet at ff_hot: the search misreads a small residual
capo_null:spec:logic_bench    not built yet: the logic bench
keep_retention                not built yet: the KEEP input
"""

# each leaf's one row: its values in the leaf run, and its worst by hand
LEAVES = {
    "opamp_core": {"area": 1000.5, "row": "phase_margin", "about": "Phase margin, drawn core", "unit": "deg",
                   "limits": "min = 60", "limit": "at least 60",
                   "values": {"tt": 70, "ss_cold": 75, "ff_hot": 65}, "worst": ("ff_hot", 65)},
    "bias": {"area": 2000.25, "row": "startup", "about": "Bias start-up, drawn bias", "unit": "us",
             "limits": "max = 1", "limit": "at most 1",
             "values": {"tt": 0.3, "ss_cold": 0.5, "ff_hot": 0.4}, "worst": ("ss_cold", 0.5)},
    # 16.12 lies nearer the upper limit than 15.9 lies to the lower one
    "network": {"area": 400, "row": "gain", "about": "Closed-loop gain, drawn network", "unit": "V/V",
                "limits": "min = 15.84\nmax = 16.16", "limit": "at least 15.84, at most 16.16",
                "values": {"tt": 15.9, "ss_cold": 16.12, "ff_hot": 15.95}, "worst": ("ss_cold", 16.12)},
}

# untrimmed and trimmed offset of each sample, the trimmed ones as in VALUES
SAMPLES = {"tt": [(1.5, -0.2), (-2.5, 0.1)], "ss_cold": [(0.5, 0.3), (3.0, -0.1)], "ff_hot": [(-4.0, 0.7), (-1.0, 0.2)]}


def yield_record(failed=False):
    corners = datasheet.yield_runs.CORNERS
    values = ["1.5", "2.5", "failed" if failed else "-3.5"] + ["0.5"] * (len(corners) - 3)
    lines = [f"Generated by model/yield_runs.py (`make yield`) on 2026-12-25 from commit {COMMIT}.", "",
             "# Model yield", "", "The model bench ran at each corner with 1000 draws (`signoff sim model`).", "",
             "| Figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    lines += [f"| {words} | " + " | ".join(values) + " |" for _, words in datasheet.yield_runs.COLUMNS]
    return "\n".join(lines) + "\n"


def channel_waveform():
    names = list(datasheet.channel_post.COLUMNS) + ["v(xdut.strobe_d)"]
    names += [f"v(xdut.trim{bit}_d)" for bit in range(6) if f"v(xdut.trim{bit}_d)" not in names]
    rows = [" ".join(names)]
    for index in range(20):
        values = [index * 1e-7] + [1.8 if index >= 5 else 0.0] + [0.5] * (len(names) - 2)
        rows.append(" ".join(f"{value:.6e}" for value in values))
    return "\n".join(rows) + "\n"


def sweep(columns, points=8):
    return "".join(" ".join(f"{value:.6e}" for value in columns(index)) + "\n" for index in range(points))


def leaf_files(leaf, figures):
    folder = f"build/signoff/{leaf}"
    values = "".join(f"{figures['row']},{corner},{value},{figures['unit']},layout\n"
                     for corner, value in figures["values"].items())
    where, value = figures["worst"]
    report = {"name": leaf, "verdict": "PASS",
              "figures": {f"{leaf}.area_um2": figures["area"], f"spec.{figures['row']}": value},
              "checks": {"drc": {"status": "pass", "items": []}, "lvs": {"status": "pass", "items": []},
                         "spec": {"status": "pass", "items": [{"name": figures["row"], "status": "pass"}]}},
              "inputs": {f"spice/{leaf}.spice": "0", f"build/layout/{leaf}.gds": "0"}}
    return {
        f"signoff/{leaf}.toml": f'include = "signoff/{leaf}.limits.toml"\n\n[library]\ncells = ["{leaf}"]\n'
                                'layout = "build/layout/{cell}.gds"\n',
        f"signoff/{leaf}.limits.toml": CORNERS.replace('"models"', '"analog"') + (
            f'\n[[spec]]\nname = "{figures["row"]}"\nabout = "{figures["about"]}"\nfigure = "x.y"\n'
            f'{figures["limits"]}\nunit = "{figures["unit"]}"\ncell = "{leaf}"\n'),
        f"spice/{leaf}.spice": f".subckt {leaf}\n.ends\n",
        f"{folder}/report.json": json.dumps(report),
        f"{folder}/spec/values.csv": "row,where,value,unit,netlist\n" + values,
        f"{folder}/spec/table.md": "\n".join(TABLE.splitlines()[:2]) + (
            f"\n| {figures['about']} | {figures['limit']} | {value} | {figures['unit']} | {where} "
            f"| {min(figures['values'].values())} | {max(figures['values'].values())} | met |\n"),
    }


def checkout_files():
    report = {"name": "capo_null", "verdict": "OPEN", "figures": {},
              "inputs": {"benches/channel.sp": "0", "build/x.gds": "0"},
              "checks": {"spec": {"status": "open", "items": [
                  {"name": "offset", "status": "fail", "text": "0.7 mV at ff_hot sample 1"},
                  {"name": "logic_bench", "status": "fail", "text": "there is no [[bench]] named logic yet"}]}}}
    files = {
        "signoff/capo_null.toml": CONFIG,
        "signoff/capo_null.limits.toml": LIMITS,
        "signoff/pending": PENDING,
        "signoff/latch.toml": 'include = "signoff/latch.limits.toml"\n',
        "benches/channel.sp": CHANNEL_DECK,
        "spice/channel.spice": CHANNEL_SPICE,
        "doc/model_yield.md": yield_record(),
        f"{RUN}/report.json": json.dumps(report),
        f"{RUN}/spec/values.csv": VALUES,
        f"{RUN}/spec/table.md": TABLE,
        f"{RUN}/spec/noise/tt_temp_110/run.log": "en_nv = 39\n",
        f"{RUN}/spec/noise/tt_temp_110/noise_spectrum.txt": sweep(lambda i: (10 ** (1 + i), 40 + 100 / (1 + i))),
        f"{RUN}/spec/channel/tt/channel.txt": channel_waveform(),
        f"{RUN}/spec/powerdown/ff_hot/run.log": "supply_ua = 0.85\nsupply_keep_ua = 0.95\n",
        # a run at tt that the row, judged at ff_hot only, must not take as its typical value
        f"{RUN}/spec/powerdown/tt/run.log": "supply_ua = 0.5\nsupply_keep_ua = 0.6\n",
    }
    wakeup = {"tt": 5.1, "ss_cold": 5.3, "ff_hot": 5.0}
    gains = {"tt": 15.9, "ss_cold": 15.95, "ff_hot": 15.85}
    margins = {"tt": 70, "ss_cold": 75, "ff_hot": 65}
    for corner in wakeup:
        files[f"{RUN}/spec/channel/{corner}/post.log"] = (
            f"offset_mv = -0.15\noffset_untrimmed_mv = 0.5\nwakeup_us = {wakeup[corner]}\nactive_ua = 120\n"
            f"second_done_us = 5\nrefresh_done_us = 2.4\nrefresh_wakeup_us = {wakeup[corner] - 2.5}\n"
            "refresh_offset_mv = 0.12\nrefresh_code_step = -1\n")
        for number, (untrimmed, trimmed) in enumerate(SAMPLES[corner], 1):
            files[f"{RUN}/spec/channel/{corner}_sample_{number}/post.log"] = (
                f"offset_mv = {trimmed}\noffset_untrimmed_mv = {untrimmed}\n")
        files[f"{RUN}/spec/dc/{corner}/run.log"] = f"gain = {gains[corner]}\n"
        files[f"{RUN}/spec/dc/{corner}/gain_sweep.txt"] = sweep(lambda i: (0.002 * i, gains[corner]))
        files[f"{RUN}/spec/loop/{corner}/run.log"] = f"pm_deg = {margins[corner]}\n"
        files[f"{RUN}/spec/loop/{corner}/loop_sweep.txt"] = sweep(
            lambda i: (10 ** (1 + i), 48 - 8 * i, 10 ** (1 + i), -10 * i))
    for leaf, figures in LEAVES.items():
        files.update(leaf_files(leaf, figures))
    files.update({f"doc/{leaf}_layout.png": "png" for leaf in ("opamp_core", "network")})
    return files


def reversed_lines(text):
    header, *lines = text.splitlines()
    return "\n".join([header, *lines[::-1]]) + "\n"


class Summaries(unittest.TestCase):
    def test_worst_follows_the_limit_in_both_orders(self):
        entries = [("tt", 70.0), ("ff_hot", 65.0)]
        for order in (entries, entries[::-1]):
            self.assertEqual(datasheet.worst(order, low=60), ("ff_hot", 65.0))
            self.assertEqual(datasheet.worst(order, high=80), ("tt", 70.0))
        # 0.5 lies nearer the upper limit than -0.45 lies to the lower one
        offsets = [("a", -0.45), ("b", 0.5)]
        for order in (offsets, offsets[::-1]):
            self.assertEqual(datasheet.worst(order, -0.6, 0.6), ("b", 0.5))
        with self.assertRaises(ValueError):
            datasheet.worst(entries)

    def test_distribution_in_both_orders(self):
        entries = [("1", 0.3), ("2", -0.7), ("3", 0.6)]
        for order in (entries, entries[::-1]):
            self.assertEqual(datasheet.distribution(order)["worst"], ("2", -0.7))
        figures = datasheet.distribution([("1", 1.0), ("2", 3.0)])
        self.assertEqual(figures["mean"], 2.0)
        self.assertAlmostEqual(figures["sigma"], 2 ** 0.5)
        with self.assertRaises(ValueError):
            datasheet.distribution([("1", 1.0)])

    def test_typical_is_the_nominal_point(self):
        self.assertEqual(datasheet.typical([("tt sample 1", 1.0), ("tt", 2.0), ("ff_hot", 3.0)]), 2.0)
        self.assertEqual(datasheet.typical([("tt temp=110", 39.0)]), 39.0)
        self.assertIsNone(datasheet.typical([("tt sample 1", 1.0), ("ff_hot", 3.0)]))
        self.assertIsNone(datasheet.typical([("tt vcm=0.3", 1.0), ("tt vcm=0.5", 2.0)]))

    def test_layouts(self):
        config = {"library": {"cells": ["a", "b", "c"]}, "cell": [{"name": "b", "layout": "b.gds"}]}
        self.assertEqual(datasheet.layouts(config), ["b"])
        config = {"library": {"cells": ["a", "b"], "layout": "{cell}.gds"}, "cell": [{"name": "b", "layout": ""}]}
        self.assertEqual(datasheet.layouts(config), ["a"])


class Readers(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        (self.path / name).write_text(text)
        return self.path / name

    def test_columns(self):
        self.assertEqual(datasheet.read_columns(self.write("a.txt", "1 40\n2 -3\n"), 2).tolist(), [[1, 2], [40, -3]])
        for text in ("1 40\n2 -3 4\n", "1 40\n", "", "1 x\n2 3\n", "1 nan\n2 3\n", "a b\n1 40\n2 -3\n"):
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_columns(self.write("a.txt", text), 2)

    def test_model_yield(self):
        record = datasheet.read_model_yield(self.write("yield.md", yield_record()))
        self.assertEqual((record["draws"], record["commit"]), (1000, COMMIT))
        self.assertEqual(record["figures"]["cal_yield_pct"]["ff_hot"], -3.5)
        self.assertEqual(record["figures"]["cal_yield_pct"]["ss_cold"], 2.5)

    def test_model_yield_garbled(self):
        step = "| Trim step of the trim bench (mV) | 1.5 | 2.5 | -3.5 | 0.5 |\n"
        for text in (yield_record(failed=True), yield_record().replace("Generated by", "Written by"),
                     yield_record().replace(step, ""),
                     yield_record().replace(step, step + "| Other | 1 | 2 | 3 | 4 |\n"),
                     yield_record().replace("| 1.5 |", "| 1.5x |", 1), ""):
            with self.assertRaises((datasheet.DatasheetError, datasheet.results.ResultError)):
                datasheet.read_model_yield(self.write("yield.md", text))

    def test_pending(self):
        pending = datasheet.read_pending(self.write("pending", PENDING))
        self.assertEqual(datasheet.pending_reason(pending, "spec", "offset"),
                         "unmet at ff_hot: the search misreads a small residual")
        self.assertIsNone(datasheet.pending_reason(pending, "spec", "gain"))
        self.assertEqual(datasheet.pending_reason({"capo_null:spec:*": "open"}, "spec", "gain"), "open")
        self.assertEqual(datasheet.read_pending(self.path / "absent"), {})
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_pending(self.write("pending", "capo_null:spec:offset\n"))


class Document(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.base = pathlib.Path(self.folder.name)
        self.out = self.base / "doc/datasheet.md"

    def tearDown(self):
        self.folder.cleanup()

    def generate(self, changes=None, modified=()):
        """Writes the checkout with some files changed (None deletes one) and runs the generator on it."""
        for name, text in {**checkout_files(), **(changes or {})}.items():
            path = self.base / name
            path.unlink(missing_ok=True)
            if text is not None:
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(text)
        for report in self.base.glob("build/signoff/*/report.json"):
            os.utime(report, (DATE.timestamp(), DATE.timestamp()))
        self.out.unlink(missing_ok=True)

        # git status names those of the paths asked about that are modified
        def fake_git(folder, *arguments):
            if arguments[0] == "status":
                return "\n".join(f" M {path}" for path in arguments[3:] if path in modified)
            return {"rev-parse": str(self.base), "log": COMMIT}[arguments[0]]

        arguments = ["--run", str(self.base / RUN), "--model-yield", str(self.base / "doc/model_yield.md"),
                     "--out", str(self.out)]
        errors = io.StringIO()
        with mock.patch.object(datasheet, "git", fake_git), contextlib.redirect_stderr(errors), \
                contextlib.redirect_stdout(io.StringIO()):
            code = datasheet.main(arguments)
        return code, errors.getvalue(), self.out.read_text() if self.out.exists() else None

    def line(self, text, start):
        """Cells of the first table line that starts so."""
        found = [line for line in text.splitlines() if line.startswith(start)]
        self.assertTrue(found, start)
        return [cell.strip() for cell in found[0].strip("|").split("|")]

    def assert_fails(self, changes, words):
        code, errors, text = self.generate(changes)
        self.assertEqual(code, 1, f"{changes.keys()} did not fail")
        self.assertIn(words, errors)
        self.assertIsNone(text)

    def test_known_run(self):
        code, errors, text = self.generate()
        self.assertEqual(code, 0, errors)
        first = text.splitlines()[0]
        self.assertIn(f"in {RUN} on 2026-12-25, commit {COMMIT}, verdict SIGNOFF OPEN", first)
        self.assertEqual(self.line(text, "| Closed-loop gain |")[1:9],
                         ["15.85", "15.9", "15.95", "V/V", "at least 15.84, at most 16.16", "15.85 at ff_hot",
                          "extracted layouts and schematics", "met on the schematic"])
        self.assertEqual(self.line(text, "| Phase margin |")[6], "65 at ff_hot")
        # the typical offset comes from the bench's own run at tt, as no tt value of the row is nominal
        self.assertEqual(self.line(text, "| Op-amp offset after calibration |")[1:7],
                         ["-0.2", "-0.15", "0.7", "mV", "at least -0.6, at most 0.6", "0.7 at ff_hot sample 1"])
        self.assertEqual(self.line(text, "| Power-down supply current |")[1:4], ["0.85", "n/a", "0.85"])
        self.assertEqual(self.line(text, "| Input noise at 10 kHz |")[2], "39")
        self.assertIn("| Failures of the logic bench | not measured | - | at most 0 | RTL and gate netlist in Icarus |",
                      text)

        # before trim -4 and -1, after 0.7 and 0.2 at ff_hot
        self.assertEqual(self.line(text, "| ff_hot | 40 |")[2:9],
                         ["2", "-2.5", "2.1213", "0.45", "0.35355", "-4 (sample 1)", "0.7 (sample 1)"])
        self.assertEqual(self.line(text, "| tt | 40 |")[7:9], ["-2.5 (sample 2)", "-0.2 (sample 1)"])
        self.assertEqual(self.line(text, "| Calibration yield within 0.6 mV (%) |")[1:4], ["1.5", "2.5", "-3.5"])
        self.assertEqual(self.line(text, "| ss_cold | 5 | 5.3 |")[3:5], ["not run", "not run"])
        self.assertEqual(self.line(text, "| tt | 120 |"), ["tt", "120", "0.5", "0.6"])
        self.assertEqual(self.line(text, "| ss_cold | 120 |"), ["ss_cold", "120", "not run", "not run"])
        self.assertEqual(self.line(text, "| ff_hot | 120 |"), ["ff_hot", "120", "0.85", "0.95"])
        self.assertEqual(self.line(text, "| ss_cold | 2.4 |"), ["ss_cold", "2.4", "2.8", "0.12", "-1"])

        self.assertIn("The leaves opamp_core and bias are simulated from their extracted layouts in every bench, and "
                      "network and latch from their schematics with junction areas.", text)
        self.assertIn("estimated as capacitors to VSS in spice/channel.spice (cw_out 30f and cw_pb 50f)", text)
        self.assertIn("The drawn leaves are opamp_core, bias and network. Leaves with no run of their own beside the "
                      "channel run are taken as not drawn (latch).", text)
        self.assertEqual(self.line(text, "| opamp_core | extracted |"),
                         ["opamp_core", "extracted", "1000.5", "pass", "pass", "SIGNOFF PASS",
                          f"2026-12-25, commit {COMMIT}"])
        self.assertEqual(self.line(text, "| network | schematic |")[2], "400")
        self.assertIn("The drawn leaves take 3400.8 um2 in all.", text)
        self.assertEqual(self.line(text, "| bias | Bias start-up"), ["bias", "Bias start-up, drawn bias",
                                                                    "0.5 at ss_cold", "us", "at most 1", "met"])
        self.assertEqual(self.line(text, "| opamp_core | Phase margin")[2], "65 at ff_hot")
        self.assertEqual(self.line(text, "| network | Closed-loop gain")[2], "16.12 at ss_cold")
        self.assertIn("![Layout of network](network_layout.png)\n\n"
                      f"*network, plotted by `make layout`, commit {COMMIT}.*", text)
        self.assertNotIn("opamp_output", text.split("## Layout")[1])

        self.assertEqual(self.line(text, "| Op-amp offset after calibration | missed"),
                         ["Op-amp offset after calibration", "missed on the schematic",
                          "unmet at ff_hot: the search misreads a small residual"])
        self.assertIn("| keep_retention | listed as pending | not built yet: the KEEP input |", text)
        for name in ("calibration_tt", "offset_trim", "gain_error", "loop_gain", "input_noise"):
            self.assertLess((self.out.parent / "datasheet" / f"{name}.png").stat().st_size, 100_000)
            self.assertIn(f"(datasheet/{name}.png)", text)
        self.assertNotIn("{", text.split("```")[-1])

    def test_values_in_either_order(self):
        _, _, forward = self.generate()
        changes = {f"{RUN}/spec/values.csv": reversed_lines(VALUES)}
        for leaf in LEAVES:
            values = checkout_files()[f"build/signoff/{leaf}/spec/values.csv"]
            changes[f"build/signoff/{leaf}/spec/values.csv"] = reversed_lines(values)
        code, errors, backward = self.generate(changes)
        self.assertEqual(code, 0, errors)
        for start in ("| Closed-loop gain |", "| Phase margin |", "| Op-amp offset after calibration |",
                      "| ff_hot | 40 |", "| bias | Bias", "| network | Closed", "| opamp_core | Phase"):
            self.assertEqual(self.line(forward, start), self.line(backward, start))

    def test_leaf_without_layout_may_lack_its_run(self):
        code, errors, text = self.generate({"build/signoff/network/report.json": None})
        self.assertEqual(code, 0, errors)
        self.assertIn("The drawn leaves are opamp_core and bias. Leaves with no run of their own beside the channel "
                      "run are taken as not drawn (network and latch).", text)
        self.assertIn("The drawn leaves take 3000.8 um2 in all.", text)

    def test_modified_inputs_are_named(self):
        code, errors, text = self.generate(modified={"spice/bias.spice"})
        self.assertEqual(code, 0, errors)
        self.assertIn(f"commit {COMMIT}, verdict SIGNOFF OPEN", text.splitlines()[0])
        self.assertEqual(self.line(text, "| bias |")[6], f"2026-12-25, commit {COMMIT} with uncommitted changes")
        self.assertEqual(self.line(text, "| network |")[6], f"2026-12-25, commit {COMMIT}")
        _, _, text = self.generate(modified={"benches/channel.sp"})
        self.assertIn(f"commit {COMMIT} with uncommitted changes, verdict SIGNOFF OPEN", text.splitlines()[0])

    def test_leaf_reports_fail(self):
        bias = "build/signoff/bias/report.json"
        report = json.loads(checkout_files()[bias])
        cases = {
            "there is no": None,
            "is not JSON": '{"name": "bias", "verdict": ',
            "not that of a whole run": json.dumps(dict(report, verdict="PARTIAL")),
            "has no spec check": json.dumps(dict(report, checks={"drc": {"status": "pass"}})),
            "has no figure bias.area_um2": json.dumps(dict(report, figures={"spec.startup": 0.5})),
            "gives spec.startup = 0.4": json.dumps(dict(report, figures={"bias.area_um2": 1, "spec.startup": 0.4})),
            "has no lvs check": json.dumps(dict(report, checks={key: value for key, value in report["checks"].items()
                                                                if key != "lvs"})),
        }
        for words, text in cases.items():
            with self.subTest(words=words):
                self.assert_fails({bias: text}, words)

    def test_missing_inputs_fail(self):
        for name in (f"{RUN}/report.json", f"{RUN}/spec/values.csv", f"{RUN}/spec/table.md", "doc/model_yield.md",
                     f"{RUN}/spec/loop/ff_hot/loop_sweep.txt", f"{RUN}/spec/dc/tt/gain_sweep.txt",
                     f"{RUN}/spec/noise/tt_temp_110/noise_spectrum.txt", f"{RUN}/spec/channel/tt/channel.txt",
                     f"{RUN}/spec/channel/ff_hot_sample_2/post.log", f"{RUN}/spec/channel/ss_cold/post.log",
                     "signoff/capo_null.limits.toml", "benches/channel.sp", "spice/channel.spice",
                     "signoff/opamp_core.toml", "build/signoff/network/spec/values.csv",
                     "doc/opamp_core_layout.png", "doc/network_layout.png"):
            with self.subTest(name=name):
                self.assert_fails({name: None}, "datasheet: ")

    def test_garbled_inputs_fail(self):
        report = json.loads(checkout_files()[f"{RUN}/report.json"])
        cases = {
            f"{RUN}/report.json": '{"name": "capo_null", "verdict": ',
            f"{RUN}/spec/values.csv": VALUES.replace("15.95", "15.95x"),
            f"{RUN}/spec/table.md": TABLE.replace("| Phase margin | at least 60 | 65 | deg | ff_hot | 65 | 75 | met on "
                                                  "the schematic |\n", ""),
            f"{RUN}/spec/channel/tt_sample_1/post.log": "offset_mv = -0.2\n",
            f"{RUN}/spec/dc/ss_cold/gain_sweep.txt": "0.001 15.9 16\n0.003 15.9 16\n",
            f"{RUN}/spec/loop/tt/loop_sweep.txt": "10 48 20 0\n100 40 200 -10\n",
            f"{RUN}/spec/noise/tt_temp_110/noise_spectrum.txt": "frequency en\n10 700\n100 300\n",
            "signoff/capo_null.limits.toml": LIMITS.replace("[[spec]]", "[[spec]", 1),
            "signoff/pending": PENDING + "capo_null:spec:gain\n",
            "doc/model_yield.md": yield_record().replace("| Figure |", "| Figures |"),
            "build/signoff/opamp_core/spec/values.csv": "row,where,value\nphase_margin,tt,70\n",
            "spice/channel.spice": ".subckt channel OUT VSS\n.ends\n",
        }
        cases[f"{RUN}/report.json "] = json.dumps({key: value for key, value in report.items() if key != "inputs"})
        cases[f"{RUN}/report.json  "] = json.dumps(dict(report, name="bias"))
        cases[f"{RUN}/spec/values.csv "] = VALUES.replace("ff_hot sample 2", "ff_hot vcm=0.3 sample 2")
        for name, text in cases.items():
            with self.subTest(name=name):
                self.assert_fails({name.strip(): text}, "datasheet: ")

    def test_met_row_without_values_fails(self):
        values = "\n".join(line for line in VALUES.splitlines() if not line.startswith("phase_margin")) + "\n"
        self.assert_fails({f"{RUN}/spec/values.csv": values}, "phase_margin")


if __name__ == "__main__":
    unittest.main()
