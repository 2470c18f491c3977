#!/usr/bin/env python3
"""Datasheet of capo-null from a run of signoff/capo_null.toml and the model's yield record."""

import argparse
import dataclasses
import datetime
import fnmatch
import hashlib
import json
import os
import pathlib
import re
import subprocess
import sys
import textwrap
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import channel_post  # noqa: E402
import signoff_results as results  # noqa: E402
from model import yield_runs  # noqa: E402

NAME = "capo_null"
CONFIG = f"signoff/{NAME}.toml"
TYPICAL = "tt"
GAIN = 16
SOURCES = {"model": "model", "logic": "RTL and gate netlist in Icarus", "flow": "stock OpenROAD flow"}
DECK_SOURCE = "schematic with extracted core"
LOGIC_BENCHES = ("logic", "flow")
MODEL_FIGURES = ("wakeup_us", "wakeup_error_pct", "draws", "cal_yield_pct", "network_offset_sigma_mv",
                 "channel_offset_sigma_mv", "channel_offset_worst_mv")
PRINTED = (
    ("loop", "a0_db", "Open-loop gain over the output and common-mode ranges", "dB"),
    ("loop", "fc_mhz", "Loop crossover frequency", "MHz"),
    ("loop", "gbw_mhz", "Gain-bandwidth product, from the forward gain at 1 MHz", "MHz"),
    ("bias", "ibias_ua", "Bias current of one channel unit", "uA"),
    ("bias", "tail_ua", "Bias current, mean of the eight tail units", "uA"),
    ("channel", "second_done_us", "Enable to DONE", "us"),
    ("channel", "out_max_before_done_v", "Highest OUT between EN and DONE", "V"),
    ("channel", "out_min_before_done_v", "Lowest OUT between EN and DONE", "V"),
    ("trim", "trim_range_mv", "Trim range each way from the reset code, op-amp input-referred", "mV"),
)
SAMPLE_WHERE = re.compile(r"(.*) sample (\d+)")


class DatasheetError(Exception):
    pass


# reading

def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}")


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}")


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not TOML: {error}")


def log_figures(path, names=()):
    """Lines "name = number" of a bench's log, the last of each name, which must include every name in names."""
    figures = results.read_figures(read_text(path), str(path))
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path} prints no {', '.join(missing)}")
    return figures


def read_columns(path, count):
    """Numbers of a wrdata file, count of them on every line."""
    rows = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if len(rows) < 2:
        raise DatasheetError(f"{path} holds fewer than two lines")
    for number, row in enumerate(rows, 1):
        if len(row) != count:
            raise DatasheetError(f"{path} line {number} has {len(row)} columns, not {count}")
    try:
        table = numpy.array(rows, dtype=float)
    except ValueError:
        raise DatasheetError(f"{path} holds a field that is not a number")
    if not numpy.all(numpy.isfinite(table)):
        raise DatasheetError(f"{path} holds a value that is not finite")
    return table.T


def read_loop_sweep(path):
    frequency, loop_db, phase_frequency, loop_deg = read_columns(path, 4)
    if not numpy.allclose(frequency, phase_frequency, rtol=1e-9):
        raise DatasheetError(f"{path}: the two frequency columns differ")
    return frequency, loop_db, loop_deg


def read_pending(path):
    """Keys and reasons of the pending list, none when the list does not exist."""
    path = pathlib.Path(path)
    if not path.exists():
        return {}
    entries = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path} line {number} gives no reason")
        entries[parts[0]] = parts[1]
    return entries


def pending_reason(pending, check, item):
    for key, reason in pending.items():
        parts = key.split(":")
        if len(parts) < 2:
            continue
        if fnmatch.fnmatchcase(NAME, parts[0]) and parts[1] == check and (
                len(parts) == 2 or fnmatch.fnmatchcase(item, ":".join(parts[2:]))):
            return reason
    return None


def read_config(checkout):
    """Corners, benches and rows of the configuration and the files that it includes."""
    merged = {"corner": [], "bench": [], "spec": []}

    def load(path, seen):
        if path in seen:
            raise DatasheetError(f"{path} includes itself")
        data = read_toml(path)
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            load(checkout / include, seen | {path})
        for key in merged:
            merged[key] += data.get(key, [])

    load(checkout / CONFIG, frozenset())
    if not merged["corner"] or not merged["spec"]:
        raise DatasheetError(f"{checkout / CONFIG} and its includes give no corner or no row")
    return merged


def read_model_yield(path):
    text = read_text(path)
    lines = text.splitlines()
    heading = re.fullmatch(r"Generated by model/yield_runs\.py \(`make yield`\) on (\S+) from commit (.+)\.",
                           lines[0] if lines else "")
    draws = re.search(r" with (\d+) draws \(`([^`]+)`\)", text)
    if not heading or not draws:
        raise DatasheetError(f"{path} does not start like a record of make yield")
    words = {label: name for name, label in yield_runs.COLUMNS}
    table = {}
    header = None
    for line in lines:
        if not line.startswith("|") or line.startswith("|---"):
            continue
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if header is None:
            header = cells
            if header != ["Figure", *yield_runs.CORNERS]:
                raise DatasheetError(f"{path}: the table's header is {header}")
            continue
        if len(cells) != len(header) or cells[0] not in words:
            raise DatasheetError(f"{path}: {line!r} is not a line of the model's table")
        if "failed" in cells:
            raise DatasheetError(f"{path} records a failed model run ({line.strip()})")
        table[words[cells[0]]] = dict(zip(yield_runs.CORNERS, (results.number(cell, str(path)) for cell in cells[1:])))
    missing = [label for name, label in yield_runs.COLUMNS if name not in table]
    if missing:
        raise DatasheetError(f"{path} has no line for {', '.join(missing)}")
    return {"date": heading.group(1), "commit": heading.group(2), "draws": int(draws.group(1)),
            "command": draws.group(2), "figures": table}


