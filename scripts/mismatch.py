"""Runs the channel bench on mismatch samples at the sign-off corners and writes doc/mismatch.md."""

import argparse
import datetime
import os
import pathlib
import re
import statistics
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import signoff_results as results  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/capo_null.toml"
LIMITS = "signoff/capo_null.limits.toml"
OUT = "build/mismatch"
DOC = "doc/mismatch.md"
CORNERS = ("tt", "ss_cold", "ff_hot", "fs_hot")
FIGURES = (("offset_untrimmed_mv", "untrimmed"), ("offset_mv", "trimmed"))
END_ROW = "offset_input_ends"
ENDS = (0.0, 0.06)


def run(corner, samples, cores, signoff, out, bench="channel"):
    folder = pathlib.Path(out) / (corner if bench == "channel" else f"{corner}_{bench}")
    line = [signoff, "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples), "-j", str(cores),
            "--out", str(folder)]
    finished = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
    (ROOT / folder).mkdir(parents=True, exist_ok=True)
    (ROOT / folder / "signoff.log").write_text(finished.stdout + finished.stderr)
    (ROOT / folder / "signoff.exit").write_text(f"{finished.returncode}\n")
    print(f"{' '.join(line[1:])}: exit {finished.returncode}", flush=True)


def read_seed(deck):
    try:
        seeds = re.findall(r"(?m)^\.option\b.*\bseed=(\d+)", pathlib.Path(deck).read_text())
    except OSError as error:
        raise results.ResultError(f"cannot read {deck}: {error}")
    if len(set(seeds)) != 1:
        raise results.ResultError(f"{deck} does not set one seed")
    return int(seeds[0])


def end_folder(folder, corner, vdiff, sample):
    return folder / "spec" / "channel" / f"{corner}_vdiff_{vdiff:g}_sample_{sample}"


def run_error(run_folder):
    """The first ngspice error line of a run, which voids it, or None."""
    try:
        text = (run_folder / "run.log").read_text()
    except OSError:
        return None
    errors = [line.strip() for line in text.splitlines() if re.match(r"\s*Error\b", line)]
    return errors[0] if errors else None


def collect(folder, corner, samples):
    """Per-sample figures of one corner; a sample that left no figure is kept with its reason.

    Each sample holds the 40 mV run's offsets, wake-up and active current, and the trimmed offset and
    wake-up of the runs with 0 and 60 mV at the pins.
    """
    try:
        code = int((folder / "signoff.exit").read_text())
    except (OSError, ValueError) as error:
        raise results.ResultError(f"{folder}: no record of the run ({error})")
    values_path = folder / "spec" / "values.csv"
    if code == 0 and not values_path.exists():
        raise results.ResultError(f"{folder}: signoff passed but wrote no values.csv")
    trimmed = {}
    for row, where, value, _ in results.read_values(values_path) if values_path.exists() else []:
        match = re.fullmatch(rf"{re.escape(corner)} sample (\d+)", where)
        if row == "offset" and match:
            trimmed[int(match.group(1))] = value

    records = []
    for sample in range(1, samples + 1):
        run_folder = folder / "spec" / "channel" / f"{corner}_sample_{sample}"
        record = {"sample": sample, "seed": None, "failure": None}
        if not run_folder.is_dir():
            record["failure"] = f"no run folder (signoff exit {code})"
            records.append(record)
            continue
        record["seed"] = read_seed(run_folder / "run.sp")
        error = run_error(run_folder)
        if error:
            record["failure"] = error
            records.append(record)
            continue
        post = run_folder / "post.log"
        try:
            printed = results.read_post_log(post)
        except results.ResultError as error:
            record["failure"] = str(error).replace(str(ROOT) + "/", "")
            records.append(record)
            continue
        for name in ("offset_untrimmed_mv", "active_ua", "wakeup_us"):
            if name not in printed:
                raise results.ResultError(f"{post} has no {name}")
        if sample not in trimmed:
            # signoff leaves a row's values out at a corner where any of its runs was void
            if "offset_mv" not in printed:
                record["failure"] = "no offset in values.csv or post.log"
                records.append(record)
                continue
            trimmed[sample] = printed["offset_mv"]
        record["offset_untrimmed_mv"] = printed["offset_untrimmed_mv"]
        record["offset_mv"] = trimmed[sample]
        record["active_ua"] = printed["active_ua"]
        wakeups = [printed["wakeup_us"]]
        for vdiff in ENDS:
            error = run_error(end_folder(folder, corner, vdiff, sample))
            if error:
                record["failure"] = f"{vdiff * 1e3:g} mV: {error}"
                break
            try:
                end = results.read_post_log(end_folder(folder, corner, vdiff, sample) / "post.log")
            except results.ResultError as error:
                record["failure"] = str(error).replace(str(ROOT) + "/", "")
                break
            record[f"offset_{vdiff:g}_mv"] = end["offset_mv"]
            wakeups.append(end["wakeup_us"])
        record["wakeup_us"] = max(wakeups)
        records.append(record)
    return records


