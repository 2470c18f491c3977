"""Figures of the routed logic from the stock OpenROAD flow, as name = number lines for signoff."""

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build/flow/results/sky130hd/capo_null_cal/base"
REPORTS = ROOT / "build/flow/reports/sky130hd/capo_null_cal/base"
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/constraint.sdc"
TIMING_SCRIPT = ROOT / "scripts/flow_timing.tcl"
CORNERS = ("slow", "fast")

GROUP = re.compile(r"^(max|min)_delay/(setup|hold) group \S+$")
ENDPOINT = re.compile(r"^\S+(?: \(\S+\))?\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
DERATE = re.compile(r"^derate (max|min) (\d+\.\d+) (\d+\.\d+)$")
ANTENNA = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")
DRC_LINES = (re.compile(r"^violation type: \S.*$"), re.compile(r"^srcs:.*$"),
             re.compile(r"^bbox = \(.*\) on Layer \S+$"))


class ReportError(Exception):
    pass


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}")


def drc_violations(text):
    """Violations in the detailed router's DRC report, which is empty when the routing is clean."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if not any(pattern.match(line) for pattern in DRC_LINES):
            raise ReportError(f"DRC report line {number} not understood: {line!r}")
        if line.startswith("violation type:"):
            count += 1
    if text.strip() and count == 0:
        raise ReportError("DRC report holds no violation entry")
    return count


def worst_slacks(text):
    """Worst setup (max) and hold (min) slack in ns over every path group of report_checks -format end."""
    worst = {}
    kind = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith(("max_delay", "min_delay")):
            group = GROUP.match(line)
            if group is None:
                raise ReportError(f"path group line not understood: {line!r}")
            kind = group.group(1)
            continue
        if not line.endswith(("(MET)", "(VIOLATED)")):
            continue
        endpoint = ENDPOINT.match(line)
        if endpoint is None or kind is None:
            raise ReportError(f"slack line not understood: {line!r}")
        slack = float(endpoint.group(3))
        if (slack < 0) != (endpoint.group(4) == "VIOLATED"):
            raise ReportError(f"slack and verdict disagree: {line!r}")
        worst[kind] = min(worst.get(kind, math.inf), slack)
    for kind in ("max", "min"):
        if kind not in worst:
            raise ReportError(f"no {kind} path in the timing report")
    return worst


def derate_percent(text):
    """The smaller of the late and early derate, from register spans timed with and without it."""
    spans = {}
    for line in text.splitlines():
        match = DERATE.match(line.strip())
        if match is None:
            continue
        if match.group(1) in spans:
            raise ReportError(f"derate {match.group(1)} reported twice")
        derated, plain = float(match.group(2)), float(match.group(3))
        # six decimals of a span shorter than this would blur the second decimal of the derate
        if plain < 0.01:
            raise ReportError(f"derate span too short to read: {line!r}")
        spans[match.group(1)] = derated / plain
    if set(spans) != {"max", "min"}:
        raise ReportError("derate spans missing from the timing report")
    return min((spans["max"] - 1) * 100, (1 - spans["min"]) * 100)


def antenna_violations(text):
    counts = [int(match.group(1)) for match in map(ANTENNA.match, text.splitlines()) if match]
    if len(counts) != 1:
        raise ReportError(f"expected one antenna count, found {len(counts)}")
    return counts[0]


def tool_problems(text):
    return [line for line in text.splitlines()
            if line.startswith(("[ERROR", "Error", "[WARNING STA-"))]


def corner_liberty(corner):
    """Liberty of one corner, as the flow's own config expands it."""
    rule = f"print:\n\t@echo $({corner.upper()}_LIB_FILES)\n"
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PROJECT_ROOT=str(ROOT))
    finished = subprocess.run(["make", "-s", "--no-print-directory", "-f", str(CONFIG), "-f", "-", "print"],
                              input=rule, capture_output=True, text=True, env=environment, cwd=ROOT)
    files = finished.stdout.split()
    if finished.returncode != 0 or len(files) != 1:
        raise ReportError(f"no single {corner} Liberty in {CONFIG}: {finished.stdout}{finished.stderr}")
    if not pathlib.Path(files[0]).is_file():
        raise ReportError(f"missing Liberty {files[0]}")
    return files[0]


def time_corner(corner, openroad, folder):
    environment = dict(os.environ, FLOW_ODB=str(RESULTS / "6_final.odb"), FLOW_SPEF=str(RESULTS / "6_final.spef"),
                       FLOW_SDC=str(SDC), FLOW_LIBERTY=corner_liberty(corner))
    finished = subprocess.run([openroad, "-exit", "-no_init", "-threads", "1", str(TIMING_SCRIPT)],
                              capture_output=True, text=True, env=environment, cwd=ROOT)
    log = finished.stdout + finished.stderr
    (folder / f"timing_{corner}.log").write_text(log)
    if finished.returncode != 0:
        raise ReportError(f"openroad exited {finished.returncode} at the {corner} corner")
    problems = tool_problems(log)
    if problems:
        raise ReportError(f"openroad at the {corner} corner: {problems[0]}")
    return log


def main():
    openroad = shutil.which("openroad")
    if openroad is None:
        raise ReportError("openroad is not on PATH")
    for path in (RESULTS / "6_final.odb", RESULTS / "6_final.spef", SDC, TIMING_SCRIPT):
        if not path.is_file():
            raise ReportError(f"missing {path}; run make flow")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow/figures"))
    folder.mkdir(parents=True, exist_ok=True)

    violations = drc_violations(read(REPORTS / "5_route_drc.rpt"))
    figures = {}
    derates = []
    antennas = []
    for corner in CORNERS:
        log = time_corner(corner, openroad, folder)
        slacks = worst_slacks(log)
        figures[f"setup_slack_{corner}_ns"] = slacks["max"]
        figures[f"hold_slack_{corner}_ns"] = slacks["min"]
        derates.append(derate_percent(log))
        antennas.append(antenna_violations(log))

    print(f"violations = {violations + max(antennas)}")
    # timing is kept in single precision, so the ratio is good to about 1e-6
    print(f"derate_pct = {min(derates):.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        sys.exit(f"flow_figures: {error}")