def git(folder, *arguments):
    done = subprocess.run(["git", *arguments], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)} in {folder} failed: {done.stderr.strip()}")
    return done.stdout.strip()


# summaries

def margin(value, low=None, high=None):
    """Distance inside the nearer limit, negative outside."""
    margins = [value - low] if low is not None else []
    margins += [high - value] if high is not None else []
    if not margins:
        raise ValueError("a row without a limit has no worst value")
    return min(margins)


def worst(entries, low=None, high=None):
    """(where, value) with the least margin to the limits."""
    return min(entries, key=lambda entry: margin(entry[1], low, high))


def farthest(entries):
    """(where, value) farthest from zero."""
    return max(entries, key=lambda entry: abs(entry[1]))


def typical(entries):
    """The value at the typical corner's own point: the one entry there that is not a mismatch sample."""
    found = [value for where, value in entries if where.split()[0] == TYPICAL and "sample" not in where.split()]
    return found[0] if len(found) == 1 else None


def spread(entries, low=None, high=None):
    if not entries:
        raise ValueError("no values to summarise")
    values = [value for _, value in entries]
    summary = {"min": min(values), "typ": typical(entries), "max": max(values), "worst": None}
    if low is not None or high is not None:
        summary["worst"] = worst(entries, low, high)
    return summary


def distribution(entries):
    """Mean, sample sigma and the (where, value) farthest from zero."""
    values = numpy.array([value for _, value in entries], dtype=float)
    if values.size < 2:
        raise ValueError("a spread needs two values at least")
    return {"mean": float(values.mean()), "sigma": float(values.std(ddof=1)), "worst": farthest(entries)}


def cell(value):
    return "" if value is None else results.format_value(value)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(item) for item in row) + " |" for row in rows]
    return lines


def model_table(model, names):
    """Lines of the model's figures by corner, in the order of the yield record."""
    return table(("Figure (model)", *yield_runs.CORNERS),
                 [(words, *(cell(model[name][corner]) for corner in yield_runs.CORNERS))
                  for name, words in yield_runs.COLUMNS if name in names])


# the run

@dataclasses.dataclass
class Run:
    folder: pathlib.Path
    checkout: pathlib.Path
    commit: str
    date: str
    verdict: str
    report: dict
    config: dict
    values: list
    statuses: dict
    pending: dict

    @property
    def label(self):
        return f"`signoff run {CONFIG}` of {self.date} at commit {self.commit}"

    def bench_folder(self, bench, where):
        return self.folder / "spec" / bench / re.sub(r"[ =]", "_", where)

    def entries(self, row):
        return [(where, value) for name, where, value, _ in self.values if name == row]

    def unit(self, row):
        units = {unit for name, _, _, unit in self.values if name == row}
        return units.pop() if len(units) == 1 else self.rows[row].get("unit", "")

    @property
    def rows(self):
        return {row["name"]: row for row in self.config["spec"]}

    def bench_of(self, row):
        return self.rows[row]["figure"].split(".", 1)

    def source(self, bench):
        benches = {entry["name"]: entry for entry in self.config["bench"]}
        if bench in benches and "deck" in benches[bench]:
            return DECK_SOURCE
        return SOURCES.get(bench, f"{bench} command")

    def status(self, row):
        about = self.rows[row].get("about", row)
        if about not in self.statuses:
            raise DatasheetError(f"{self.folder}/spec/table.md has no line for row {row} ({about})")
        return self.statuses[about]

    def measured(self, row):
        """Whether the run has values for the row. A row that is met or missed must have them."""
        entries = self.entries(row)
        status = self.status(row)["status"]
        if not entries and not status.startswith("not measured"):
            raise DatasheetError(f"row {row} is {status!r} in table.md, but values.csv holds no value for it")
        return bool(entries)


def check_inputs(report, checkout, report_path):
    """The datasheet names the checkout's commit, so every committed input of the run must still be as it was."""
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise DatasheetError(f"{report_path} lists no inputs, so the run cannot be tied to a commit")
    changed = []
    for name, digest in inputs.items():
        if name.startswith("build/"):
            continue
        path = checkout / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    if changed:
        raise DatasheetError(f"{checkout} has changed since the run ({', '.join(changed)}), so its commit is not "
                             "the run's")


def open_run(folder):
    folder = pathlib.Path(folder).resolve()
    report_path = folder / "report.json"
    if not report_path.exists():
        raise DatasheetError(f"there is no {report_path}; run `signoff run {CONFIG}` first")
    report = read_json(report_path)
    verdict = report.get("verdict")
    if report.get("name") != NAME:
        raise DatasheetError(f"{report_path} is a run of {report.get('name')!r}, not of {NAME}")
    if verdict not in ("PASS", "OPEN", "FAIL"):
        raise DatasheetError(f"{report_path} gives the verdict {verdict!r}, not that of a whole run")
    if not isinstance(report.get("checks", {}).get("spec", {}).get("items"), list):
        raise DatasheetError(f"{report_path} has no spec check with items")
    checkout = pathlib.Path(git(folder, "rev-parse", "--show-toplevel"))
    check_inputs(report, checkout, report_path)
    date = datetime.date.fromtimestamp(report_path.stat().st_mtime).isoformat()
    return Run(folder=folder, checkout=checkout, commit=results.describe_run(folder), date=date,
               verdict=f"SIGNOFF {verdict}", report=report, config=read_config(checkout),
               values=results.read_values(folder / "spec/values.csv"),
               statuses=results.read_statuses(folder / "spec/table.md"),
               pending=read_pending(checkout / "signoff/pending"))


