"""The runs that a sign-off configuration asks of its benches: the nominal run's settings, the count of a full
run, their CPU time, and the budget table built from both."""

import argparse
import csv
import itertools
import pathlib
import re
import resource
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNER_SETTINGS = ("vdd", "temp")
TIMES_HEADER = ["bench", "corner", "runs", "cpu_s", "command"]
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class PlanError(Exception):
    pass


def load(path, root=ROOT, seen=()):
    """A configuration with its included files merged in, as signoff adds them up."""
    path = (root / path).resolve()
    if path in seen:
        raise PlanError(f"{path} includes itself")
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlanError(f"cannot read {path}: {error}")
    included = config.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, value in load(name, root, seen + (path,)).items():
            if isinstance(value, list) and isinstance(config.get(key), list):
                config[key] = config[key] + value
            elif key in config:
                raise PlanError(f"{path} and {name} both set {key}")
            else:
                config[key] = value
    return config


def corners(config):
    found = config.get("corner", [])
    if not found:
        raise PlanError("the configuration names no corner")
    return {corner["name"]: corner for corner in found}


def benches(config):
    return {bench["name"]: bench for bench in config.get("bench", [])}


def bench_of(row, known):
    name = row.get("figure", "").split(".")[0]
    if name not in known:
        raise PlanError(f"row {row.get('name')} reads {row.get('figure')!r}, which no bench prints")
    return name


def typical(config):
    names = [name for name, corner in corners(config).items() if corner.get("process") == "tt"]
    if not names:
        raise PlanError("the configuration has no corner of process tt for sampled rows")
    return names[0]


def row_runs(config, row):
    """Runs of one row as (bench, corner, settings, sample); a bench with no_corners runs once."""
    known = benches(config)
    bench = bench_of(row, known)
    if "no_corners" in known[bench]:
        return {(bench, None, (), None)}
    samples = row.get("samples", 0)
    if samples:
        places = row.get("corners", [typical(config)])
    else:
        places = row.get("corners", list(corners(config)))
    unknown = set(places) - set(corners(config))
    if unknown:
        raise PlanError(f"row {row['name']} names the unknown corners {', '.join(sorted(unknown))}")
    at = row.get("at", {})
    names = sorted(at)
    values = [at[name] if isinstance(at[name], list) else [at[name]] for name in names]
    points = [tuple(zip(names, combination)) for combination in itertools.product(*values)]
    draws = range(1, samples + 1) if samples else [None]
    return {(bench, corner, point, draw) for corner in places for point in points for draw in draws}


def count(config):
    """Runs of each bench in a full run, and the reruns of the planted faults."""
    rows = {row["name"]: row for row in config.get("spec", [])}
    runs = set()
    for row in rows.values():
        runs |= row_runs(config, row)
    faults = {}
    for fault in config.get("fault", []):
        target = fault.get("fails", "")
        if target.startswith("spec:"):
            name = target[len("spec:"):]
            if name not in rows:
                raise PlanError(f"fault {fault.get('name', fault.get('patch'))} fails the unknown row {name}")
            for bench, *_ in row_runs(config, rows[name]):
                faults[bench] = faults.get(bench, 0) + 1
    totals = {}
    for bench, *_ in runs:
        totals[bench] = totals.get(bench, 0) + 1
    return totals, faults


def without(config, dropped):
    """The configuration with some corners taken out, as it stood before they were added."""
    config = dict(config)
    config["corner"] = [corner for corner in config.get("corner", []) if corner["name"] not in dropped]
    config["spec"] = [{**row, "corners": [name for name in row["corners"] if name not in dropped]}
                      if "corners" in row else row for row in config.get("spec", [])]
    return config


def deck_parameters(path):
    """Plain numbers that a deck's .param lines set."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise PlanError(f"cannot read {path}: {error}")
    found = {}
    for line in text.splitlines():
        if re.match(r"(?i)^\s*\.param\s", line):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                if NUMBER.fullmatch(value):
                    found[name.lower()] = float(value)
    return found


def nominal(config, bench, corner, root=ROOT):
    """--at settings that hold every parameter of the bench's rows at its nominal value, so that one run is made."""
    known = benches(config)
    if bench not in known:
        raise PlanError(f"no bench {bench}")
    place = corners(config).get(corner)
    if place is None:
        raise PlanError(f"no corner {corner}")
    names = sorted({name for row in config.get("spec", []) if bench_of(row, known) == bench for name in row.get("at", {})})
    settings = []
    for name in names:
        if name in CORNER_SETTINGS:
            value = place[name]
        elif name in place.get("params", {}):
            value = place["params"][name]
        elif "deck" in known[bench] and name in deck_parameters(root / known[bench]["deck"]):
            value = deck_parameters(root / known[bench]["deck"])[name]
        else:
            raise PlanError(f"{bench}: {name} has no value at {corner} and none in the deck")
        settings.append(f"--at {name}={value:g}")
    return " ".join(settings)


