#!/usr/bin/env python3
"""Write a gate netlist of capo_null_cal as a SPICE subcircuit.

Usage:
    netlist_to_spice.py NETLIST.json KIT_CELLS.spice OUT.spice [--states STATES.txt]

NETLIST.json is the Yosys JSON of module capo_null_cal mapped to
sky130_fd_sc_hd cells, from the plain synthesis or from the placed and routed
netlist of the OpenROAD flow. KIT_CELLS.spice is the kit's sky130_fd_sc_hd.spice,
read for the pin order of each cell subcircuit and for the cells that hold no
device (fill and tap), which are left out. The output holds
.subckt capo_null_cal_gates with the ports

    VPWR VGND EN CLK CMP KEEP TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF CAL AMP STROBE DONE

and each kit cell gets its pins in the kit's order, VPB on VPWR and VNB on VGND.
Constant nets (none are expected after hilomap) go to the rails. Node names are
plain SPICE names. The Q net of the VALID flip-flop is the internal node VALID,
which the powerdown bench reads as xlogic.valid.

With --states, the output also holds .subckt capo_null_cal_gates_preset, the
same cells with .ic lines on the storage nodes of every flip-flop. STATES.txt
comes from scripts/logic_states.py and gives each flip-flop's Q in each named
state, taken with CLK low; its states are numbered from 1 in the order of the
file, and the preset subcircuit takes state=N and vpwr (the supply voltage).
"""

import argparse
import json
import re
import sys

TOP = "capo_null_cal"
SUBCKT = "capo_null_cal_gates"
# module port bit -> SPICE port name
PORT_MAP = {
    ("EN", 0): "EN",
    ("CLK", 0): "CLK",
    ("CMP", 0): "CMP",
    ("KEEP", 0): "KEEP",
    ("DONE", 0): "DONE",
    ("HALF", 0): "HALF",
    ("CAL", 0): "CAL",
    ("AMP", 0): "AMP",
    ("STROBE", 0): "STROBE",
    **{("TRIM", bit): f"TRIM{bit}" for bit in range(6)},
}
SUBCKT_PORTS = ["VPWR", "VGND", "EN", "CLK", "CMP", "KEEP",
                "TRIM5", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0",
                "HALF", "CAL", "AMP", "STROBE", "DONE"]
# internal nodes that benches read, each the Q of one register's flip-flop
PROBES = {"valid_q": "VALID"}
RAIL = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}

PRESET = SUBCKT + "_preset"
# storage nodes of the kit flip-flops that hold their state while CLK is low,
# each with its level for Q = 1: the slave latch of a rising-edge flip-flop,
# and both latches of a falling-edge one, whose slave is then open
STORAGE = {
    "sky130_fd_sc_hd__dfrtp_1": [("a_1108_47#", 1), ("a_1283_21#", 0)],
    "sky130_fd_sc_hd__dfstp_1": [("a_1032_413#", 1), ("a_1182_261#", 0)],
    "sky130_fd_sc_hd__dfrtn_1": [("a_761_289#", 1), ("a_543_47#", 0),
                                 ("a_1108_47#", 1), ("a_1283_21#", 0)],
    # synthesis builds a falling-edge flip-flop without a clear from this cell behind
    # a clock inverter, so both of its latches are set
    "sky130_fd_sc_hd__dfxtp_1": [("a_634_159#", 1), ("a_466_413#", 0),
                                 ("a_891_413#", 1), ("a_1059_315#", 0)],
}
# the clock gate's latch is open while CLK is low, so it follows its enable
OPEN_WHILE_CLOCK_LOW = {"sky130_fd_sc_hd__dlclkp_1"}
# flip-flops and latches of the kit; the dlygate and dlymetal cells are delays
SEQUENTIAL = re.compile(r"sky130_fd_sc_hd__(s?df|edf|s?dl(?!y))")