def row_summary(run, row):
    """Least, typical, greatest and worst of a row. Without a typical point the bench's own run at tt gives it."""
    limits = run.rows[row]
    summary = spread(run.entries(row), limits.get("min"), limits.get("max"))
    if summary["typ"] is None:
        bench, figure = run.bench_of(row)
        folder = run.bench_folder(bench, TYPICAL)
        if folder.exists():
            summary["typ"] = bench_figures(run, bench, TYPICAL, (figure,))[figure]
    return summary


def bench_figures(run, bench, where, names):
    folder = run.bench_folder(bench, where)
    for log in ("post.log", "command.log", "run.log"):
        if (folder / log).exists():
            return log_figures(folder / log, names)
    raise DatasheetError(f"{folder} holds no post.log, command.log or run.log")


def folder_corner(run, name):
    for corner in sorted((corner["name"] for corner in run.config["corner"]), key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            return corner
    raise DatasheetError(f"run folder {name} starts with no corner of the configuration")


def printed_spread(run, bench, figure):
    """A printed figure over every run of a bench that is not a mismatch sample."""
    root = run.folder / "spec" / bench
    if not root.exists():
        return None
    entries = [(folder.name, bench_figures(run, bench, folder.name, (figure,))[figure])
               for folder in sorted(root.iterdir()) if folder.is_dir() and "_sample_" not in folder.name]
    if not entries:
        raise DatasheetError(f"{root} holds no run")
    summary = spread(entries)
    summary["typ"] = dict(entries).get(TYPICAL)
    corners = {folder_corner(run, name) for name, _ in entries}
    summary["corners"] = sorted(corners, key=lambda corner: corner_order(run, corner))
    return summary


def offset_groups(run):
    """Trimmed and untrimmed offsets of every mismatch sample of the channel bench, by corner and point."""
    groups = {}
    for row, spec in run.rows.items():
        if spec["figure"] != "channel.offset_mv":
            continue
        for where, value in run.entries(row):
            match = SAMPLE_WHERE.fullmatch(where)
            if not match:
                continue
            figures = bench_figures(run, "channel", where, ("offset_mv", "offset_untrimmed_mv"))
            samples = groups.setdefault(match.group(1), {})
            samples[int(match.group(2))] = (figures["offset_untrimmed_mv"], figures["offset_mv"])
    if not groups:
        raise DatasheetError(f"{run.folder}/spec/values.csv holds no mismatch sample of the channel's offset")
    return groups


def corner_order(run, where):
    names = [corner["name"] for corner in run.config["corner"]]
    corner = where.split()[0]
    return (names.index(corner) if corner in names else len(names), where)


def offset_order(run, where, default_vdiff):
    corner, _, point = where.partition(" ")
    text = point_text(point, default_vdiff)
    try:
        return corner_order(run, corner), float(text), ""
    except ValueError:
        return corner_order(run, corner), float("inf"), text


def limit(run, row, side):
    value = run.rows.get(row, {}).get(side)
    if not isinstance(value, (int, float)):
        raise DatasheetError(f"the configuration gives row {row} no {side}")
    return value


def model_runs(run):
    """The model bench's figures at each corner that it ran at, or None when the run has no model bench."""
    rows = [row for row in run.rows if run.bench_of(row)[0] == "model"]
    wheres = sorted({where for row in rows for where, _ in run.entries(row)}, key=lambda w: corner_order(run, w))
    if not wheres:
        return None
    return {where: bench_figures(run, "model", where, MODEL_FIGURES) for where in wheres}


def core_layout(run):
    folder = run.folder.parent / "opamp_core"
    if not folder.exists():
        return None
    report_path = folder / "report.json"
    report = read_json(report_path)
    area = report.get("figures", {}).get("opamp_core.area_um2")
    checks = report.get("checks", {})
    if not isinstance(area, (int, float)) or "drc" not in checks or "lvs" not in checks:
        raise DatasheetError(f"{report_path} gives no area, DRC or LVS of opamp_core")
    return {"area": area, "verdict": report.get("verdict"), "drc": checks["drc"]["status"],
            "lvs": checks["lvs"]["status"], "commit": results.describe_run(folder),
            "date": datetime.date.fromtimestamp(report_path.stat().st_mtime).isoformat()}


def open_items(run):
    """Rows that are missed or not measured, the failed items of other checks, and the project's own pending keys."""
    items = []
    report_items = {item.get("name"): item for item in run.report["checks"]["spec"]["items"]}
    for row, spec in run.rows.items():
        status = run.status(row)["status"]
        if status.startswith("met"):
            continue
        reason = pending_reason(run.pending, "spec", row) or report_items.get(row, {}).get("text")
        items.append((spec.get("about", row), status, reason or "not on the pending list"))
    for check, result in run.report["checks"].items():
        if check == "spec" or result.get("status") in ("pass", "n/a"):
            continue
        for item in result.get("items", []):
            if item.get("status") != "pass":
                reason = pending_reason(run.pending, check, item.get("name", "")) or item.get("text", "")
                items.append((f"{check}: {item.get('name')}", item.get("status"), reason))
    for key, reason in run.pending.items():
        if ":" not in key:
            items.append((key, "listed as pending", reason))
    return items


# plots

def caption_line(figure, text):
    figure.text(0.01, 0.005, textwrap.fill(text, 120), fontsize=6, ha="left", va="bottom", color="0.3")


def save(figure, path):
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_calibration(path, table, caption):
    time = numpy.array(table["time"]) * 1e6
    vdd = max(table["v(en)"])
    bits = [numpy.array(table[f"v(xdut.trim{bit}_d)"]) > vdd / 2 for bit in range(5, -1, -1)]
    code = sum(2 ** (5 - index) * bit for index, bit in enumerate(bits))
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 4.8), height_ratios=[3, 2, 2])
    axes[0].plot(time, table["v(out)"], label="OUT", linewidth=0.8)
    axes[0].plot(time, table["v(ref)"], label="REF", linewidth=0.8, linestyle="--")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper left", fontsize=7)
    for level, name in enumerate(("en", "xdut.cal_d", "xdut.amp_d", "xdut.strobe_d")):
        axes[1].plot(time, 1.5 * (3 - level) + numpy.array(table[f"v({name})"]) / vdd, linewidth=0.6)
    axes[1].set_yticks([1.5 * (3 - level) + 0.5 for level in range(4)], ["EN", "CAL", "AMP", "STROBE"])
    axes[2].step(time, code, where="post", linewidth=0.8)
    axes[2].set_ylabel("TRIM")
    axes[2].set_ylim(-2, 65)
    axes[2].set_xlabel("time (us)")
    caption_line(figure, caption)
    save(figure, path)


