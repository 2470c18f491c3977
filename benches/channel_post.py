"""Figures of the channel bench, read from the waveform table that the deck writes."""

import math
import os
import pathlib
import sys

COLUMNS = ("time", "v(en)", "v(done)", "v(out)", "v(ref)", "v(inp)", "v(inn)", "v(xdut.xch.m)", "v(xdut.xch.p)", "i(vdd)")
SETTLE_BAND = 0.002
FINAL_WINDOW = 0.5e-6


class BenchError(Exception):
    pass


def read_table(path):
    try:
        lines = pathlib.Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}")
    rows = [line.split() for line in lines if line.strip()]
    if not rows:
        raise BenchError(f"{path} is empty")
    header = [name.lower() for name in rows[0]]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise BenchError(f"{path} lacks the columns {', '.join(missing)}")
    table = {name: [] for name in header}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise BenchError(f"{path} line {number} has {len(row)} fields, not {len(header)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise BenchError(f"{path} line {number} is not numeric")
        if not all(map(math.isfinite, values)):
            raise BenchError(f"{path} line {number} holds a value that is not finite")
        for name, value in zip(header, values):
            table[name].append(value)
    if len(table["time"]) < 10:
        raise BenchError(f"{path} holds too few points")
    return table


def first_rise(times, values, threshold):
    for index in range(1, len(times)):
        if values[index - 1] < threshold <= values[index]:
            fraction = (threshold - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    return None


def window_mean(times, values, start):
    """Time-weighted mean of values from start to the end."""
    area = span = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), times[index]
        if right > left:
            area += 0.5 * (values[index - 1] + values[index]) * (right - left)
            span += right - left
    if span <= 0:
        raise BenchError("the final window holds no points")
    return area / span


def figures(table, vdd):
    times = table["time"]
    half = vdd / 2
    enable = first_rise(times, table["v(en)"], half)
    if enable is None:
        raise BenchError("EN never rises")
    done = first_rise(times, table["v(done)"], half)
    if done is None:
        raise BenchError("DONE never rises, so the search did not end")
    start = times[-1] - FINAL_WINDOW
    if done >= start:
        raise BenchError("DONE rises too late to leave a final window")

    out = table["v(out)"]
    final = window_mean(times, out, start)
    band = SETTLE_BAND * abs(final)
    settled = None
    for index in range(len(times) - 1, -1, -1):
        if abs(out[index] - final) > band:
            settled = times[index + 1] if index + 1 < len(times) else None
            break
    if settled is None:
        raise BenchError("OUT never settles inside the band")
    settled = max(settled, done)

    ideal = [ref + 16 * (inp - inn) for ref, inp, inn in zip(table["v(ref)"], table["v(inp)"], table["v(inn)"])]
    error = [o - i for o, i in zip(out, ideal)]
    offset = [m - p for m, p in zip(table["v(xdut.xch.m)"], table["v(xdut.xch.p)"])]
    supply = [-current for current in table["i(vdd)"]]
    return {
        "offset_mv": 1e3 * window_mean(times, offset, start),
        "wakeup_us": 1e6 * (settled - enable),
        "vout_error_mv": 1e3 * window_mean(times, error, start),
        "active_ua": 1e6 * window_mean(times, supply, start),
        "done_us": 1e6 * (done - enable),
    }


def main(arguments):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    path = pathlib.Path(arguments[0]) if arguments else folder / "channel.txt"
    try:
        vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else float(arguments[1])
        results = figures(read_table(path), vdd)
    except (BenchError, IndexError, ValueError) as error:
        print(f"channel_post: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
