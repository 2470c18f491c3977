#!/usr/bin/env python3
"""Write the flip-flop states that preset the gate netlist in the powerdown bench.

Usage:
    logic_states.py NETLIST.json NETLIST.v OUT.txt

NETLIST.v is a gate netlist of rtl/capo_null_cal.sv in kit cells, and
NETLIST.json the same netlist as Yosys JSON, which names the flip-flops in the
way that scripts/netlist_to_spice.py does. Icarus runs NETLIST.v with the kit's
functional models on a 5 MHz clock, with CMP from an ideal comparator on the
trim code, once with KEEP low and once with KEEP high from before EN rises.
Each named state is the Q of every flip-flop halfway through the low phase of
CLK after a given rising edge, and the VALID flip-flop must hold the level given
for the state. OUT.txt has a line 'STATE CELL Q' for each flip-flop in each state.
"""

import json
import os
import pathlib
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from netlist_to_spice import OPEN_WHILE_CLOCK_LOW, SEQUENTIAL, TOP, probe_flops  # noqa: E402

KIT_VERILOG = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY="]

# the comparator reads OUT above REF while the code is above 37, so the search ends on 100101
THRESHOLD = 37

# name, rising edges of CLK after EN rises, KEEP, the outputs expected then
# as {DONE, HALF, CAL, AMP, STROBE, TRIM[5:0]}, and VALID
STATES = [
    ("held", 27, 0, "11000100101", 0),
    ("search", 10, 0, "00100110000", 0),
    ("kept", 27, 1, "11000100101", 1),
]

OUTPUT_LINE = re.compile(r"pins (\w+) ([01xz]{11})")
Q_LINE = re.compile(r"q (\w+) (\S+) ([01xz])")


class StateError(Exception):
    pass


def flip_flops(module):
    """Names of the cells that hold a state while CLK is low."""
    return sorted(name for name, cell in module["cells"].items()
                  if SEQUENTIAL.match(cell["type"]) and cell["type"] not in OPEN_WHILE_CLOCK_LOW)


def testbench(cells, keep):
    """Icarus testbench that prints the outputs and every Q at each state of one KEEP level."""
    lines = [
        "`timescale 1ns / 1ps",
        "module logic_states_tb;",
        "    logic en = 1'b0;",
        "    logic clk = 1'b0;",
        "    logic keep = 1'b0;",
        "    wire [10:0] pins_out;",
        f"    wire cmp = pins_out[5:0] > 6'd{THRESHOLD};",
        f"    {TOP} dut (.EN(en), .CLK(clk), .CMP(cmp), .KEEP(keep), .DONE(pins_out[10]), .HALF(pins_out[9]),",
        "        .CAL(pins_out[8]), .AMP(pins_out[7]), .STROBE(pins_out[6]), .TRIM(pins_out[5:0]));",
        "    always #100 clk = ~clk;",
        "    initial begin",
        # KEEP is low at power-up, so that VALID starts cleared
        f"        #50 keep = 1'b{keep};",
        "        #200 en = 1'b1;",
    ]
    edges = 0
    for name, edge, _, _, _ in sorted((state for state in STATES if state[2] == keep), key=lambda state: state[1]):
        lines.append(f"        repeat ({edge - edges}) @(posedge clk);")
        lines.append("        #150;")
        lines.append(f'        $display("pins {name} %b", pins_out);')
        lines += [f'        $display("q {name} {cell} %b", dut.\\{cell} .Q);' for cell in cells]
        # the wait of 150 ns passed no rising edge, so the count goes on from this one
        edges = edge
    lines += ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def simulate(netlist, cells):
    text = ""
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        for keep in sorted({state[2] for state in STATES}):
            bench = folder / f"logic_states_keep{keep}_tb.sv"
            bench.write_text(testbench(cells, keep))
            image = folder / f"logic_states_keep{keep}_tb.vvp"
            sources = [bench, netlist, KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]
            compiled = subprocess.run(["iverilog", "-g2012", *DEFINES, "-s", "logic_states_tb", "-o", image, *sources],
                                      capture_output=True, text=True)
            if compiled.returncode:
                raise StateError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
            ran = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=600)
            if ran.returncode:
                raise StateError(f"vvp failed:\n{ran.stdout}{ran.stderr}")
            text += ran.stdout
    return text


def parse(text, cells, valid=None):
    """State name -> {cell: Q}, after checking the outputs, and VALID's flip-flop if
    it is named, against STATES."""
    outputs = {}
    states = {name: {} for name, _, _, _, _ in STATES}
    for line in text.splitlines():
        line = line.strip()
        if match := OUTPUT_LINE.fullmatch(line):
            outputs[match.group(1)] = match.group(2)
        elif match := Q_LINE.fullmatch(line):
            name, cell, value = match.groups()
            if name not in states or cell not in cells:
                raise StateError(f"unexpected line: {line}")
            if value not in "01":
                raise StateError(f"{cell} is {value} in state {name}")
            states[name][cell] = value
    for name, _, _, expected, level in STATES:
        if outputs.get(name) != expected:
            raise StateError(f"state {name}: outputs {outputs.get(name)}, expected {expected}")
        missing = sorted(set(cells) - set(states[name]))
        if missing:
            raise StateError(f"state {name}: no Q for {missing}")
        if valid is not None and states[name][valid] != str(level):
            raise StateError(f"state {name}: VALID ({valid}) is {states[name][valid]}, expected {level}")
    return states


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    json_path, netlist, out_path = sys.argv[1:]
    module = json.load(open(json_path))["modules"][TOP]
    cells = flip_flops(module)
    try:
        states = parse(simulate(netlist, cells), cells, probe_flops(module)["VALID"])
    except StateError as error:
        sys.exit(f"logic_states: {error}")

    with open(out_path, "w") as f:
        f.write(f"# Generated by scripts/logic_states.py from {netlist}; do not edit.\n")
        for name, edge, keep, expected, level in STATES:
            f.write(f"# {name}: rising edge {edge} after EN, KEEP {keep}, "
                    f"DONE HALF CAL AMP STROBE TRIM = {expected}, VALID {level}\n")
        for name, _, _, _, _ in STATES:
            f.write("".join(f"{name} {cell} {states[name][cell]}\n" for cell in cells))


if __name__ == "__main__":
    main()