def plot_offsets(path, groups, corners, limit, caption):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner, marker in zip(corners, "os^v<>"):
        samples = groups.get(corner)
        if samples:
            untrimmed, trimmed = zip(*samples.values())
            axes.plot(untrimmed, trimmed, marker, label=corner, markersize=4, fillstyle="none")
    for level in (-limit, limit):
        axes.axhline(level, color="0.5", linewidth=0.6, linestyle="--")
    axes.set_xlabel("before trim (mV)")
    axes.set_ylabel("after trim (mV)")
    axes.legend(fontsize=7)
    caption_line(figure, caption)
    save(figure, path)


def plot_gain(path, sweeps, limit_pct, caption):
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    for corner, (pins, gain) in sweeps.items():
        axes.plot(1e3 * pins, 100 * (gain / GAIN - 1), marker=".", linewidth=0.8, label=corner)
    for level in (-limit_pct, limit_pct):
        axes.axhline(level, color="0.5", linewidth=0.6, linestyle="--")
    axes.axvline(60, color="0.7", linewidth=0.6)
    axes.set_xlabel("voltage between the pins (mV)")
    axes.set_ylabel("gain error (%)")
    axes.legend(fontsize=7)
    caption_line(figure, caption)
    save(figure, path)


def plot_loop(path, sweeps, caption):
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4))
    for corner, (frequency, loop_db, loop_deg) in sweeps.items():
        axes[0].semilogx(frequency, loop_db, linewidth=0.8, label=corner)
        axes[1].semilogx(frequency, loop_deg, linewidth=0.8, label=corner)
    axes[0].axhline(0, color="0.5", linewidth=0.6)
    axes[1].axhline(-180, color="0.5", linewidth=0.6)
    axes[0].set_ylabel("loop gain (dB)")
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].legend(fontsize=7)
    caption_line(figure, caption)
    save(figure, path)


def plot_noise(path, frequency, density, limit, caption):
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    axes.loglog(frequency, density, linewidth=0.8)
    axes.plot([1e4], [limit], "x", color="0.3")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    caption_line(figure, caption)
    save(figure, path)


# the document

DIAGRAM = """\
```
 INP --Rs-- R1o --QP-- R1i --P----------------+--(+)\\
                 |            \\-- R2 || Cf -- REF      opamp ----+---- OUT (2 pF)
              S_sh (CAL)                 S_cm (AMP)   (-)/       |
                 |                              |      |         |
 INN --Rs-- R1o --QN-- R1i --FB--S_fb (!AMP)----+------M         |
                              \\-- R2 || Cf -----------------------+

 bias ----------> op-amp tail, second-stage load, trim DAC leg
 trim DAC ------> first-stage nodes X and Y (TRIM[5:0], HALF)
 latch ---------> StrongARM compares OUT with REF, SR latch holds CMP
 logic (5 MHz) -> EN, CLK, CMP in; TRIM, HALF, CAL, AMP, STROBE, DONE out
```"""

BLOCKS = [
    ("Bias", "Beta multiplier with res_high_po, a 1:8 pair and a mirror sized against mismatch, a start-up branch "
             "and power-down clamps"),
    ("Op-amp", "pfet_01v8_lvt input pair with its n-well on the common source, folded into nfet_01v8_lvt cascodes "
               "over an nfet_01v8_lvt mirror, nfet_01v8_lvt common-source second stage, Miller capacitor "
               "(cap_mim_m3_1) with a res_high_po nulling resistor, anti-windup clamp for the search"),
    ("Trim DAC", "6-bit binary current DAC into the first-stage nodes X and Y, and a centring cell of half a step"),
    ("Latch", "PMOS-input StrongARM with an SR latch that is reset while EN is low"),
    ("Switches", "nfet switches S_sh, S_fb and S_cm with their drivers and non-overlap, and a dummy on M against "
                 "S_fb's charge"),
    ("Network", "res_high_po units of about 4 kOhm, R2/R1 exactly 16 in units, a feed-forward capacitor across "
                "each R2"),
    ("Logic", "Enable synchroniser, kit clock gate (sky130_fd_sc_hd__dlclkp), wait counter and SAR sequencer"),
]

