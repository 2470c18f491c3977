#!/usr/bin/env python3
"""Write gm/ID design tables for the SKY130 1.8 V MOSFETs from an ngspice dc sweep."""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

# name, polarity, lengths (um), drain-source voltages (V)
DEVICES = [
    ("sky130_fd_pr__nfet_01v8", "n", (0.15, 0.5, 1, 2, 4, 8), (0.9,)),
    ("sky130_fd_pr__pfet_01v8", "p", (0.15, 0.5, 1, 2, 4, 8), (0.9,)),
    ("sky130_fd_pr__nfet_01v8_lvt", "n", (0.15, 0.5, 1, 2, 4, 8), (0.9, 0.3)),
    # the kit bins pfet_01v8_lvt from L = 0.35 um up
    ("sky130_fd_pr__pfet_01v8_lvt", "p", (0.35, 0.5, 1, 2, 4, 8), (0.9, 0.3)),
]
GM_ID = (6, 8, 10, 12, 14, 16, 18, 20)
WIDTH = 10.0
VGS_STOP = 1.8
VGS_STEP = 0.005
CORNER = "tt"
TEMP = 27
QUANTITIES = ("vgs", "id_w", "gain", "ft")
OP_PARAMS = ("gm", "gds", "cgg")


class TableError(Exception):
    pass


def short_name(device):
    return device.replace("sky130_fd_pr__", "")


def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set")
    lib = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise TableError(f"model library not found: {lib}")
    return lib


def instances():
    """One (device, polarity, L, VDS, tag) entry for every transistor in the deck."""
    points = []
    for device, polarity, lengths, drains in DEVICES:
        for vds in drains:
            for length in lengths:
                tag = f"{polarity}{len(points)}"
                points.append((device, polarity, length, vds, tag))
    return points


def build_deck(lib, points, data_file):
    area = 0.29 * WIDTH
    perimeter = 2 * (WIDTH + 0.29)
    lines = [
        "gm/ID characterization",
        f".lib {lib} {CORNER}",
        f".option temp={TEMP}",
        "vgn gn 0 0",
        "egp gp 0 gn 0 -1",
    ]
    columns = []
    for device, polarity, length, vds, tag in points:
        sign = 1 if polarity == "n" else -1
        lines.append(f"vd{tag} d{tag} 0 {sign * vds}")
        lines.append(
            f"x{tag} d{tag} g{polarity} 0 0 {device} w={WIDTH} l={length} nf=1 "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
        )
        columns.append(f"i(vd{tag})")
        inner = f"@m.x{tag}.m{device}"
        columns.extend(f"{inner}[{name}]" for name in OP_PARAMS)
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(columns),
        f"dc vgn 0 {VGS_STOP} {VGS_STEP}",
        f"wrdata {data_file} " + " ".join(columns),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", len(columns)


