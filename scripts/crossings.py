"""Runs the shortest bench of each block at the crossings of the specification's ranges and writes doc/crossings.md."""

import argparse
import concurrent.futures
import dataclasses
import datetime
import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import signoff_results as results  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
LIMITS = "signoff/capo_null.limits.toml"
PROJECT = "signoff/capo_null.toml"
OUT = "build/crossings"
DOC = "doc/crossings.md"
VCM = ("0.3", "0.5")
NOISE_TEMP = 110

# bench, and whether its deck takes vcm
BENCHES = (("channel", True), ("bias", False), ("dc", True), ("loop", True), ("powerdown", True), ("noise", True))


@dataclasses.dataclass
class Job:
    bench: str
    corner: str
    vcm: str | None

    @property
    def folder(self):
        name = self.corner if self.vcm is None else f"{self.corner}_vcm_{self.vcm}"
        return pathlib.Path(OUT) / self.bench / name

    def command(self, signoff):
        line = [signoff, "sim", CONFIG, self.bench, "--corner", self.corner, "--samples", "0", "-j", "1",
                "--out", str(self.folder)]
        if self.vcm is not None:
            line += ["--at", f"vcm={self.vcm}"]
        return line


def plan(corners):
    jobs = []
    for bench, takes_vcm in BENCHES:
        for corner in corners:
            # the noise row fixes 110 C, so a colder crossing would repeat a hot one
            if bench == "noise" and corner["temp"] != NOISE_TEMP:
                continue
            for vcm in VCM if takes_vcm else (None,):
                jobs.append(Job(bench, corner["name"], vcm))
    return jobs


def run(job, signoff):
    line = job.command(signoff)
    finished = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
    folder = ROOT / job.folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.log").write_text(finished.stdout + finished.stderr)
    (folder / "signoff.exit").write_text(f"{finished.returncode}\n")
    print(f"{' '.join(line[1:])}: exit {finished.returncode}", flush=True)


def find_runs(printed, job):
    """The printed runs of this job: the plain one, then those that rows sweep further (vdiff, say)."""
    found = []
    for where, figures in printed.items():
        words = where.split()
        if words[0] == job.corner and (job.vcm is None or f"vcm={job.vcm}" in words[1:]):
            found.append((where, figures))
    return found


def point(where, job):
    """The parameters of a run beyond its corner and vcm."""
    words = [word for word in where.split()[1:] if job.vcm is None or word != f"vcm={job.vcm}"]
    return " ".join(words)


def collect(job, rows):
    """Outcomes of one job, one for each run that it printed, from the files that it left."""
    folder = ROOT / job.folder
    try:
        log = (folder / "signoff.log").read_text()
        code = int((folder / "signoff.exit").read_text())
    except (OSError, ValueError) as error:
        raise results.ResultError(f"{job.folder}: no record of the run ({error})")

    found = find_runs(results.read_printed(log, job.bench), job)
    if not found:
        message = (log.strip().splitlines() or ["no output"])[-1]
        return [{"figures": {}, "misses": [], "failure": f"exit {code}: {message}", "point": ""}]

    values_path = folder / "spec" / "values.csv"
    table_path = folder / "spec" / "table.md"
    if not values_path.exists() and code == 0:
        raise results.ResultError(f"{job.folder}: signoff passed but wrote no values.csv")
    values = results.read_values(values_path) if values_path.exists() else []
    statuses = results.read_statuses(table_path) if values else {}
    return [judge(job, where, printed, values, statuses, rows, code, values_path, table_path)
            for where, printed in found]


def judge(job, where, printed, values, statuses, rows, code, values_path, table_path):
    """Figures and verdicts of one printed run."""
    if isinstance(printed, str):
        return {"figures": {}, "misses": [], "failure": f"exit {code}: {printed}", "point": point(where, job)}
    figures = {name: {"value": low if low == high else (low, high), "rows": []}
               for name, (low, high) in printed.items()}
    misses = []
    for row, place, value, unit in values:
        if row not in rows:
            raise results.ResultError(f"{values_path}: row {row} is in neither {LIMITS} nor {PROJECT}")
        bench, name = rows[row]["figure"].split(".", 1)
        if bench != job.bench or place != where:
            continue
        if name not in figures:
            raise results.ResultError(f"{values_path}: row {row} has a value but {name} was not printed")
        about = rows[row].get("about", row)
        if about not in statuses:
            raise results.ResultError(f"{table_path}: no status for row {row}")
        status = statuses[about]["status"]
        figures[name]["value"] = value
        figures[name]["rows"].append((row, status))
        if not status.startswith("met"):
            misses.append(f"{row} ({status})")
    failure = f"exit {code}" if code != 0 and not misses else None
    return {"figures": figures, "misses": misses, "failure": failure, "point": point(where, job)}


def runs(jobs, outcomes):
    """Each job beside each of its outcomes."""
    return [(job, outcome) for job, found in zip(jobs, outcomes) for outcome in found]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    unit = f" {row['unit']}" if row.get("unit") else ""
    return ", ".join(parts) + unit


def cell(figure):
    value = figure["value"]
    text = (f"{results.format_value(value[0])} to {results.format_value(value[1])}" if isinstance(value, tuple)
            else results.format_value(value))
    missed = [row for row, status in figure["rows"] if not status.startswith("met")]
    return f"**{text}** ({', '.join(missed)} missed)" if missed else text