def collect_bias(folder, corner, samples):
    """The bias bench's tail current for each sample, and its nominal, from each run's log."""
    def tail(run_folder):
        log = run_folder / "run.log"
        try:
            figures = results.read_figures(log.read_text(), str(log))
        except OSError as error:
            raise results.ResultError(f"cannot read {log}: {error}")
        if "tail_ua" not in figures:
            raise results.ResultError(f"{log} has no tail_ua")
        return figures["tail_ua"]

    runs = folder / "spec" / "bias"
    return tail(runs / corner), [tail(runs / f"{corner}_sample_{sample}") for sample in range(1, samples + 1)]


def input_ends(folder):
    """Trimmed offsets that the row at the ends of the input range judged, by input difference."""
    values_path = folder / "spec" / "values.csv"
    ends = {}
    for row, where, value, _ in results.read_values(values_path) if values_path.exists() else []:
        match = re.fullmatch(r"\S+ vdiff=([0-9.]+) sample (\d+)", where)
        if row == END_ROW and match:
            ends.setdefault(float(match.group(1)), []).append(value)
    return ends


def ends_of_records(records):
    """Trimmed offsets at the input ends from the samples' own runs, where values.csv leaves the row out."""
    return {vdiff: [record[f"offset_{vdiff:g}_mv"] for record in records if not record["failure"]]
            for vdiff in ENDS}


def summary(records, name):
    values = [record[name] for record in records if not record["failure"]]
    if not values:
        return None
    return {"mean": statistics.fmean(values),
            "sigma": statistics.stdev(values) if len(values) > 1 else float("nan"),
            "worst": max(values, key=abs)}


def seed_text(records):
    seeds = sorted(record["seed"] for record in records if record["seed"] is not None)
    if not seeds:
        return "none"
    if seeds == list(range(seeds[0], seeds[-1] + 1)) and len(seeds) > 2:
        return f"{seeds[0]} to {seeds[-1]}"
    return ", ".join(map(str, seeds))


