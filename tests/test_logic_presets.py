"""Tests of the flip-flop presets of the gate netlist: the states that Icarus reads, and the .ic lines that set them."""

import json
import os
import pathlib
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))
import logic_states  # noqa: E402
from test_bench_measures import kit_header  # noqa: E402

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
KIT_SPICE = KIT / "spice/sky130_fd_sc_hd.spice"
KIT_LIB = KIT / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CONVERTER = ROOT / "scripts" / "netlist_to_spice.py"
STATES_SCRIPT = ROOT / "scripts" / "logic_states.py"

# EN, CLK, CMP and KEEP on bits 4, 3, 2 and 16, DONE, HALF, CAL, AMP, STROBE on 15 down to 11, TRIM[5:0] on 10 down to 5
PORTS = {"EN": {"direction": "input", "bits": [4]},
         "CLK": {"direction": "input", "bits": [3]},
         "CMP": {"direction": "input", "bits": [2]},
         "KEEP": {"direction": "input", "bits": [16]},
         **{name: {"direction": "output", "bits": [bit]}
            for name, bit in (("DONE", 15), ("HALF", 14), ("CAL", 13), ("AMP", 12), ("STROBE", 11))},
         "TRIM": {"direction": "output", "bits": list(range(5, 11))}}


def flop(kind, clock_pin, clear_pin, q):
    return {"type": f"sky130_fd_sc_hd__{kind}",
            "connections": {clock_pin: [3], "D": [2], clear_pin: [4], "Q": [q]}}


# one flip-flop of each kind, Q on DONE, HALF, CAL and AMP (a dfxtp behind a clock
# inverter, as synthesis builds a falling-edge one without a clear), and VALID's on
# an inner net as the flow names it
VALID_CELL = "valid_q$_DFF_PN0_"
CELLS = {"rise": flop("dfrtp_1", "CLK", "RESET_B", 15),
         "fall": flop("dfrtn_1", "CLK_N", "RESET_B", 14),
         "set": flop("dfstp_1", "CLK", "SET_B", 13),
         "late": {"type": "sky130_fd_sc_hd__dfxtp_1", "connections": {"CLK": [18], "D": [2], "Q": [12]}},
         "clock_inverter": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [3], "Y": [18]}},
         VALID_CELL: flop("dfrtp_1", "CLK", "RESET_B", 17)}
STATES = ("one rise 1\none fall 0\none set 1\none late 1\n"
          f"one {VALID_CELL} 1\ntwo rise 0\ntwo fall 1\ntwo set 0\ntwo late 0\ntwo {VALID_CELL} 0\n"
          f"three rise 0\nthree fall 0\nthree set 1\nthree late 1\nthree {VALID_CELL} 1\n")


def convert(folder, cells=CELLS, states=STATES, kit=KIT_SPICE):
    """Runs the converter on a netlist of the given cells; gives its output text, or None and the error."""
    netlist = folder / "cells.json"
    netlist.write_text(json.dumps({"modules": {"capo_null_cal": {"ports": PORTS, "cells": cells, "netnames": {}}}}))
    arguments = [sys.executable, CONVERTER, netlist, kit, folder / "gates.spice"]
    if states is not None:
        (folder / "states.txt").write_text(states)
        arguments += ["--states", folder / "states.txt"]
    result = subprocess.run(arguments, capture_output=True, text=True)
    if result.returncode:
        return None, result.stderr
    return (folder / "gates.spice").read_text(), result.stderr


