"""Readers of what `signoff sim` leaves behind: spec/values.csv, spec/table.md and its printed figures."""

import csv
import math
import pathlib
import re
import subprocess
import tomllib

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+)=({NUMBER})(?:\.\.({NUMBER}))?(?:\(sigma {NUMBER}\))?$")
FIGURE_LINE = re.compile(rf"\s*(\w+)\s*=\s*({NUMBER})\s*")


class ResultError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ResultError(f"{where}: {text!r} is not a number")
    if not math.isfinite(value):
        raise ResultError(f"{where}: {text!r} is not finite")
    return value


def read_values(path):
    """Rows of values.csv as (row, where, value, unit)."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ResultError(f"cannot read {path}: {error}")
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise ResultError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")
    rows = []
    for line_number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(VALUES_HEADER):
            raise ResultError(f"{path} line {line_number} has {len(fields)} fields, not {len(VALUES_HEADER)}")
        row, where, value, unit, _ = fields
        if not row or not where:
            raise ResultError(f"{path} line {line_number} has no row or no place")
        rows.append((row, where, number(value, f"{path} line {line_number}"), unit))
    return rows


def read_statuses(path):
    """Status of each row in table.md, by the row's words."""
    path = pathlib.Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ResultError(f"cannot read {path}: {error}")

    def cells(line):
        if not (line.startswith("|") and line.endswith("|")):
            raise ResultError(f"{path}: {line!r} is not a table line")
        return [cell.strip() for cell in line[1:-1].split("|")]

    if len(lines) < 2 or cells(lines[0]) != TABLE_HEADER:
        raise ResultError(f"{path} does not start with the table header")
    statuses = {}
    for line in lines[2:]:
        fields = cells(line)
        if len(fields) != len(TABLE_HEADER):
            raise ResultError(f"{path}: {line!r} has {len(fields)} cells, not {len(TABLE_HEADER)}")
        statuses[fields[0]] = {"limit": fields[1], "status": fields[7]}
    return statuses


def read_printed(text, bench):
    """Figures that signoff printed for each run of bench, by place; a run that printed an error gets a string."""
    runs = {}
    for line in text.splitlines():
        if not line.startswith(bench + " ") or ": " not in line:
            continue
        where, rest = line[len(bench) + 1:].split(": ", 1)
        figures = {}
        for item in rest.split(", "):
            match = FIGURE.match(item.strip())
            if not match:
                figures = None
                break
            low = number(match.group(2), line)
            high = number(match.group(3), line) if match.group(3) else low
            figures[match.group(1)] = (low, high)
        runs[where] = figures if figures else rest.strip()
    return runs


def read_figures(text, where):
    """The last value of each line "name = number" that a bench printed; other lines are left alone."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.fullmatch(line)
        if match:
            figures[match.group(1)] = number(match.group(2), where)
    return figures


def read_post_log(path):
    """Lines "name = number" that the channel post-processor printed."""
    path = pathlib.Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ResultError(f"cannot read {path}: {error}")
    figures = {}
    for line in lines:
        match = re.fullmatch(rf"(\w+) = ({NUMBER})", line.strip())
        if not match:
            raise ResultError(f"{path}: {line!r} is not a figure")
        figures[match.group(1)] = number(match.group(2), str(path))
    if not figures:
        raise ResultError(f"{path} holds no figure")
    return figures


def read_corners(path):
    """Corners of a configuration or limits file, in the file's order."""
    try:
        with open(path, "rb") as handle:
            corners = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultError(f"cannot read {path}: {error}")
    if not corners:
        raise ResultError(f"{path} defines no corner")
    return corners


def read_rows(path):
    """Rows of a limits file by name, with figure, limits, unit and words."""
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultError(f"cannot read {path}: {error}")
    return {row["name"]: row for row in limits.get("spec", [])}


def describe_run(root):
    commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True, text=True)
    if commit.returncode != 0:
        raise ResultError(f"git rev-parse failed: {commit.stderr.strip()}")
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=root,
                           capture_output=True, text=True)
    suffix = " with uncommitted changes" if dirty.stdout.strip() else ""
    return commit.stdout.strip() + suffix


def format_value(value):
    return f"{value:.5g}"