def read_wrdata(path, columns):
    """Read a wrdata file with one scale column and `columns` vectors; reject anything odd."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"ngspice wrote no data file {path}")
    rows = path.read_text().strip().splitlines()
    if len(rows) < 3:
        raise TableError(f"{path} holds no sweep")
    header = rows[0].split()
    if len(header) != columns + 1:
        raise TableError(f"{path} has {len(header)} columns, expected {columns + 1}")
    try:
        data = np.array([[float(value) for value in row.split()] for row in rows[1:]])
    except ValueError as error:
        raise TableError(f"{path} is garbled: {error}") from None
    if data.ndim != 2 or data.shape[1] != columns + 1:
        raise TableError(f"{path} has ragged rows")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path} contains NaN or infinite values")
    return data


def at_gm_id(vgs, drain_current, gm, gds, cgg, width, targets=GM_ID):
    """Interpolate |VGS|, ID/W (uA/um), gm/gds and fT (GHz) at each gm/ID target."""
    vgs = np.abs(np.asarray(vgs, float))
    current = np.abs(np.asarray(drain_current, float))
    gm = np.asarray(gm, float)
    gds = np.asarray(gds, float)
    cgg = np.asarray(cgg, float)
    if np.any(current <= 0) or np.any(gds <= 0) or np.any(cgg <= 0):
        raise TableError("non-positive current, gds or cgg in sweep")

    gm_id = gm / current
    values = {
        "vgs": vgs,
        "id_w": current / width * 1e6,
        "gain": gm / gds,
        "ft": gm / (2 * math.pi * cgg) * 1e-9,
    }
    result = {}
    for target in targets:
        # take the falling crossing at the highest VGS, because short pfets
        # show a hump in gm/ID and cross some targets more than once
        falling = np.nonzero((gm_id[:-1] >= target) & (gm_id[1:] < target))[0]
        if falling.size == 0:
            result[target] = {name: math.nan for name in QUANTITIES}
            continue
        k = falling[-1]
        fraction = (gm_id[k] - target) / (gm_id[k] - gm_id[k + 1])
        result[target] = {
            name: float(series[k] + fraction * (series[k + 1] - series[k]))
            for name, series in values.items()
        }
    return result


def run_ngspice(deck, workdir):
    ngspice = os.environ.get("NGSPICE", "ngspice")
    deck_file = workdir / "gmid.sp"
    deck_file.write_text(deck)
    try:
        run = subprocess.run(
            [ngspice, "-b", deck_file.name],
            cwd=workdir,
            capture_output=True,
            text=True,
            timeout=300,
        )
    except (OSError, subprocess.TimeoutExpired) as error:
        raise TableError(f"ngspice did not run: {error}") from None
    (workdir / "gmid.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise TableError(f"ngspice exited with {run.returncode}, see {workdir / 'gmid.log'}")
    for line in (run.stdout + run.stderr).splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered:
            raise TableError(f"ngspice reported: {line.strip()}")


def characterize(outdir):
    lib = model_library()
    points = instances()
    data_file = "gmid.dat"
    deck, columns = build_deck(lib, points, data_file)
    outdir.mkdir(parents=True, exist_ok=True)
    (outdir / data_file).unlink(missing_ok=True)
    run_ngspice(deck, outdir)
    data = read_wrdata(outdir / data_file, columns)

    vgs = data[:, 0]
    tables = {}
    for index, (device, polarity, length, vds, tag) in enumerate(points):
        start = 1 + index * (1 + len(OP_PARAMS))
        current, gm, gds, cgg = (data[:, start + k] for k in range(4))
        try:
            table = at_gm_id(vgs, current, gm, gds, cgg, WIDTH)
        except TableError as error:
            raise TableError(f"{device} L={length} VDS={vds}: {error}") from None
        tables.setdefault(device, []).append((length, vds, table))
    return tables


def write_csv(tables, outdir):
    for device, rows in tables.items():
        lines = ["device,l_um,vds_v,gm_id,vgs_v,id_w_ua_um,gain,ft_ghz"]
        for length, vds, table in rows:
            for target, point in table.items():
                fields = [f"{point[name]:.4g}" if not math.isnan(point[name]) else "" for name in QUANTITIES]
                lines.append(f"{device},{length},{vds},{target}," + ",".join(fields))
        (outdir / f"{short_name(device)}.csv").write_text("\n".join(lines) + "\n")


def cell(point):
    if math.isnan(point["vgs"]):
        return "-"
    return f"{point['vgs']:.2f} / {point['id_w']:.3g} / {point['gain']:.0f} / {point['ft']:.2g}"


def write_markdown(tables, path):
    lines = [
        "<!-- generated by scripts/gmid_tables.py, do not edit -->",
        "# gm/ID tables",
        "",
        f"The tables give the SKY130 1.8 V transistors at the {CORNER} corner and {TEMP} C, "
        f"swept in VGS with W = {WIDTH:g} um, nf = 1 and the body on the source. "
        "Each cell reads |VGS| (V) / ID/W (uA/um) / gm/gds / fT (GHz), "
        "where fT is gm/(2 pi Cgg). A dash marks a gm/ID that the device does not reach. "
        "Where gm/ID is not monotonic in VGS (pfet_01v8), the cell is taken "
        "at the highest VGS that gives that gm/ID.",
        "",
    ]
    for device, rows in tables.items():
        lines += [f"## {short_name(device)}", ""]
        lines.append("| L (um) | \\|VDS\\| (V) | " + " | ".join(f"gm/ID {g}" for g in GM_ID) + " |")
        lines.append("|" + "---|" * (2 + len(GM_ID)))
        for length, vds, table in rows:
            lines.append(f"| {length:g} | {vds:g} | " + " | ".join(cell(table[g]) for g in GM_ID) + " |")
        lines.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--outdir", default="build/tables", type=Path)
    parser.add_argument("--doc", default="doc/gmid_tables.md", type=Path)
    args = parser.parse_args(argv)
    try:
        tables = characterize(args.outdir)
    except TableError as error:
        print(f"gmid_tables: {error}", file=sys.stderr)
        return 1
    write_csv(tables, args.outdir)
    write_markdown(tables, args.doc)
    return 0


if __name__ == "__main__":
    sys.exit(main())