class Converter(unittest.TestCase):
    def convert(self, **change):
        with tempfile.TemporaryDirectory() as folder:
            return convert(pathlib.Path(folder), **change)

    def test_preset_lines(self):
        text, log = self.convert()
        self.assertIsNotNone(text, log)
        self.assertIn("params: state=0 vpwr=0", text)
        # Q = 1 in state one for rise, one and three for set, two for fall
        self.assertIn(".ic v(Xrise.a_1108_47#)={vpwr * (state == 1)}", text)
        self.assertIn(".ic v(Xrise.a_1283_21#)={vpwr * ((state == 2) + (state == 3))}", text)
        self.assertIn(".ic v(Xset.a_1032_413#)={vpwr * ((state == 1) + (state == 3))}", text)
        self.assertIn(".ic v(Xfall.a_761_289#)={vpwr * (state == 2)}", text)
        self.assertEqual(len(re.findall(r"(?m)^\.ic ", text)), 14)

    def test_ports_and_probe(self):
        text, log = self.convert()
        self.assertIsNotNone(text, log)
        self.assertIn(".subckt capo_null_cal_gates VPWR VGND EN CLK CMP KEEP TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 "
                      "HALF CAL AMP STROBE DONE\n", text)
        self.assertIn("Xvalid_q__DFF_PN0_ CLK CMP EN VGND VGND VPWR VPWR VALID sky130_fd_sc_hd__dfrtp_1", text)

    def test_missing_port_or_probe_fails(self):
        for cells, ports in (({name: cell for name, cell in CELLS.items() if name != VALID_CELL}, PORTS),
                             (CELLS, {name: port for name, port in PORTS.items() if name != "KEEP"})):
            with tempfile.TemporaryDirectory() as folder:
                netlist = pathlib.Path(folder) / "cells.json"
                netlist.write_text(json.dumps({"modules": {"capo_null_cal": {"ports": ports, "cells": cells,
                                                                             "netnames": {}}}}))
                result = subprocess.run([sys.executable, CONVERTER, netlist, KIT_SPICE, pathlib.Path(folder) / "g.spice"],
                                        capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertTrue(result.stderr.strip())

    def test_no_states_no_preset(self):
        text, log = self.convert(states=None)
        self.assertIsNotNone(text, log)
        self.assertNotIn("_preset", text)
        self.assertNotIn(".ic", text)

    def test_bad_states_fail(self):
        for states in (STATES.replace("two set 0\n", ""),
                       STATES + "two spare 1\n",
                       STATES.replace("one fall 0", "one fall x"),
                       STATES.replace("one fall 0", "one fall 0 0"),
                       STATES + "one rise 1\n",
                       ""):
            with self.subTest(states=states):
                text, log = self.convert(states=states)
                self.assertIsNone(text)
                self.assertTrue(log.strip())

    def test_unknown_flip_flop_fails(self):
        cells = {**CELLS, "plain": flop("dlxtp_1", "GATE", "RESET_B", 12)}
        del cells["plain"]["connections"]["RESET_B"]
        text, log = self.convert(cells=cells, states=STATES + "one plain 0\ntwo plain 0\n")
        self.assertIsNone(text)
        self.assertIn("no storage nodes", log)

    def test_kit_without_the_node_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            kit = pathlib.Path(folder) / "kit.spice"
            kit.write_text(KIT_SPICE.read_text().replace("a_1108_47#", "a_1108_48#"))
            text, log = convert(pathlib.Path(folder), kit=kit)
        self.assertIsNone(text)
        self.assertIn("has no node", log)


class PresetInSpice(unittest.TestCase):
    """The preset holds each kind of flip-flop at its Q with CLK low, and the cells still take D afterwards."""

    def run_state(self, state):
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            text, log = convert(folder)
            self.assertIsNotNone(text, log)
            trims = " ".join(f"t{bit}" for bit in range(5, -1, -1))
            deck = ["preset flip-flops", *kit_header(27),
                    f".include {KIT_SPICE}", f".include {folder / 'gates.spice'}",
                    "vdd vdd 0 1.8", "ven en 0 1.8", "vkeep keep 0 0",
                    # D high, CLK rising at 30 ns and falling at 50 ns
                    "vcmp cmp 0 1.8", "vclk clk 0 pulse(0 1.8 30n 1n 1n 19n 1u)",
                    f"x1 vdd 0 en clk cmp keep {trims} half cal amp strobe done capo_null_cal_gates_preset "
                    f"state={state} vpwr=1.8",
                    *(f"r{node} {node} 0 1meg" for node in (*trims.split(), "amp", "strobe")),
                    ".control", "tran 0.1n 70n",
                    *(f"meas tran {node}_preset find v({node}) at=20n" for node in ("done", "half", "cal", "amp")),
                    *(f"meas tran {node}_clocked find v({node}) at=70n" for node in ("done", "half", "cal", "amp")),
                    ".endc", ".end"]
            (folder / "preset.sp").write_text("\n".join(deck) + "\n")
            result = subprocess.run(["ngspice", "-b", "preset.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
        log = result.stdout + result.stderr
        figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", log)}
        return figures, log

    def test_every_state(self):
        for state, (done, half, cal, amp) in ((1, (1, 0, 1, 1)), (2, (0, 1, 0, 0)), (3, (0, 0, 1, 1))):
            figures, log = self.run_state(state)
            for node, level in (("done", done), ("half", half), ("cal", cal), ("amp", amp)):
                self.assertAlmostEqual(figures[f"{node}_preset"], 1.8 * level, delta=0.05, msg=log)
                self.assertAlmostEqual(figures[f"{node}_clocked"], 1.8, delta=0.05, msg=log)


def synthesise(folder):
    """Plain synthesis of the RTL, and its Verilog read back to JSON as the flow's netlist is."""
    env = {**os.environ, "SYNTH_DIR": str(folder)}
    subprocess.run(["yosys", "-q", "-c", ROOT / "scripts" / "synth_logic.tcl"], cwd=ROOT, env=env, check=True,
                   capture_output=True)
    verilog = folder / "capo_null_cal.v"
    netlist = folder / "cells.json"
    subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {KIT_LIB}; read_verilog {verilog}; "
                    f"hierarchy -top capo_null_cal; select capo_null_cal; write_json -selected {netlist}"],
                   check=True, capture_output=True)
    return netlist, verilog


class IcarusStates(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.netlist, cls.verilog = synthesise(pathlib.Path(cls.folder.name))

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def write_states(self, verilog):
        out = pathlib.Path(self.folder.name) / "states.txt"
        out.unlink(missing_ok=True)
        result = subprocess.run([sys.executable, STATES_SCRIPT, self.netlist, verilog, out],
                                capture_output=True, text=True)
        return result, out

    def test_flip_flops_of_the_outputs(self):
        result, out = self.write_states(self.verilog)
        self.assertEqual(result.returncode, 0, result.stderr)
        states = {}
        for line in out.read_text().splitlines():
            if not line.startswith("#"):
                name, cell, value = line.split()
                states.setdefault(name, {})[cell] = int(value)
        module = json.loads(self.netlist.read_text())["modules"]["capo_null_cal"]
        flops = logic_states.flip_flops(module)
        self.assertEqual(set(states), {"held", "search", "kept"})
        for name in states:
            self.assertEqual(set(states[name]), set(flops))
        # in this netlist each output flip-flop drives its pin directly
        ports = module["ports"]
        pins = [ports[name]["bits"][0] for name in ("DONE", "HALF", "CAL")] + ports["TRIM"]["bits"][::-1]
        driver = {cell["connections"]["Q"][0]: name for name, cell in module["cells"].items() if name in flops}
        valid = driver[module["netnames"]["valid_q"]["bits"][0]]
        expected = {"held": ("11000100101", 0), "search": ("00100110000", 0), "kept": ("11000100101", 1)}
        for name, (bits, level) in expected.items():
            for pin, bit in zip(pins, bits[:3] + bits[5:]):
                self.assertEqual(states[name][driver[pin]], int(bit), f"{name}, output net {pin}")
            self.assertEqual(states[name][valid], level, f"{name}, VALID")

    def test_netlist_without_a_flip_flop_fails(self):
        text = self.verilog.read_text()
        cell = logic_states.flip_flops(json.loads(self.netlist.read_text())["modules"]["capo_null_cal"])[0]
        self.assertIn(f" {cell} (", text)
        renamed = pathlib.Path(self.folder.name) / "renamed.v"
        renamed.write_text(text.replace(f" {cell} (", f" {cell}_x ("))
        result, out = self.write_states(renamed)
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse(out.exists())


class Readout(unittest.TestCase):
    # b stands for VALID's flip-flop
    cells = ["a", "b"]

    def text(self, held="11000100101", search="00100110000", kept="11000100101", q_b="0", kept_b="1"):
        lines = [f"pins held {held}", "q held a 0", f"q held b {q_b}",
                 f"pins search {search}", "q search a 1", "q search b 0",
                 f"pins kept {kept}", "q kept a 0", f"q kept b {kept_b}"]
        return "\n".join(lines) + "\n"

    def test_known_text(self):
        states = logic_states.parse(self.text(), self.cells, "b")
        self.assertEqual(states, {"held": {"a": "0", "b": "0"}, "search": {"a": "1", "b": "0"},
                                  "kept": {"a": "0", "b": "1"}})

    def test_valid_in_the_wrong_state_fails(self):
        for change in (dict(q_b="1"), dict(kept_b="0")):
            with self.subTest(**change), self.assertRaises(logic_states.StateError):
                logic_states.parse(self.text(**change), self.cells, "b")

    def test_wrong_outputs_fail(self):
        for change in (dict(held="01000100101"), dict(search="00000110000"), dict(held="00100110000"),
                       dict(kept="00100110000")):
            with self.subTest(**change), self.assertRaises(logic_states.StateError):
                logic_states.parse(self.text(**change), self.cells)

    def test_unknown_q_fails(self):
        with self.assertRaises(logic_states.StateError):
            logic_states.parse(self.text(q_b="x"), self.cells)

    def test_missing_q_fails(self):
        with self.assertRaises(logic_states.StateError):
            logic_states.parse(self.text().replace("q held b 0\n", ""), self.cells)


if __name__ == "__main__":
    unittest.main()
