#!/usr/bin/env python3
"""Logic bench of capo-null in Icarus: the self-checking testbench and the reset test."""

import argparse
import dataclasses
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "capo_null_cal.sv"
COSIM = ROOT / "rtl" / "capo_null_cal_cosim.sv"
TESTBENCH = ROOT / "benches" / "logic" / "capo_null_cal_tb.sv"
RESET_TESTBENCH = ROOT / "benches" / "logic" / "reset_tb.sv"
SYNTH_SCRIPT = ROOT / "scripts" / "synth_logic.tcl"
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY="]

FAIL_LINE = re.compile(r"FAIL (\S+): (\S+): (.*)")
CASE_LINE = re.compile(r"case (\S+) (pass|fail)")
UNKNOWN_LINE = re.compile(r"unknown \S+: .*")
FIGURE_LINE = re.compile(r"(\w+) = (.*)")


class BenchError(Exception):
    pass


@dataclasses.dataclass
class BenchResult:
    failures: int
    cases: int
    misses: dict


@dataclasses.dataclass
class ResetResult:
    failures: int
    unknowns: int


def read_figures(text, names):
    """Summary lines 'name = N', each exactly once, N a count."""
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in values:
            raise BenchError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise BenchError(f"garbled summary line: {line.strip()}")
        values[name] = int(value)
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"no summary line for {', '.join(missing)}")
    return values


def parse_testbench(text):
    figures = read_figures(text, ("failures", "cases"))
    verdicts = {}
    misses = {}
    fail_lines = 0
    for line in text.splitlines():
        line = line.strip()
        failed = FAIL_LINE.fullmatch(line)
        if failed:
            fail_lines += 1
            misses.setdefault(failed.group(1), []).append(failed.group(2))
            continue
        verdict = CASE_LINE.fullmatch(line)
        if verdict:
            verdicts.setdefault(verdict.group(1), set()).add(verdict.group(2))

    if fail_lines != figures["failures"]:
        raise BenchError(f"failures = {figures['failures']}, but {fail_lines} FAIL lines")
    if len(verdicts) != figures["cases"]:
        raise BenchError(f"cases = {figures['cases']}, but {len(verdicts)} cases have a verdict")
    strays = sorted(set(misses) - set(verdicts))
    if strays:
        raise BenchError(f"FAIL lines for cases that never ended: {', '.join(strays)}")

    # a case is a miss if any line says it failed, whatever the order of its lines
    for case, seen in verdicts.items():
        if "fail" in seen and case not in misses:
            misses[case] = ["verdict"]
    return BenchResult(figures["failures"], figures["cases"], misses)


def parse_reset(text):
    figures = read_figures(text, ("failures", "reset_unknowns"))
    fail_lines = sum(1 for line in text.splitlines() if FAIL_LINE.fullmatch(line.strip()))
    unknown_lines = sum(1 for line in text.splitlines() if UNKNOWN_LINE.fullmatch(line.strip()))
    if fail_lines != figures["failures"]:
        raise BenchError(f"failures = {figures['failures']}, but {fail_lines} FAIL lines")
    if unknown_lines != figures["reset_unknowns"]:
        raise BenchError(f"reset_unknowns = {figures['reset_unknowns']}, but {unknown_lines} unknown lines")
    return ResetResult(figures["failures"], figures["reset_unknowns"])


def run(command, log, env=None):
    if shutil.which(command[0]) is None:
        raise BenchError(f"{command[0]} is not on PATH")
    result = subprocess.run([str(part) for part in command], cwd=ROOT, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-10:])
        raise BenchError(f"{command[0]} exited with {result.returncode} (log {log}):\n{tail}")
    return result.stdout


def simulate(name, top, sources, out, plusargs=()):
    image = out / f"{name}.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", *DEFINES, "-s", top, "-o", image, *sources], out / f"{name}.compile.log")
    return run(["vvp", "-n", image, *plusargs], out / f"{name}.log")


def synthesise(out):
    folder = out / "synth"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "capo_null_cal.v"
    netlist.unlink(missing_ok=True)
    env = dict(os.environ, SYNTH_DIR=str(folder))
    run(["yosys", "-q", "-l", folder / "yosys.log", "-c", SYNTH_SCRIPT], out / "synth.log", env)
    if not netlist.is_file():
        raise BenchError(f"yosys wrote no {netlist}")
    return netlist


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", help="work folder (default $SIGNOFF_DIR, else build/logic/bench)")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "bench").resolve()
    out.mkdir(parents=True, exist_ok=True)

    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    kit_models = [kit / "primitives.v", kit / "sky130_fd_sc_hd.v"]

    try:
        for path in (RTL, COSIM, TESTBENCH, RESET_TESTBENCH, SYNTH_SCRIPT, *kit_models):
            if not path.is_file():
                raise BenchError(f"missing {path}")

        # the testbench drives the d_cosim wrapper, the reset tests the module's own ports
        bench = parse_testbench(simulate("capo_null_cal_tb", "capo_null_cal_tb",
                                         [TESTBENCH, COSIM, RTL, *kit_models], out))
        resets = {"rtl": parse_reset(simulate("reset_rtl", "reset_tb", [RESET_TESTBENCH, RTL, *kit_models],
                                              out, ["+netlist=rtl"]))}
        netlist = synthesise(out)
        resets["gates"] = parse_reset(simulate("reset_gates", "reset_tb", [RESET_TESTBENCH, netlist, *kit_models],
                                               out, ["+netlist=gates"]))
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for case in sorted(bench.misses):
        print(f"miss: {case}: {', '.join(sorted(set(bench.misses[case])))}")
    for label, reset in zip(("RTL", "gate netlist"), resets.values()):
        print(f"reset test of the {label}: {reset.unknowns} unknown outputs, {reset.failures} failed checks")
    # failed checks of every run, and unknown bits summed over the RTL and the netlist
    print(f"failures = {bench.failures + sum(reset.failures for reset in resets.values())}")
    print(f"cases = {bench.cases}")
    print(f"reset_unknowns = {sum(reset.unknowns for reset in resets.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