def write_doc(by_corner, ends_by_corner, samples, stamp, row, bias_by_corner, doc):
    lines = [f"Generated by scripts/mismatch.py (`make mismatch`) on {stamp}.", "", "# Mismatch", "",
             f"The channel bench runs on {samples} mismatch samples at each sign-off corner through "
             f"`signoff sim {CONFIG} channel --corner C --samples {samples}`, which replaces the "
             f"{row['samples']} samples of the offset row and adds one nominal run. Sample k is drawn with "
             "ngspice seed k, so a rerun repeats it. The untrimmed offset is V(M) - V(P) over the last 200 ns "
             "of the wait phase of the first enable, with the reset code 100000 applied, and the trimmed offset "
             "is V(M) - V(P) in normal mode after DONE. Both are referred to the op-amp input. The search's "
             "anti-windup clamp is on in the wait phase and lifts OUT when it falls well below REF, so at ff_hot "
             "the untrimmed reading falls short of the true offset once that is below about -1 mV. "
             f"The offset row asks for {row['min']:g} to {row['max']:g} mV after trimming on every sample.", "",
             "| Corner | Samples | Failed | Seeds | Untrimmed mean (mV) | Untrimmed sigma (mV) | "
             "Untrimmed worst (mV) | Trimmed mean (mV) | Trimmed sigma (mV) | Trimmed worst (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, records in by_corner.items():
        failed = sum(1 for record in records if record["failure"])
        cells = []
        for name, _ in FIGURES:
            figures = summary(records, name)
            cells += ([results.format_value(figures[key]) for key in ("mean", "sigma", "worst")]
                      if figures else ["", "", ""])
        lines.append(f"| {corner} | {len(records)} | {failed} | {seed_text(records)} | " + " | ".join(cells) + " |")
    lines += ["", "Sigma is the sample standard deviation, and worst is the sample farthest from zero.", ""]

    if any(ends_by_corner.values()):
        lines += ["## Ends of the input range", "",
                  "The project's row offset_input_ends judges the trimmed offset with 0 and 60 mV at the pins "
                  "on the same samples, in the same runs. The shift is each sample's offset at 60 mV less its "
                  "offset at 0 mV.", "",
                  "| Corner | Input (mV) | Samples | Trimmed mean (mV) | Trimmed sigma (mV) | Trimmed worst (mV) |",
                  "|---|---|---|---|---|---|"]
        for corner, ends in ends_by_corner.items():
            for vdiff, values in sorted(ends.items()):
                sigma = statistics.stdev(values) if len(values) > 1 else float("nan")
                lines.append(f"| {corner} | {1e3 * vdiff:g} | {len(values)} | {results.format_value(statistics.fmean(values))} | "
                             f"{results.format_value(sigma)} | {results.format_value(max(values, key=abs))} |")
        lines += ["", "| Corner | Mean shift, 60 less 0 mV (mV) | Least shift (mV) | Greatest shift (mV) |",
                  "|---|---|---|---|"]
        for corner, records in by_corner.items():
            shifts = [record["offset_0.06_mv"] - record["offset_0_mv"] for record in records if not record["failure"]]
            if shifts:
                lines.append(f"| {corner} | {results.format_value(statistics.fmean(shifts))} | "
                             f"{results.format_value(min(shifts))} | {results.format_value(max(shifts))} |")
        lines += [""]

    lines += ["## Bias current and wake-up", "",
              "The bias current is the bias bench's tail_ua (the mean of eight tail units) on the same seeds, "
              "given against its nominal run at the corner. The active current is the channel bench's at 40 mV, "
              "and the wake-up is the longest of the runs at 0, 40 and 60 mV.", "",
              "| Corner | Bias nominal (uA) | Bias sigma (%) | Bias least (%) | Bias greatest (%) | "
              "Active sigma (%) | Active least (uA) | Active greatest (uA) | Wake-up worst (us) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for corner, records in by_corner.items():
        nominal, currents = bias_by_corner[corner]
        relative = [100 * (value / nominal - 1) for value in currents]
        active = [record["active_ua"] for record in records if not record["failure"]]
        wakeups = [record["wakeup_us"] for record in records if not record["failure"]]
        cells = [results.format_value(nominal), results.format_value(statistics.stdev(currents) / nominal * 100),
                 results.format_value(min(relative)), results.format_value(max(relative))]
        cells += ([results.format_value(100 * statistics.stdev(active) / statistics.fmean(active)),
                   results.format_value(min(active)), results.format_value(max(active)),
                   results.format_value(max(wakeups))] if len(active) > 1 else ["", "", "", ""])
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines += [""]

    failures = [(corner, record) for corner, records in by_corner.items()
                for record in records if record["failure"]]
    if failures:
        lines += ["## Failed samples", ""]
        lines += [f"- {corner} sample {record['sample']}: {record['failure']}." for corner, record in failures]
        lines += [""]

    lines += ["## Samples", "",
              "| Sample | Seed | " + " | ".join(f"{corner} {label} (mV)" for corner in by_corner
                                                for _, label in FIGURES) + " |",
              "|---|---|" + "---|" * (2 * len(by_corner))]
    for sample in range(1, samples + 1):
        seeds = {records[sample - 1]["seed"] for records in by_corner.values()} - {None}
        cells = []
        for records in by_corner.values():
            record = records[sample - 1]
            cells += (["failed", "failed"] if record["failure"]
                      else [results.format_value(record[name]) for name, _ in FIGURES])
        seed = ", ".join(map(str, sorted(seeds))) or "none"
        lines.append(f"| {sample} | {seed} | " + " | ".join(cells) + " |")
    pathlib.Path(doc).write_text("\n".join(lines) + "\n")


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("-j", type=int, default=2, help="cores for each signoff run")
    parser.add_argument("--collect", action="store_true", help="rewrite the document from the last runs")
    parser.add_argument("--out", default=OUT, help="folder of the runs")
    parser.add_argument("--doc", default=DOC, help="document to write")
    options = parser.parse_args(arguments)
    if options.samples < 1:
        parser.error("--samples must be at least 1")
    signoff = os.environ.get("SIGNOFF", "signoff")

    try:
        rows = results.read_rows(ROOT / LIMITS)
        out = ROOT / options.out
        stamp_path = out / "run.txt"
        if not options.collect:
            stamp = f"{datetime.date.today().isoformat()} from commit {results.describe_run(ROOT)}"
            for corner in CORNERS:
                run(corner, options.samples, options.j, signoff, out)
                run(corner, options.samples, options.j, signoff, out, bench="bias")
            stamp_path.write_text(f"{stamp}\n{options.samples}\n")
        try:
            stamp, samples = stamp_path.read_text().split("\n")[:2]
            samples = int(samples)
        except (OSError, ValueError) as error:
            raise results.ResultError(f"no record of the last run: {error}")
        by_corner = {corner: collect(out / corner, corner, samples) for corner in CORNERS}
        ends_by_corner = {corner: input_ends(out / corner) or ends_of_records(by_corner[corner]) for corner in CORNERS}
        bias_by_corner = {corner: collect_bias(out / f"{corner}_bias", corner, samples) for corner in CORNERS}
        write_doc(by_corner, ends_by_corner, samples, stamp, rows["offset"], bias_by_corner, ROOT / options.doc)
    except results.ResultError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    failed = sum(1 for records in by_corner.values() for record in records if record["failure"])
    print(f"mismatch: {samples} samples at {len(CORNERS)} corners, {failed} failed; see {options.doc}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