def time_command(line, missed_rows_allowed=False):
    """CPU seconds of a command and its children. A bench whose rows miss still took its time, so a sim may
    exit non-zero when allowed, and the caller then checks that its runs were made."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    finished = subprocess.run(line, cwd=ROOT, shell=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if finished.returncode != 0 and not missed_rows_allowed:
        raise PlanError(f"{line} exited with {finished.returncode}")
    return after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime


def read_times(path):
    """CPU seconds a run of each bench, from a times file, pooled over its lines."""
    try:
        lines = list(csv.reader(pathlib.Path(path).read_text().splitlines()))
    except OSError as error:
        raise PlanError(f"cannot read {path}: {error}")
    if not lines or lines[0] != TIMES_HEADER:
        raise PlanError(f"{path} does not start with the header {','.join(TIMES_HEADER)}")
    pooled = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(TIMES_HEADER):
            raise PlanError(f"{path} line {number} has {len(fields)} fields, not {len(TIMES_HEADER)}")
        try:
            runs, seconds = int(fields[2]), float(fields[3])
        except ValueError:
            raise PlanError(f"{path} line {number} holds no run count or no time")
        if runs < 1 or not seconds > 0:
            raise PlanError(f"{path} line {number} has no run or no time")
        total = pooled.setdefault(fields[0], [0, 0.0])
        total[0] += runs
        total[1] += seconds
    return {bench: seconds / runs for bench, (runs, seconds) in pooled.items()}


def budget(plans, times):
    """Lines (item, runs, CPU seconds a run, CPU minutes) for each bench, fault rerun and extra step."""
    lines = []
    for config, (totals, faults) in plans.items():
        for kind, counts in (("", totals), (" (fault reruns)", faults)):
            for bench, runs in sorted(counts.items()):
                key = f"{config}:{bench}" if f"{config}:{bench}" in times else bench
                if key not in times:
                    raise PlanError(f"no time for the bench {bench} of {config}")
                lines.append((f"{config} {bench}{kind}", runs, times[key], runs * times[key] / 60))
    for name, seconds in sorted(times.items()):
        if name.startswith("step:"):
            lines.append((name[len("step:"):], 1, seconds, seconds / 60))
    return lines


def markdown(lines):
    text = ["| Item | Runs | CPU s a run | CPU min |", "|---|---|---|---|"]
    text += [f"| {item} | {runs} | {seconds:.1f} | {minutes:.1f} |" for item, runs, seconds, minutes in lines]
    text.append(f"| total | | | {sum(line[3] for line in lines):.1f} |")
    return "\n".join(text)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    nominal_parser = commands.add_parser("nominal", help="--at settings of a bench's nominal run at a corner")
    nominal_parser.add_argument("config")
    nominal_parser.add_argument("bench")
    nominal_parser.add_argument("corner")
    count_parser = commands.add_parser("count", help="runs of each bench in a full run")
    count_parser.add_argument("configs", nargs="+")
    count_parser.add_argument("--drop-corner", action="append", default=[], help="count without this corner")
    time_parser = commands.add_parser("time", help="CPU time of a bench at some corners, appended to a times file")
    time_parser.add_argument("times")
    time_parser.add_argument("config")
    time_parser.add_argument("bench")
    time_parser.add_argument("--corner", required=True, help="corners, with commas between them")
    time_parser.add_argument("--out", default="build/bench_times")
    step_parser = commands.add_parser("step", help="CPU time of a build step, appended to a times file")
    step_parser.add_argument("times")
    step_parser.add_argument("name")
    step_parser.add_argument("line", help="the command, in one quoted argument")
    table_parser = commands.add_parser("table", help="the budget table from the counts and a times file")
    table_parser.add_argument("times")
    table_parser.add_argument("configs", nargs="+")
    table_parser.add_argument("--drop-corner", action="append", default=[])
    options = parser.parse_args(arguments)

    def plans():
        return {pathlib.Path(path).stem: count(without(load(path), options.drop_corner)) for path in options.configs}

    try:
        if options.command == "nominal":
            print(nominal(load(options.config), options.bench, options.corner))
        elif options.command == "count":
            for config, (totals, faults) in plans().items():
                for bench, runs in sorted(totals.items()):
                    print(f"{config} {bench}: {runs} runs" + (f", {faults[bench]} fault reruns" if bench in faults else ""))
        elif options.command in ("time", "step"):
            times = pathlib.Path(options.times)
            if not times.exists():
                times.write_text(",".join(TIMES_HEADER) + "\n")
            if options.command == "step":
                entries = [(f"step:{options.name}", "", options.line, None)]
            else:
                entries = []
                for corner in options.corner.split(","):
                    out = pathlib.Path(options.out) / f"{options.bench}_{corner}"
                    line = (f"signoff sim {options.config} {options.bench} --corner {corner} --samples 0 -j 1 "
                            f"--out {out}")
                    entries.append((options.bench, corner, line, ROOT / out / "spec" / options.bench))
            for name, corner, line, made in entries:
                seconds = time_command(line, missed_rows_allowed=made is not None)
                runs = 1
                if made is not None:
                    runs = len([run for run in made.iterdir() if run.is_dir()]) if made.is_dir() else 0
                    if runs == 0:
                        raise PlanError(f"{line} left no run in {made}")
                with open(times, "a", newline="") as handle:
                    csv.writer(handle).writerow([name, corner, runs, f"{seconds:.2f}", line])
                print(f"{name} {corner}: {runs} runs, {seconds:.1f} CPU s")
        else:
            print(markdown(budget(plans(), read_times(options.times))))
    except PlanError as error:
        print(f"bench_runs: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