PINS = [
    ("VDD, VSS", "supply", "Single supply"),
    ("INP, INN", "in", "Channel inputs"),
    ("REF", "in", "Output reference and latch threshold"),
    ("OUT", "out", "REF + 16 (INP - INN) into 2 pF once DONE is high. Before DONE it swings over the range "
                   "that the characteristics give"),
    ("EN", "in", "High runs the channel. Low powers it down and clears the logic. Must be low while VDD ramps"),
    ("CLK", "in", "Logic clock"),
    ("DONE", "out", "High once the trim is applied"),
]

CONDITIONS = [
    ("Supply, VDD", "1.71", "1.8", "1.89", "V"),
    ("Temperature", "-20", "27", "110", "C"),
    ("Input common mode", "0.3", "0.4", "0.5", "V"),
    ("Input difference, INP - INN", "0", "", "60", "mV"),
    ("REF", "", "0.2", "", "V"),
    ("CLK frequency", "", "5", "", "MHz"),
    ("Load on OUT", "", "2", "", "pF"),
    ("Source resistance of each input", "", "1", "", "kOhm"),
]

STATES = [
    ("Reset (EN low)", "", "0", "0", "0", "100000, 0"),
    ("Wait", "4", "1", "0", "0", "100000, 0"),
    ("Bit k settle", "1", "1", "0", "0", "trial, 0"),
    ("Bit k amplify", "1", "1", "1", "0", "trial, 0"),
    ("Bit k decide", "1", "1", "1, then 0 at the falling edge", "1", "trial, 0"),
    ("Done", "", "0", "0", "0", "result, 1"),
]

BUDGET = [
    ("EN synchroniser, clock gate and clock phase", "0.6"),
    ("Wait for the bias, four cycles", "0.8"),
    ("Six bits of three cycles", "3.6"),
    ("Hand-over, slew and settling to 0.2 %", "0.4"),
    ("Total", "5.4"),
]


def point_text(point, default_vdiff):
    if not point:
        return f"{1e3 * default_vdiff:g}"
    match = re.fullmatch(r"vdiff=([-+.\deE]+)", point)
    return f"{1e3 * float(match.group(1)):g}" if match else point


