#!/usr/bin/env python3
import importlib.util
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "gmid_tables.py"

spec = importlib.util.spec_from_file_location("gmid_tables", SCRIPT)
gmid_tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gmid_tables)

failures = []


def run_script(scratch, environment):
    return subprocess.run(
        [sys.executable, str(SCRIPT), "--outdir", str(scratch / "out"), "--doc", str(scratch / "doc.md")],
        env=environment,
        capture_output=True,
        text=True,
    )


def check(name, condition, detail=""):
    if not condition:
        failures.append(f"{name} {detail}")
    print(f"{'ok  ' if condition else 'FAIL'} {name} {detail}")


def close(value, expected, tolerance=0.01):
    return abs(value - expected) <= tolerance * abs(expected)


# square law, ID = K VGS^2, so gm/ID = 2/VGS exactly
k_factor = 1e-4
width = 10.0
vgs = np.arange(0.05, 1.8, 0.001)
current = k_factor * vgs**2
gm = 2 * k_factor * vgs
gds = 0.05 * current
cgg = np.full_like(vgs, 1e-14)
expected = {
    "vgs": 0.2,
    "id_w": k_factor * 0.04 / width * 1e6,
    "gain": 40 / 0.2,
    "ft": 2 * k_factor * 0.2 / (2 * math.pi * 1e-14) * 1e-9,
}

point = gmid_tables.at_gm_id(vgs, current, gm, gds, cgg, width, targets=(10,))[10]
for name, value in expected.items():
    check(f"square law {name}", close(point[name], value), f"got {point[name]:.5g} want {value:.5g}")

# a pfet sweep reads the same, with negative gate voltage and drain current
point = gmid_tables.at_gm_id(-vgs, -current, gm, gds, cgg, width, targets=(10,))[10]
for name, value in expected.items():
    check(f"pmos signs {name}", close(point[name], value), f"got {point[name]:.5g} want {value:.5g}")

point = gmid_tables.at_gm_id(vgs, current, gm, gds, cgg, width, targets=(50,))[50]
check("unreached gm/ID is blank", math.isnan(point["vgs"]))

# hump in gm/ID, the crossing at the higher VGS must win
hump_gm_id = np.array([20.0, 14.0, 12.0, 13.0, 11.0, 9.0])
hump_vgs = np.array([0.1, 0.2, 0.3, 0.4, 0.5, 0.6])
point = gmid_tables.at_gm_id(hump_vgs, np.ones(6), hump_gm_id, np.ones(6), np.ones(6), 1.0, targets=(12.5,))[12.5]
check("hump takes higher crossing", close(point["vgs"], 0.425), f"got {point['vgs']:.4g}")

try:
    gmid_tables.at_gm_id(vgs, current * 0, gm, gds, cgg, width)
    check("zero current rejected", False)
except gmid_tables.TableError:
    check("zero current rejected", True)

# garbled ngspice output
with tempfile.TemporaryDirectory() as scratch:
    scratch = Path(scratch)
    cases = {
        "missing file": None,
        "empty file": "",
        "missing column": "v-sweep a b\n0 1 2\n1 1 2\n2 1 2\n",
        "nan value": "v-sweep a b c\n0 1 2 3\n1 nan 2 3\n2 1 2 3\n",
        "text value": "v-sweep a b c\n0 1 2 3\n1 x 2 3\n2 1 2 3\n",
        "ragged row": "v-sweep a b c\n0 1 2 3\n1 1 2\n2 1 2 3\n",
    }
    for name, text in cases.items():
        path = scratch / f"{name.replace(' ', '_')}.dat"
        if text is not None:
            path.write_text(text)
        try:
            gmid_tables.read_wrdata(path, 3)
            check(f"reject {name}", False)
        except gmid_tables.TableError:
            check(f"reject {name}", True)

    good = scratch / "good.dat"
    good.write_text("v-sweep a b c\n0 1 2 3\n1 1 2 3\n2 1 2 3\n")
    check("accept clean data", gmid_tables.read_wrdata(good, 3).shape == (3, 4))

    # an ngspice that exits cleanly but writes nothing must fail the script
    kit = scratch / "pdk" / "sky130A" / "libs.tech" / "combined"
    kit.mkdir(parents=True)
    (kit / "sky130.lib.spice").write_text("")
    environment = dict(os.environ, PDK_ROOT=str(scratch / "pdk"), NGSPICE="true")
    run = run_script(scratch, environment)
    check("silent ngspice fails", run.returncode != 0, run.stderr.strip())
    check("no doc on failure", not (scratch / "doc.md").exists())

    environment = dict(os.environ, NGSPICE="true")
    environment.pop("PDK_ROOT", None)
    run = run_script(scratch, environment)
    check("unset PDK_ROOT fails", run.returncode != 0, run.stderr.strip())

print(f"{len(failures)} failures")
sys.exit(1 if failures else 0)