def corner_table(corners):
    lines = ["| Corner | Transistors | Resistors and capacitors | VDD (V) | Temperature (C) |",
             "|---|---|---|---|---|"]
    for corner in corners:
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {passives} | {corner['vdd']:g} | {corner['temp']:g} |")
    return lines


def write_doc(corners, jobs, outcomes, rows, stamp):
    lines = [f"Generated by scripts/crossings.py (`make crossings`) on {stamp}.", "", "# Crossings", "",
             "The channel, with the extracted op-amp core and the other blocks as schematics, is run at crossings of the specification's ranges that the three sign-off corners "
             "do not cover. Each block's shortest bench runs once at each crossing, at both ends of the input "
             "common mode (0.3 and 0.5 V), through `signoff sim crossings/crossings.toml BENCH --corner C "
             "--at vcm=V --samples 0`. The configuration in crossings/ includes signoff/capo_null.toml with its "
             "locked limits and adds the corners below, so CI never runs them.", "",
             *corner_table(corners), "",
             "Every printed figure is listed. A figure that signoff judged as missing its locked row is in bold "
             "with the row's name. Note that `--corner` replaces the corners of each row, so rows that the "
             "specification states at one corner (active current at tt, power-down current at ff_hot) are judged "
             "here too, which is stricter than the specification. The offset row is judged on mismatch samples, "
             "so the nominal offset_mv below carries no verdict (its limit is given under the table). "
             f"The noise row fixes {NOISE_TEMP} C, so the noise bench runs at the hot crossings only, and the "
             "bias bench does not use vcm. Rows of the project that sweep the input difference (vdiff) add their "
             "points to each run, and each point has its own line. A run that failed is listed with signoff's message.", "",
             "## Misses and failures", ""]

    problems = []
    for job, outcome in runs(jobs, outcomes):
        place = job.corner + (f", vcm {job.vcm} V" if job.vcm else "") + (f", {outcome['point']}" if outcome["point"] else "")
        if outcome["failure"] and not outcome["figures"]:
            problems.append(f"- {job.bench} at {place} failed ({outcome['failure']}).")
        elif outcome["misses"]:
            problems.append(f"- {job.bench} at {place} missed {', '.join(outcome['misses'])}.")
        elif outcome["failure"]:
            problems.append(f"- {job.bench} at {place} ended with {outcome['failure']}.")
    lines += problems or ["None."]

    for bench, takes_vcm in BENCHES:
        bench_jobs = [(job, outcome) for job, outcome in runs(jobs, outcomes) if job.bench == bench]
        if not bench_jobs:
            continue
        names = []
        for _, outcome in bench_jobs:
            names += [name for name in outcome["figures"] if name not in names]
        lines += ["", f"## {bench}", "",
                  "| Corner | vcm (V) | Point | " + " | ".join(names) + " | Run |",
                  "|---|---|---|" + "---|" * len(names) + "---|"]
        for job, outcome in bench_jobs:
            figures = [cell(outcome["figures"][name]) if name in outcome["figures"] else "" for name in names]
            if outcome["failure"] and not outcome["figures"]:
                verdict = f"failed, {outcome['failure']}"
            elif outcome["misses"]:
                verdict = "missed"
            elif outcome["failure"]:
                verdict = outcome["failure"]
            else:
                verdict = "met" if any(figure["rows"] for figure in outcome["figures"].values()) else "no row"
            verdict = verdict.replace("|", "/")
            lines.append(f"| {job.corner} | {job.vcm or 'n/a'} | {outcome['point'] or 'bench default'} | "
                         + " | ".join(figures) + f" | {verdict} |")
        bench_rows = [row for row in rows.values() if row["figure"].startswith(bench + ".")]
        if bench_rows:
            lines += ["", "Rows, locked and the project's own: " + "; ".join(
                f"{row['figure'].split('.', 1)[1]} {limit_text(row)} ({row['name']})" for row in bench_rows) + "."]
    (ROOT / DOC).write_text("\n".join(lines) + "\n")
    return problems


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--collect", action="store_true", help="rewrite the document from the last runs")
    parser.add_argument("-j", type=int, default=2, help="runs at a time, one core each")
    parser.add_argument("--bench", action="append", help="these benches alone (the document lists only them)")
    options = parser.parse_args(arguments)
    signoff = os.environ.get("SIGNOFF", "signoff")

    try:
        corners = results.read_corners(ROOT / CONFIG)
        rows = {**results.read_rows(ROOT / LIMITS), **results.read_rows(ROOT / PROJECT)}
        jobs = [job for job in plan(corners) if not options.bench or job.bench in options.bench]
        stamp_path = ROOT / OUT / "run.txt"
        if not options.collect:
            stamp = f"{datetime.date.today().isoformat()} from commit {results.describe_run(ROOT)}"
            with concurrent.futures.ThreadPoolExecutor(max_workers=options.j) as pool:
                list(pool.map(lambda job: run(job, signoff), jobs))
            stamp_path.write_text(stamp + "\n")
        try:
            stamp = stamp_path.read_text().strip()
        except OSError as error:
            raise results.ResultError(f"no record of the last run: {error}")
        outcomes = [collect(job, rows) for job in jobs]
        problems = write_doc(corners, jobs, outcomes, rows, stamp)
    except results.ResultError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    failed = sum(1 for _, outcome in runs(jobs, outcomes) if outcome["failure"] and not outcome["figures"])
    print(f"crossings: {len(jobs)} runs, {len(problems)} with a miss or a failure, {failed} failed; see {DOC}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