def render(run, data, figures_folder, model_record):
    corners = [corner["name"] for corner in run.config["corner"]]
    relative = figures_folder.name
    where_run = run.folder.relative_to(ROOT) if run.folder.is_relative_to(ROOT) else run.folder
    lines = [f"Generated by scripts/datasheet.py (`make datasheet`) from the run of `signoff run {CONFIG}` in "
             f"{where_run} on {run.date}, commit {run.commit}, verdict {run.verdict}.", "",
             "# capo-null", "",
             "capo-null is a gain-16 difference amplifier in SKY130 for the thermal-diode sense channels of a large "
             "digital die. At each enable it trims the offset of its own op-amp with a 6-bit successive-approximation "
             "search, then settles to REF + 16 (INP - INN) into 2 pF. Because it is ready again within microseconds "
             "of enable, the channel can sleep between samples.", "",
             "The Miller capacitor of the two-stage op-amp carries a series nulling resistor above 1/gm of the second "
             "stage, which places the zero in the left half plane. The compensation is sized for the gain-16 "
             "feedback factor rather than for unity gain, and a feed-forward capacitor across each R2 cancels the "
             "lag of the distributed R2 line at the loop crossover.", "", DIAGRAM, ""]
    lines += table(("Block", "Contents"), BLOCKS)

    lines += ["", "## Pins", ""]
    lines += table(("Pin", "Direction", "Function"), PINS)

    lines += ["", "## Operating conditions", ""]
    lines += table(("Parameter", "Min", "Typ", "Max", "Unit"), CONDITIONS)
    lines += ["", "Every figure in this datasheet is simulated at the sign-off corners below, with each input driven "
              "from its own 1 kOhm source.", ""]
    lines += table(("Corner", "Transistors", "Resistors and capacitors", "VDD (V)", "Temperature (C)",
                    "Input common mode (V)"),
                   [(corner["name"], corner["process"], corner.get("res", "typical"), corner["vdd"], corner["temp"],
                     corner.get("params", {}).get("vcm", "")) for corner in run.config["corner"]])

    lines += ["", "## Electrical characteristics", "",
              f"The figures come from {run.label}. The op-amp core is simulated from its extracted layout in every "
              "bench and the other blocks from their schematics with junction areas and estimated wire loads, which "
              "the table calls schematic with extracted core. Min and max span the corners, mismatch samples and "
              "points of each row. Typ is the value at tt, at the row's own point where it has one there and "
              "otherwise with the bench's own inputs. A blank typ means that the row is judged at other corners "
              "only. The input noise is an estimate from .noise, because ngspice "
              "has no periodic noise analysis.", ""]
    rows = []
    for row, summary in data["characteristics"]:
        spec = run.rows[row]
        status = run.status(row)
        worst_entry = summary["worst"]
        rows.append((spec.get("about", row), cell(summary["min"]), cell(summary["typ"]), cell(summary["max"]),
                     run.unit(row), status["limit"],
                     f"{cell(worst_entry[1])} at {worst_entry[0]}" if worst_entry else "",
                     run.source(run.bench_of(row)[0]), status["status"]))
    lines += table(("Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Worst", "Source", "Status"), rows)
    if data["printed"]:
        lines += ["", f"The benches print these figures beside the rows in the same run ({DECK_SOURCE}).", ""]
        lines += table(("Parameter", "Min", "Typ", "Max", "Unit", "Corners"),
                       [(words, cell(summary["min"]), cell(summary["typ"]), cell(summary["max"]), unit,
                         ", ".join(summary["corners"])) for words, unit, summary in data["printed"]])
    for key, title in (("gain", "Closed-loop gain error over the input range"),
                       ("loop", "Loop gain and phase of the gain-16 loop into 2 pF"),
                       ("noise", "Input noise spectrum at tt and 110 C")):
        lines += ["", f"![{title}]({relative}/{data['plots'][key][0]})", "", f"*{data['plots'][key][1]}*"]

    lines += ["", "## Op-amp offset", "",
              "The op-amp offset is V(M) - V(P) in the channel bench, referred to the op-amp input. Before trim it "
              "is read over the last 200 ns of the wait phase of the first enable, with the reset code 100000 "
              "applied, and after trim in normal mode after DONE. Each sample is a mismatch draw of every device "
              f"with a fixed seed, so a rerun repeats it. The samples come from {run.label} ({DECK_SOURCE}). "
              "The search's anti-windup clamp is on in the wait phase and lifts OUT when it falls well below REF, "
              "so at ff_hot the reading before trim falls short of the true offset once that is below about -1 mV. "
              "The model's table below gives the untrimmed offset read in normal mode.", ""]
    rows = []
    for where in sorted(data["offsets"], key=lambda w: offset_order(run, w, data["default_vdiff"])):
        samples = data["offsets"][where]
        before, after = (distribution([(number, pair[side]) for number, pair in sorted(samples.items())])
                         for side in (0, 1))
        corner, _, point = where.partition(" ")
        rows.append((corner, point_text(point, data["default_vdiff"]), len(samples),
                     *(cell(figures[key]) for figures in (before, after) for key in ("mean", "sigma")),
                     *(f"{cell(figures['worst'][1])} (sample {figures['worst'][0]})" for figures in (before, after))))
    lines += table(("Corner", "Source difference (mV)", "Samples", "Before trim, mean (mV)", "Sigma (mV)",
                    "After trim, mean (mV)", "Sigma (mV)", "Worst before trim (mV)", "Worst after trim (mV)"), rows)
    lines += ["", "Sigma is the sample standard deviation, and worst is the sample farthest from zero.", "",
              f"![Op-amp offset before and after trim]({relative}/{data['plots']['offsets'][0]})", "",
              f"*{data['plots']['offsets'][1]}*", "",
              f"The model draws {model_record['draws']} calibrations at each corner (`{model_record['command']}`, "
              f"{model_record['date']}, commit {model_record['commit']}). Its parameters come from block runs at "
              "the same corner, and its draws are the model's, not transistor runs. The untrimmed offset in "
              "that table comes from 24 mismatch samples of the channel in normal mode at the reset code (block "
              "runs on transistors), and the trimmed offset from the model's draws.", ""]
    model = model_record["figures"]
    lines += model_table(model, ("untrimmed_mean_mv", "untrimmed_sigma_mv", "trimmed_mean_mv", "trimmed_sigma_mv",
                                 "trimmed_worst_mv", "cal_yield_pct", "step_mv"))

    lines += ["", "## Channel offset after trim", "",
              "The search nulls the op-amp offset with the taps shorted and OUT at REF, so the mismatch of the "
              "network's units stays in the channel and is not trimmed. The channel offset below includes it and is "
              "referred to the input pins, as (OUT - REF)/16 with no voltage between them. It comes from the model "
              f"only, from the same record of {model_record['draws']} draws.", ""]
    lines += model_table(model, ("channel_offset_sigma_mv", "channel_offset_worst_mv"))
    if data["model"]:
        lines += ["", f"The model bench of {run.label} drew {cell(next(iter(data['model'].values()))['draws'])} "
                  "calibrations at each of its corners.", ""]
        lines += table(("Corner", "Network offset at the pins, sigma (mV)", "Channel offset, sigma (mV)",
                        "Channel offset, worst (mV)", "Calibration yield (%)"),
                       [(where, cell(figures["network_offset_sigma_mv"]), cell(figures["channel_offset_sigma_mv"]),
                         cell(figures["channel_offset_worst_mv"]), cell(figures["cal_yield_pct"]))
                        for where, figures in data["model"].items()])
    else:
        lines += ["", f"{run.label} has no model bench, so the model's figures of that run are not given."]

    lines += ["", "## Gain with the network's mismatch", "",
              "The gain row is judged on the nominal circuit. The model adds the network's ratio mismatch, drawn "
              "from the spread of 100 network samples at each corner, to the open-loop gain and the offset's "
              "common-mode slope of the block runs, and reads the incremental gain at 13 points over 0 to 60 mV "
              f"at the pins. The figures come from the same record of {model_record['draws']} draws.", ""]
    lines += model_table(model, ("gain_error_worst_pct", "gain_yield_pct"))

    lines += ["", "## Calibration", "",
              "EN passes through a two-flop synchroniser on the free-running CLK. The synchronised enable opens the "
              "kit clock gate for the rest of the logic and, while low, clears those flip-flops. After four wait "
              "cycles each bit takes three cycles. In the settle cycle S_sh shorts the taps and the loop closes "
              "through S_fb. In the amplify cycle S_fb opens and S_cm ties M to P, so the op-amp integrates its "
              "residual offset. In the decide cycle the latch compares OUT with REF while AMP falls at the falling "
              "clock edge, and a high CMP clears the trial bit. After bit 0 the centring cell turns on with DONE "
              "(HALF).", ""]
    lines += table(("State", "Cycles", "CAL", "AMP", "STROBE", "TRIM, HALF"), STATES)
    lines += ["", "The wake-up runs from EN to OUT within 0.2 % of its final value. Its budget is:", ""]
    lines += table(("Step", "Time (us)"), BUDGET)
    lines += ["", f"The channel bench enables 5 ns after a clock edge, which gives the longest wake-up. The "
              f"transistor figures come from {run.label} ({DECK_SOURCE}), and the model's from its bench in the "
              "same run.", ""]
    rows = []
    for corner in corners:
        channel = data["channel"].get(corner)
        model_run = (data["model"] or {}).get(corner)
        rows.append((corner, cell(channel["second_done_us"]) if channel else "not run",
                     cell(channel["wakeup_us"]) if channel else "not run",
                     cell(model_run["wakeup_us"]) if model_run else "not run",
                     cell(model_run["wakeup_error_pct"]) if model_run else "not run"))
    lines += table(("Corner", "Enable to DONE (us)", "Wake-up (us)", "Wake-up, model (us)",
                    "Model against transistors (%)"), rows)
    lines += ["", f"![Calibration and wake-up at tt]({relative}/{data['plots']['calibration'][0]})", "",
              f"*{data['plots']['calibration'][1]}*"]

    lines += ["", "## Power-down", "",
              "EN low powers the channel down. The bias start-up is off and its mirror gates are clamped to the "
              "rails, the SR latch is held at CMP = 0, and the clock gate stops the clock of the sequencer while "
              "the synchroniser keeps running. The power-down bench holds the logic as its gate-level netlist of "
              "kit cells, because d_cosim draws no supply current, and leaves the input sources out of the "
              f"current. The figures come from {run.label} ({DECK_SOURCE}).", ""]
    rows = []
    for corner in corners:
        channel = data["channel"].get(corner)
        sleep = data["powerdown"].get(corner)
        rows.append((corner, cell(channel["active_ua"]) if channel else "not run",
                     cell(sleep) if sleep is not None else "not run"))
    lines += table(("Corner", "Active supply current (uA)", "Power-down supply current (uA)"), rows)

    lines += ["", "## Logic", "",
              "The logic bench runs the RTL in Icarus around behavioural models of the op-amp and latch, with a case "
              "for every trim code, power-up with EN high and EN dropped in the middle of a search. The reset test "
              "runs on the RTL and on the Yosys netlist of kit cells and fails on any unknown output. The flow rows "
              f"come from the stock OpenROAD flow on sky130hd. The figures come from {run.label}.", ""]
    rows = []
    for row in data["logic_rows"]:
        status = run.status(row)
        entries = run.entries(row)
        value = ", ".join(cell(value) for _, value in entries) if entries else "not measured"
        rows.append((run.rows[row].get("about", row), value, run.unit(row), status["limit"],
                     run.source(run.bench_of(row)[0]), status["status"]))
    lines += table(("Row", "Value", "Unit", "Limit", "Source", "Status"), rows)

    lines += ["", "## Layout of the op-amp core", "",
              "The core holds the input pair and the mirror devices as common-centroid arrays with dummies, the Miller "
              "capacitor and the nulling resistor. Every bench simulates its extracted netlist.", "",
              f"![Op-amp core layout]({data['layout_image']})", "",
              f"*Op-amp core, drawn by `make layout`, plot as of commit {data['layout_commit']}.*", ""]
    core = data["core"]
    if core:
        lines += [f"The run of `signoff run signoff/opamp_core.toml` beside it ({core['date']}, commit "
                  f"{core['commit']}, verdict SIGNOFF {core['verdict']}) gives an area of "
                  f"{results.format_value(core['area'])} um2, DRC {core['drc']} and LVS {core['lvs']}."]
    else:
        lines += ["`signoff run signoff/opamp_core.toml` was not run beside this run, so the drawn area, DRC and "
                  "LVS of the core are not given here."]

    lines += ["", "## Not measured or unmet", "",
              f"These rows and parts are missed, not measured or pending in {run.label}, each with the reason that "
              "the pending list gives, or else what signoff printed.", ""]
    if data["open"]:
        lines += table(("Item", "Status", "Reason"), data["open"])
    else:
        lines += ["None."]
    return "\n".join(lines) + "\n"


