"""Known-answer tests of the readers behind the flow bench, on report text in the form that OpenROAD writes."""

import os
import pathlib
import sys
import tempfile
import unittest
from unittest import mock

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import flow_figures as flow  # noqa: E402

HEADER = """
                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
"""


def group(kind, name, rows):
    title = "max_delay/setup" if kind == "max" else "min_delay/hold"
    return f"{title} group {name}\n{HEADER}" + "".join(row + "\n" for row in rows) + "\n"


SETUP_ASYNC = "amp_cut_q$_DFF_NN0_/RESET_B (sky130_fd_sc_hd__dfrtn_1)  101.9286    3.5837   98.3449 (MET)"
SETUP_CLK = "pins_out[5] (output)                   19.7500    3.4935   16.2565 (MET)"
HOLD_ASYNC = "state_q[3]$_DFF_PN0_/RESET_B (sky130_fd_sc_hd__dfrtp_1)    2.6825    3.6143    0.9318 (MET)"
HOLD_CLK = "count_q[2]$_DFFE_PN0P_/D (sky130_fd_sc_hd__dfrtp_1)    1.5979    2.8118    1.2139 (MET)"
HOLD_MISS = "strobe_q$_DFF_PN0_/D (sky130_fd_sc_hd__dfrtp_1)    1.5979    1.4000   -0.1979 (VIOLATED)"

TIMING = (group("max", "asynchronous", [SETUP_ASYNC]) + group("max", "clk", [SETUP_CLK])
          + group("min", "asynchronous", [HOLD_ASYNC]) + group("min", "clk", [HOLD_CLK])
          + "derate max 0.526763 0.501679\nderate min 0.418653 0.440687\n"
          + "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n")

DRC = """violation type: Short
	srcs: net12 net13
	bbox = ( 10.2, 20.4 ) - ( 10.5, 20.6 ) on Layer met1
violation type: Cut Spacing
	srcs: net7
	bbox = ( 30.1, 5.0 ) - ( 30.3, 5.2 ) on Layer mcon
violation type: Metal Spacing
	srcs: net7 PIN/pins_out[3]
	bbox = ( 2.0, 4.0 ) - ( 2.1, 4.14 ) on Layer met2
"""


class Slacks(unittest.TestCase):
    def test_known_report(self):
        self.assertEqual(flow.worst_slacks(TIMING), {"max": 16.2565, "min": 0.9318})

    def test_worst_in_both_orders(self):
        first = group("min", "clk", [HOLD_MISS, HOLD_CLK]) + group("max", "clk", [SETUP_CLK, SETUP_ASYNC])
        second = group("min", "clk", [HOLD_CLK, HOLD_MISS]) + group("max", "clk", [SETUP_ASYNC, SETUP_CLK])
        for text in (first, second):
            self.assertEqual(flow.worst_slacks(text), {"max": 16.2565, "min": -0.1979})

    def test_setup_and_hold_kept_apart(self):
        text = group("max", "clk", [HOLD_MISS]) + group("min", "clk", [SETUP_CLK])
        self.assertEqual(flow.worst_slacks(text), {"max": -0.1979, "min": 16.2565})

    def test_garbled(self):
        for text in ("", "No paths found.\n", group("max", "clk", [SETUP_CLK]),
                     TIMING.replace("16.2565 (MET)", "16.25x5 (MET)"),
                     TIMING.replace("16.2565 (MET)", "-16.2565 (MET)"),
                     TIMING.replace("max_delay/setup group clk", "max_delay/setup clk")):
            with self.assertRaises(flow.ReportError):
                flow.worst_slacks(text)


class Derate(unittest.TestCase):
    def test_known_spans(self):
        self.assertAlmostEqual(flow.derate_percent(TIMING), 5.0, places=3)

    def test_smaller_side_in_both_orders(self):
        late = "derate max 1.100000 1.000000\n"
        early = "derate min 0.970000 1.000000\n"
        for text in (late + early, early + late):
            self.assertAlmostEqual(flow.derate_percent(text), 3.0, places=6)

    def test_no_derate(self):
        text = "derate max 0.501679 0.501679\nderate min 0.440687 0.440687\n"
        self.assertAlmostEqual(flow.derate_percent(text), 0.0, places=6)

    def test_span_too_short(self):
        with self.assertRaises(flow.ReportError):
            flow.derate_percent("derate max 0.526763 0.501679\nderate min 0.000088 0.000093\n")

    def test_garbled(self):
        for text in ("", "derate max 0.54 0.51\n", "derate max 0.54 0.51\nderate min 1.6 0.000000\n",
                     "derate max 0.54 0.51\nderate max 0.54 0.51\nderate min 1.6 1.7\n",
                     "derate max 0.54 0.51\nderate min 1.6 1,7\n"):
            with self.assertRaises(flow.ReportError):
                flow.derate_percent(text)


class Violations(unittest.TestCase):
    def test_known_drc_report(self):
        self.assertEqual(flow.drc_violations(DRC), 3)

    def test_clean_drc_report(self):
        self.assertEqual(flow.drc_violations(""), 0)

    def test_garbled_drc_report(self):
        for text in ("violations found\n", DRC.replace("bbox =", "box ="), "\tsrcs: net1\n"):
            with self.assertRaises(flow.ReportError):
                flow.drc_violations(text)

    def test_missing_drc_report(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(flow.ReportError):
                flow.read(pathlib.Path(folder) / "5_route_drc.rpt")

    def test_antennas(self):
        self.assertEqual(flow.antenna_violations(TIMING), 0)
        self.assertEqual(flow.antenna_violations("[INFO ANT-0002] Found 7 net violations.\n"), 7)

    def test_antennas_garbled(self):
        for text in ("", "[INFO ANT-0002] Found some net violations.\n",
                     "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0002] Found 2 net violations.\n"):
            with self.assertRaises(flow.ReportError):
                flow.antenna_violations(text)

    def test_tool_problems(self):
        log = TIMING + "[WARNING STA-1650] 6_final.spef line 840, net x not found.\nError: no register path\n"
        self.assertEqual(len(flow.tool_problems(log)), 2)
        self.assertEqual(flow.tool_problems(TIMING), [])


class Inputs(unittest.TestCase):
    def test_missing_database(self):
        with tempfile.TemporaryDirectory() as folder, mock.patch.object(flow, "RESULTS", pathlib.Path(folder)):
            with self.assertRaises(flow.ReportError):
                flow.main()

    def test_missing_tool(self):
        with mock.patch.dict(os.environ, {"PATH": ""}):
            with self.assertRaises(flow.ReportError):
                flow.main()


if __name__ == "__main__":
    unittest.main()
