#!/usr/bin/env python3
"""Write a gate netlist of capo_null_cal as a SPICE subcircuit.

Usage:
    netlist_to_spice.py NETLIST.json KIT_CELLS.spice OUT.spice

NETLIST.json is the Yosys JSON of module capo_null_cal mapped to
sky130_fd_sc_hd cells, from the plain synthesis or from the placed and routed
netlist of the OpenROAD flow. KIT_CELLS.spice is the kit's sky130_fd_sc_hd.spice,
read for the pin order of each cell subcircuit and for the cells that hold no
device (fill and tap), which are left out. The output holds
.subckt capo_null_cal_gates with the port list below; each kit cell gets its
pins in the kit's order, VPB on VPWR and VNB on VGND. Constant nets (none are
expected after hilomap) go to the rails. Node names are plain SPICE names.
"""

import json
import re
import sys

TOP = "capo_null_cal"
SUBCKT = "capo_null_cal_gates"
# Module port bit -> SPICE port name.
PORT_MAP = {
    ("pins_in", 2): "EN",
    ("pins_in", 1): "CLK",
    ("pins_in", 0): "CMP",
    ("pins_out", 10): "DONE",
    ("pins_out", 9): "HALF",
    ("pins_out", 8): "CAL",
    ("pins_out", 7): "AMP",
    ("pins_out", 6): "STROBE",
    ("pins_out", 5): "TRIM5",
    ("pins_out", 4): "TRIM4",
    ("pins_out", 3): "TRIM3",
    ("pins_out", 2): "TRIM2",
    ("pins_out", 1): "TRIM1",
    ("pins_out", 0): "TRIM0",
}
SUBCKT_PORTS = ["VPWR", "VGND", "EN", "CLK", "CMP",
                "TRIM5", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0",
                "HALF", "CAL", "AMP", "STROBE", "DONE"]
RAIL = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}


def kit_pin_orders(path):
    """Map cell name -> list of pins, from the .subckt lines (with + lines),
    and give the set of cells whose subcircuit holds no device."""
    orders = {}
    empty = set()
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
    return orders, empty


def sanitize(name):
    """Yosys net name -> plain SPICE node name."""
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    json_path, kit_path, out_path = sys.argv[1:]
    module = json.load(open(json_path))["modules"][TOP]
    orders, empty = kit_pin_orders(kit_path)

    # Net naming: port names first, then public Yosys names, then n<bit>.
    names = {}
    for port, info in module["ports"].items():
        for index, bit in enumerate(info["bits"]):
            key = (port, index)
            if key not in PORT_MAP:
                sys.exit(f"unexpected port bit {port}[{index}]")
            if bit in names:
                sys.exit(f"ports {names[bit]} and {PORT_MAP[key]} share one net")
            names[bit] = PORT_MAP[key]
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
        counts[ctype] = counts.get(ctype, 0) + 1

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


if __name__ == "__main__":
    main()
