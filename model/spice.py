"""Block decks run through the corner's header and netlist that signoff hands to a command bench."""

import math
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
ROOT_LINK = "project"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
ERROR = re.compile(r"^\s*(error|fatal)\b|\bnot found\b|\bunknown subckt\b|\bsimulation\(s\) aborted\b|"
                   r"\bcannot\b|\bno such\b", re.IGNORECASE)


class SimulationError(Exception):
    pass


class Corner:
    """What signoff sets for one corner: its header, its cells, its working folder and its parameters."""

    def __init__(self, header, netlist, folder, name, vdd, temp, params):
        self.temp = temp
        self.header = pathlib.Path(header)
        self.netlist = pathlib.Path(netlist)
        self.folder = pathlib.Path(folder)
        self.name = name
        self.vdd = vdd
        self.params = params
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")
        self.cells = defined_cells(self.netlist.read_text())

    @classmethod
    def from_environment(cls, environment=None):
        environment = os.environ if environment is None else environment
        try:
            header = environment["SIGNOFF_HEADER"]
            netlist = environment["SIGNOFF_NETLIST"]
            folder = environment["SIGNOFF_DIR"]
            name = environment["SIGNOFF_CORNER"]
            vdd = float(environment["SIGNOFF_VDD"])
            temp = float(environment["SIGNOFF_TEMP"])
            params = {key: float(environment[f"SIGNOFF_{key.upper()}"]) for key in ("vcm", "vref")}
        except KeyError as missing:
            raise SimulationError(f"signoff did not set {missing}")
        except ValueError as error:
            raise SimulationError(f"a corner setting is not a number: {error}")
        return cls(header, netlist, folder, name, vdd, temp, params)


def defined_cells(text):
    return {match.group(1).lower() for match in map(SUBCKT.match, text.splitlines()) if match}


def flatten(path, drop, seen=()):
    """Lines of a deck with its includes in place and the subcircuits named in drop left out."""
    path = pathlib.Path(path).resolve()
    if path in seen:
        raise SimulationError(f"{path} includes itself")
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error}")
    result, skipping = [], False
    for line in lines:
        subckt, include = SUBCKT.match(line), INCLUDE.match(line)
        if skipping:
            skipping = not ENDS.match(line)
        elif subckt and subckt.group(1).lower() in drop:
            skipping = True
        elif include:
            name = include.group(1).strip("\"'")
            target = next((base / name for base in (path.parent, ROOT) if (base / name).is_file()), None)
            if target is None:
                raise SimulationError(f"{path} includes {name}, which does not exist")
            result += flatten(target, drop, seen + (path,))
        else:
            result.append(line)
    return result


def mismatch_header(corner, seed):
    """The corner's header with mismatch on and its own seed, as signoff writes it for a sample."""
    text = corner.header.read_text()
    switched = re.sub(r"(?im)^(\.param\s+MC_MM_SWITCH\s*=\s*)0\b", r"\g<1>1", text)
    seeded = re.sub(r"(?im)^(\.option\s+.*\bseed\s*=\s*)\d+", rf"\g<1>{seed}", switched)
    if switched == text or seeded == switched and f"seed={seed}" not in switched:
        raise SimulationError(f"{corner.header} has no nominal MC_MM_SWITCH or seed option to replace")
    path = corner.folder / f"header_seed{seed}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(seeded)
    return path


def assemble(source, corner, params=None, seed=None, temp=None):
    """A runnable deck: the source's title, the corner, the cells, the source's body and the parameters last."""
    lines = flatten(ROOT / source, corner.cells)
    title, body = lines[0], lines[1:]
    header = str(corner.header)
    if seed is not None:
        header = str(mismatch_header(corner, seed))
    deck = [title, f".include {header}", f".include {corner.netlist}"]
    if temp is not None:
        deck.append(f".temp {temp:g}")
    # ngspice lowers the case of a d_cosim path, so $ROOT becomes a link of a lower-case name in the run folder
    deck += [line.replace("$ROOT", ROOT_LINK) for line in body if not re.match(r"^\s*\.end\s*$", line, re.I)]
    settings = {"vdd": corner.vdd, **corner.params, **(params or {})}
    deck.append(".param " + " ".join(f"{key}={value:.9g}" for key, value in settings.items()))
    if seed is not None:
        deck.append(".param MC_MM_SWITCH=1")
    deck.append(".end")
    return "\n".join(deck) + "\n"


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if not math.isfinite(value):
            raise SimulationError(f"figure {match.group(1)} is not finite")
        figures[match.group(1)] = value
    return figures


def run(corner, source, tag, params=None, seed=None, needs=(), minutes=20, temp=None):
    """Runs one deck in its own folder and returns the figures it printed; every name in needs must be there."""
    folder = corner.folder / tag
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(assemble(source, corner, params, seed, temp))
    link = folder / ROOT_LINK
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(ROOT)
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{tag}: ngspice ran longer than {minutes} minutes")
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{tag}: ngspice exited with {done.returncode} (see {folder / 'run.log'})")
    errors = [line for line in log.splitlines() if ERROR.search(line)]
    if errors:
        raise SimulationError(f"{tag}: {errors[0].strip()}")
    figures = parse_figures(done.stdout)
    missing = [name for name in needs if name not in figures]
    if missing:
        raise SimulationError(f"{tag}: no {', '.join(missing)} in the output (see {folder / 'run.log'})")
    return figures, folder
