"""Known-answer tests of the logic bench's reading of Icarus output, and of its failures to run."""

import os
import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNNER = ROOT / "benches" / "logic_bench.py"
sys.path.insert(0, str(ROOT / "benches"))
import logic_bench  # noqa: E402

TESTBENCH_OUTPUT = """case power_up_unknown pass
FAIL code_17: code: code 010000, expected 17
FAIL code_17: sequence: outputs 00111010001 at 1250.3 ns in bit 0 decide, expected 00111010000
case code_17 fail
case code_18 pass
FAIL runt_low_long: mixed_state: DONE with code 12, the result is 43 at 9050.0 ns
case runt_low_long fail
failures = 3
cases = 4
capo_null_cal_tb.sv:676: $finish called at 762300000 (1ps)
"""

RESET_OUTPUT = """unknown gates: DONE is x at the end of the reset
unknown gates: TRIM[3] is x at 1150.3 ns after the release
FAIL reset_gates: reset: outputs 0x000100000, expected 00000100000
failures = 1
reset_unknowns = 2
reset_tb.sv:87: $finish called at 1850000 (1ps)
"""


class Testbench(unittest.TestCase):
    def test_known_output(self):
        result = logic_bench.parse_testbench(TESTBENCH_OUTPUT)
        self.assertEqual(result.failures, 3)
        self.assertEqual(result.cases, 4)
        self.assertEqual(sorted(result.misses), ["code_17", "runt_low_long"])
        self.assertEqual(result.misses["code_17"], ["code", "sequence"])

    def test_no_failures(self):
        text = "case code_00 pass\ncase code_01 pass\nfailures = 0\ncases = 2\n"
        result = logic_bench.parse_testbench(text)
        self.assertEqual((result.failures, result.cases, result.misses), (0, 2, {}))

    def test_pass_and_fail_in_either_order(self):
        for verdicts in (("pass", "fail"), ("fail", "pass")):
            text = (f"case code_05 {verdicts[0]}\ncase code_06 pass\ncase code_05 {verdicts[1]}\n"
                    "failures = 0\ncases = 2\n")
            result = logic_bench.parse_testbench(text)
            self.assertEqual(result.cases, 2)
            self.assertEqual(list(result.misses), ["code_05"])

    def test_fail_line_before_and_after_a_pass_verdict(self):
        fail_line = "FAIL code_09: timing: CAL moved at 5.0 ns, 105.0 ns after a rising clock edge\n"
        for text in ("case code_09 pass\n" + fail_line, fail_line + "case code_09 pass\n"):
            result = logic_bench.parse_testbench(text + "case code_10 pass\nfailures = 1\ncases = 2\n")
            self.assertEqual((result.failures, result.cases), (1, 2))
            self.assertEqual(list(result.misses), ["code_09"])

    def test_missing_summary(self):
        for line in ("failures = 3\n", "cases = 4\n"):
            with self.assertRaises(logic_bench.BenchError):
                logic_bench.parse_testbench(TESTBENCH_OUTPUT.replace(line, ""))
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.parse_testbench("")

    def test_garbled_summary(self):
        for old, new in (("failures = 3", "failures = three"), ("failures = 3", "failures = -3"),
                         ("cases = 4", "cases = 4.0"), ("cases = 4", "cases ="),
                         ("failures = 3", "failures = 2"), ("cases = 4", "cases = 64"),
                         ("cases = 4", "cases = 4\ncases = 4"),
                         ("case runt_low_long fail\n", "")):
            with self.assertRaises(logic_bench.BenchError, msg=new):
                logic_bench.parse_testbench(TESTBENCH_OUTPUT.replace(old, new))


class ResetTest(unittest.TestCase):
    def test_known_output(self):
        result = logic_bench.parse_reset(RESET_OUTPUT)
        self.assertEqual((result.failures, result.unknowns), (1, 2))

    def test_missing_or_garbled(self):
        for old, new in (("reset_unknowns = 2\n", ""), ("failures = 1\n", ""),
                         ("reset_unknowns = 2", "reset_unknowns = x"), ("reset_unknowns = 2", "reset_unknowns = 1"),
                         ("failures = 1", "failures = 0")):
            with self.assertRaises(logic_bench.BenchError, msg=new):
                logic_bench.parse_reset(RESET_OUTPUT.replace(old, new))


class Runner(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def run_runner(self, runner, env):
        return subprocess.run([sys.executable, str(runner), "--out", str(self.path / "out")], env=env,
                              stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)

    def test_without_icarus(self):
        env = dict(os.environ, PATH=str(self.path))
        result = self.run_runner(RUNNER, env)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("failures =", result.stdout)
        self.assertIn("not on PATH", result.stderr)

    def run_copy(self, path, old, new):
        copy = self.path / "project"
        for folder in ("benches", "rtl", "scripts"):
            shutil.copytree(ROOT / folder, copy / folder)
        source = copy / path
        text = source.read_text()
        self.assertIn(old, text)
        source.write_text(text.replace(old, new))
        return self.run_runner(copy / "benches" / "logic_bench.py", dict(os.environ))

    def test_rtl_that_does_not_compile(self):
        result = self.run_copy("rtl/capo_null_cal.sv", "endmodule", "")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("failures =", result.stdout)
        self.assertIn("iverilog exited", result.stderr)

    def test_cosim_wrapper_that_does_not_match(self):
        result = self.run_copy("rtl/capo_null_cal_cosim.sv", "module capo_null_cal_cosim", "module capo_null_cal_pins")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("failures =", result.stdout)
        self.assertIn("iverilog exited", result.stderr)

    def test_simulation_that_stops(self):
        result = self.run_copy("benches/logic/capo_null_cal_tb.sv", "$finish;", '$fatal(1, "stopped");')
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("failures =", result.stdout)
        self.assertIn("vvp exited", result.stderr)

    def test_summary_left_out(self):
        result = self.run_copy("benches/logic/capo_null_cal_tb.sv", '$display("cases = %0d", cases);', "")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("failures =", result.stdout)
        self.assertIn("no summary line for cases", result.stderr)

if __name__ == "__main__":
    unittest.main()
