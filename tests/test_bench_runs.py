"""Known-answer tests of the run counts, the nominal settings and the budget table, on a small made-up configuration."""

import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import bench_runs as plan  # noqa: E402

CONFIG = """include = "limits.toml"

[[bench]]
name = "wave"
deck = "wave.sp"

[[bench]]
name = "drift"
deck = "drift.sp"

[[bench]]
name = "rules"
command = "python3 rules.py"
no_corners = "no corner bears on it"

[[fault]]
name = "flipped"
patch = "flipped.patch"
fails = "spec:drift_cold"

[[fault]]
name = "short"
patch = "short.patch"
fails = "lvs"
"""

LIMITS = """kind = "models"
kit = "sky130"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.8
temp = 27
params = {bias = 0.4}

[[corner]]
name = "cold"
process = "ss"
vdd = 1.71
temp = -20
params = {bias = 0.7}

[[spec]]
name = "level"
figure = "wave.level"

[[spec]]
name = "swing"
figure = "wave.swing"

[[spec]]
name = "ends"
figure = "wave.level"
at = {step = [0, 0.06], bias = 0.3}

[[spec]]
name = "spread"
figure = "wave.level"
samples = 3

[[spec]]
name = "drift_cold"
figure = "drift.rate"
corners = ["cold"]

[[spec]]
name = "rules"
figure = "rules.failures"
corners = ["typical"]
"""

DECK = """wave bench
.param vdd=1.8 bias=0.4 step=0.025 shape={2*step}
.end
"""

TIMES = """bench,corner,runs,cpu_s,command
wave,typical,4,100,signoff sim x wave --corner typical
wave,cold,4,140,signoff sim x wave --corner cold
drift,cold,1,12,signoff sim x drift --corner cold
rules,,1,30,signoff sim x rules
step:flow,,1,180,make flow
"""


class Plan(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = pathlib.Path(self.folder.name)
        for name, text in {"config.toml": CONFIG, "limits.toml": LIMITS, "wave.sp": DECK, "times.csv": TIMES}.items():
            (self.root / name).write_text(text)

    def tearDown(self):
        self.folder.cleanup()

    def config(self):
        return plan.load("config.toml", self.root)

    def test_counts(self):
        totals, faults = plan.count(self.config())
        # level and swing share the nominal run at each corner, ends adds two points at each, spread three samples
        self.assertEqual(totals, {"wave": 2 + 4 + 3, "drift": 1, "rules": 1})
        self.assertEqual(faults, {"drift": 1})

    def test_dropped_corner(self):
        totals, faults = plan.count(plan.without(self.config(), ["cold"]))
        self.assertEqual(totals, {"wave": 1 + 2 + 3, "rules": 1})
        self.assertEqual(faults, {})

    def test_nominal_settings(self):
        self.assertEqual(plan.nominal(self.config(), "wave", "cold", self.root), "--at bias=0.7 --at step=0.025")
        self.assertEqual(plan.nominal(self.config(), "wave", "typical", self.root), "--at bias=0.4 --at step=0.025")
        self.assertEqual(plan.nominal(self.config(), "drift", "cold", self.root), "")

    def test_nominal_needs_every_value(self):
        (self.root / "wave.sp").write_text("wave bench\n.param vdd=1.8 step={0.05/2}\n.end\n")
        with self.assertRaises(plan.PlanError):
            plan.nominal(self.config(), "wave", "cold", self.root)
        with self.assertRaises(plan.PlanError):
            plan.nominal(self.config(), "wave", "hot", self.root)

    def test_budget(self):
        times = plan.read_times(self.root / "times.csv")
        self.assertEqual(times["wave"], 30.0)
        lines = plan.budget({"config": plan.count(self.config())}, times)
        items = {line[0]: line[1:] for line in lines}
        self.assertEqual(items["config wave"], (9, 30.0, 4.5))
        self.assertEqual(items["config drift"], (1, 12.0, 0.2))
        self.assertEqual(items["config drift (fault reruns)"], (1, 12.0, 0.2))
        self.assertEqual(items["flow"], (1, 180.0, 3.0))
        self.assertIn("| total | | | 8.4 |", plan.markdown(lines))

    def test_missing_time_fails(self):
        (self.root / "times.csv").write_text(TIMES.replace("drift,cold,1,12,signoff sim x drift --corner cold\n", ""))
        with self.assertRaises(plan.PlanError):
            plan.budget({"config": plan.count(self.config())}, plan.read_times(self.root / "times.csv"))

    def test_garbled_inputs_fail(self):
        for text in ("", TIMES.replace("bench,", "name,"), TIMES.replace(",4,100,", ",four,100,"),
                     TIMES.replace(",4,100,", ",0,100,"), TIMES.replace(",1,12,", ",1,")):
            (self.root / "times.csv").write_text(text)
            with self.assertRaises(plan.PlanError, msg=text):
                plan.read_times(self.root / "times.csv")
        with self.assertRaises(plan.PlanError):
            plan.read_times(self.root / "absent.csv")

    def test_broken_configurations_fail(self):
        cases = [CONFIG.replace("limits.toml", "absent.toml"),
                 CONFIG.replace("spec:drift_cold", "spec:drift_hot"),
                 CONFIG + '\n[[spec]]\nname = "stray"\nfigure = "ghost.level"\n',
                 CONFIG + '\n[[spec]]\nname = "far"\nfigure = "wave.level"\ncorners = ["hot"]\n',
                 CONFIG.replace('include = "limits.toml"', 'include = "config.toml"')]
        for text in cases:
            (self.root / "config.toml").write_text(text)
            with self.assertRaises(plan.PlanError, msg=text):
                plan.count(self.config())

    def test_timed_command(self):
        self.assertGreater(plan.time_command(f"{sys.executable} -c 'sum(range(3000000))'"), 0.01)
        with self.assertRaises(plan.PlanError):
            plan.time_command(f"{sys.executable} -c 'raise SystemExit(3)'")


if __name__ == "__main__":
    unittest.main()