def collect(run, out_folder):
    """Everything that the document needs, read and checked before anything is written."""
    data = {"characteristics": [], "printed": [], "logic_rows": []}
    for row in run.rows:
        bench, _ = run.bench_of(row)
        if bench in LOGIC_BENCHES:
            data["logic_rows"].append(row)
        elif run.measured(row):
            data["characteristics"].append((row, row_summary(run, row)))
    for row in data["logic_rows"]:
        run.measured(row)
    for bench, figure, words, unit in PRINTED:
        summary = printed_spread(run, bench, figure)
        if summary is not None:
            data["printed"].append((words, unit, summary))

    data["offsets"] = offset_groups(run)
    deck = read_text(run.checkout / "benches/channel.sp")
    default = re.search(r"(?im)^\.param\s.*\bvdiff=([\d.]+)", deck)
    if not default:
        raise DatasheetError(f"{run.checkout}/benches/channel.sp sets no vdiff")
    data["default_vdiff"] = float(default.group(1))

    corners = [corner["name"] for corner in run.config["corner"]]
    data["channel"] = {}
    data["powerdown"] = {}
    for corner in corners:
        if run.bench_folder("channel", corner).exists():
            data["channel"][corner] = bench_figures(run, "channel", corner,
                                                    ("wakeup_us", "second_done_us", "active_ua"))
        if run.bench_folder("powerdown", corner).exists():
            data["powerdown"][corner] = bench_figures(run, "powerdown", corner, ("supply_ua",))["supply_ua"]
    if TYPICAL not in data["channel"]:
        raise DatasheetError(f"{run.folder} holds no channel run at {TYPICAL}")
    data["model"] = model_runs(run)
    data["core"] = core_layout(run)
    data["open"] = open_items(run)

    layout_image = ROOT / "doc/opamp_core_layout.png"
    if not layout_image.exists():
        raise DatasheetError(f"{layout_image} does not exist; run make layout")
    data["layout_image"] = os.path.relpath(layout_image, out_folder.parent)
    layout_commit = git(ROOT, "log", "-1", "--format=%H", "--", "doc/opamp_core_layout.png")
    data["layout_commit"] = layout_commit[:12] or "uncommitted"

    # sweeps for the plots, read in full before any file is written
    waveform = channel_post.read_table(run.bench_folder("channel", TYPICAL) / "channel.txt")
    extra = [f"v(xdut.trim{bit}_d)" for bit in range(6)] + ["v(xdut.strobe_d)"]
    missing = [name for name in extra if name not in waveform]
    if missing:
        raise DatasheetError(f"the channel waveform at {TYPICAL} lacks {', '.join(missing)}")
    gain_sweeps, loop_sweeps = {}, {}
    for corner in corners:
        if run.bench_folder("dc", corner).exists():
            pins, gain = read_columns(run.bench_folder("dc", corner) / "gain_sweep.txt", 2)
            gain_sweeps[corner] = (pins, gain)
        if run.bench_folder("loop", corner).exists():
            loop_sweeps[corner] = read_loop_sweep(run.bench_folder("loop", corner) / "loop_sweep.txt")
    if not gain_sweeps or not loop_sweeps:
        raise DatasheetError(f"{run.folder} holds no dc or no loop run at a sign-off corner")
    noise_rows = [(where, value) for row, spec in run.rows.items() if spec["figure"] == "noise.en_nv"
                  for where, value in run.entries(row)]
    if len(noise_rows) != 1:
        raise DatasheetError(f"values.csv gives {len(noise_rows)} noise figures, not one")
    noise_where = noise_rows[0][0]
    frequency, density = read_columns(run.bench_folder("noise", noise_where) / "noise_spectrum.txt", 2)
    noise_limit = limit(run, "noise", "max")
    offset_limit = limit(run, "offset", "max")
    gain_limit = 100 * (limit(run, "gain", "max") / GAIN - 1)

    out_folder.mkdir(parents=True, exist_ok=True)
    made = f"signoff run of {run.date}, commit {run.commit}, {DECK_SOURCE}"
    plots = {
        "calibration": ("calibration_tt.png", "Calibration and wake-up at tt: OUT, EN, CAL, AMP, STROBE and the trim "
                        "code", "channel"),
        "offsets": ("offset_trim.png", "Op-amp offset of each mismatch sample before and after trim, by corner, "
                    f"with the limits of {cell(-offset_limit)} and {cell(offset_limit)} mV", "channel"),
        "gain": ("gain_error.png", "Incremental gain error against 16 over the voltage between the pins, op-amp "
                 f"trimmed at 0 mV, with the limits of {cell(gain_limit)} %", "dc"),
        "loop": ("loop_gain.png", "Loop gain and phase of the gain-16 loop into 2 pF at each corner", "loop"),
        "noise": ("input_noise.png", f"Input noise at the pins with the network at {noise_where}, estimated from "
                  f".noise, and the limit of {cell(noise_limit)} nV/rtHz at 10 kHz", "noise"),
    }
    stamps = {key: f"{bench} bench, {made}" for key, (_, _, bench) in plots.items()}
    plot_calibration(out_folder / plots["calibration"][0], waveform, stamps["calibration"])
    plot_offsets(out_folder / plots["offsets"][0], {where: samples for where, samples in data["offsets"].items()
                                                    if " " not in where}, corners, offset_limit, stamps["offsets"])
    plot_gain(out_folder / plots["gain"][0], gain_sweeps, gain_limit, stamps["gain"])
    plot_loop(out_folder / plots["loop"][0], loop_sweeps, stamps["loop"])
    plot_noise(out_folder / plots["noise"][0], frequency, density, noise_limit, stamps["noise"])
    data["plots"] = {key: (name, f"{words}. From the {bench} bench of the {made}.")
                     for key, (name, words, bench) in plots.items()}
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/capo_null", help="folder of the signoff run")
    parser.add_argument("--model-yield", default="doc/model_yield.md", help="record of make yield")
    parser.add_argument("--out", default="doc/datasheet.md")
    arguments = parser.parse_args(argv)
    out = ROOT / arguments.out
    try:
        run = open_run(ROOT / arguments.run)
        model_record = read_model_yield(ROOT / arguments.model_yield)
        data = collect(run, out.parent / out.stem)
        text = render(run, data, out.parent / out.stem, model_record)
    except (DatasheetError, results.ResultError, channel_post.BenchError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    print(f"datasheet: wrote {out} from {run.folder} ({run.verdict})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