def read_kit(path):
    """Map cell name -> list of pins, from the .subckt lines (with + lines),
    give the set of cells whose subcircuit holds no device, and map each cell
    to the nodes of its devices."""
    orders = {}
    empty = set()
    nodes = {}
    cur = None
    header = False
    with open(path) as f:
        for line in f:
            if header and line.startswith("+"):
                orders[cur].extend(line[1:].split())
                continue
            header = False
            words = line.split()
            if line.lower().startswith(".subckt"):
                cur = words[1]
                orders[cur] = [w for w in words[2:] if "=" not in w]
                empty.add(cur)
                header = True
            elif line.lower().startswith(".ends"):
                cur = None
            elif cur is not None and words and words[0][0].upper() in "XMRCDQ":
                empty.discard(cur)
                nodes.setdefault(cur, set()).update([w for w in words[1:] if "=" not in w][:-1])
    return orders, empty, nodes


def sanitize(name):
    """Yosys net name -> plain SPICE node name."""
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name


def read_states(path):
    """State name -> {cell name: Q}, in the order of the file."""
    states = {}
    with open(path) as f:
        for number, line in enumerate(f, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 3 or words[2] not in ("0", "1"):
                sys.exit(f"{path}:{number}: expected 'STATE CELL 0|1', got '{line.strip()}'")
            state, cname, value = words
            cells = states.setdefault(state, {})
            if cname in cells:
                sys.exit(f"{path}:{number}: {cname} is given twice in state {state}")
            cells[cname] = int(value)
    if not states:
        sys.exit(f"{path} holds no state")
    return states


def preset_lines(module, labels, states, kit_nodes):
    """The .ic lines that set every flip-flop to its Q in the chosen state."""
    flops = {}
    for cname, cell in sorted(module["cells"].items()):
        ctype = cell["type"]
        if not SEQUENTIAL.match(ctype) or ctype in OPEN_WHILE_CLOCK_LOW:
            continue
        if ctype not in STORAGE:
            sys.exit(f"no storage nodes are known for {cname} of type {ctype}")
        flops[cname] = ctype
    for state, cells in states.items():
        missing = sorted(set(flops) - set(cells))
        unknown = sorted(set(cells) - set(flops))
        if missing or unknown:
            sys.exit(f"state {state}: no Q for {missing}, no flip-flop {unknown}")

    lines = ["* " + ", ".join(f"state {n} {name}" for n, name in enumerate(states, 1))]
    for cname, ctype in sorted(flops.items()):
        for node, level in STORAGE[ctype]:
            if node not in kit_nodes.get(ctype, ()):
                sys.exit(f"kit SPICE of {ctype} has no node {node}")
            high = [n for n, cells in enumerate(states.values(), 1) if cells[cname] == level]
            if not high:
                value = "0"
            elif len(high) == len(states):
                value = "{vpwr}"
            else:
                terms = " + ".join(f"(state == {n})" for n in high)
                value = "{vpwr * " + (terms if len(high) == 1 else f"({terms})") + "}"
            lines.append(f".ic v(X{labels[cname]}.{node})={value}")
    return lines


def probe_flops(module):
    """Internal node name -> the flip-flop of its register in PROBES, found by the cell
    name that the flow gives it or by the register's own net in plain synthesis."""
    probes = {}
    for register, node in PROBES.items():
        net = module["netnames"].get(register, {})
        public = [] if net.get("hide_name", 0) else net.get("bits", [])
        flops = sorted(name for name, cell in module["cells"].items()
                       if SEQUENTIAL.match(cell["type"]) and cell["type"] not in OPEN_WHILE_CLOCK_LOW
                       and (name.startswith(register + "$") or cell["connections"].get("Q") == public))
        if len(flops) != 1:
            sys.exit(f"expected one flip-flop of {register}, found {flops}")
        probes[node] = flops[0]
    return probes


def main():
    parser = argparse.ArgumentParser(usage=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("kit")
    parser.add_argument("out")
    parser.add_argument("--states")
    args = parser.parse_args()
    json_path, kit_path, out_path = args.netlist, args.kit, args.out
    module = json.load(open(json_path))["modules"][TOP]
    orders, empty, kit_nodes = read_kit(kit_path)
    states = read_states(args.states) if args.states else None

    # net naming: port names first, then probes, then public Yosys names, then n<bit>
    names = {}
    for port, info in module["ports"].items():
        for index, bit in enumerate(info["bits"]):
            key = (port, index)
            if key not in PORT_MAP:
                sys.exit(f"unexpected port bit {port}[{index}]")
            if bit in names:
                sys.exit(f"ports {names[bit]} and {PORT_MAP[key]} share one net")
            names[bit] = PORT_MAP[key]
    missing = sorted(set(PORT_MAP.values()) - set(names.values()))
    if missing:
        sys.exit(f"the netlist has no port for {', '.join(missing)}")
    for node, cname in probe_flops(module).items():
        bit = module["cells"][cname]["connections"]["Q"][0]
        if bit in names:
            sys.exit(f"probe {node} is the net of {names[bit]}")
        names[bit] = node
    used = set(names.values()) | set(RAIL.values())
    for net, info in sorted(module["netnames"].items()):
        if info.get("hide_name", 0):
            continue
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            base = sanitize(net) + (f"_{index}" if len(info["bits"]) > 1 else "")
            name = base
            while name in used:
                name += "_"
            names[bit] = name
            used.add(name)

    def node(bit):
        if bit == "0":
            return "VGND"
        if bit == "1":
            return "VPWR"
        if isinstance(bit, str):
            sys.exit(f"undefined constant '{bit}' in the netlist")
        return names.setdefault(bit, f"n{bit}")

    lines = []
    labels = {}
    counts = {}
    for index, (cname, cell) in enumerate(sorted(module["cells"].items())):
        ctype = cell["type"]
        if not ctype.startswith("sky130_fd_sc_hd__"):
            sys.exit(f"cell {cname} of type {ctype} is not a kit cell")
        if ctype not in orders:
            sys.exit(f"kit SPICE has no subcircuit {ctype}")
        if ctype in empty:
            continue
        conns = cell["connections"]
        pins = []
        for pin in orders[ctype]:
            if pin in RAIL:
                pins.append(RAIL[pin])
            elif pin in conns:
                bits = conns[pin]
                if len(bits) != 1:
                    sys.exit(f"{cname}.{pin} is not one bit")
                pins.append(node(bits[0]))
            else:
                # Unconnected output pin (e.g. the unused side of conb_1).
                pins.append(f"nc_{index}_{pin}")
        extra = set(conns) - set(orders[ctype])
        if extra:
            sys.exit(f"{cname}: pins {sorted(extra)} not in the kit subcircuit")
        label = sanitize(cname) if not cell.get("hide_name", 0) else f"c{index}"
        lines.append(f"X{label} {' '.join(pins)} {ctype}")
        labels[cname] = label
        counts[ctype] = counts.get(ctype, 0) + 1
    presets = preset_lines(module, labels, states, kit_nodes) if states else []

    with open(out_path, "w") as f:
        f.write(f"* Generated by scripts/netlist_to_spice.py from {json_path}, "
                "a gate netlist of rtl/capo_null_cal.sv; do not edit.\n")
        f.write("* Kit cells sky130_fd_sc_hd (pin order of the kit SPICE); "
                f"{sum(counts.values())} cells:\n")
        for ctype in sorted(counts):
            f.write(f"*   {counts[ctype]:3d} {ctype}\n")
        f.write(f".subckt {SUBCKT} {' '.join(SUBCKT_PORTS)}\n")
        f.write("\n".join(lines) + "\n")
        f.write(f".ends {SUBCKT}\n")
        if presets:
            f.write(f"\n* the same cells, preset from {args.states}\n")
            f.write(f".subckt {PRESET} {' '.join(SUBCKT_PORTS)} params: state=0 vpwr=0\n")
            f.write("\n".join(lines + presets) + "\n")
            f.write(f".ends {PRESET}\n")


if __name__ == "__main__":
    main()
