"""Figures of the channel bench, read from the waveform table that the deck writes."""

import math
import os
import pathlib
import sys

TRIM = tuple(f"v(xdut.trim{bit}_d)" for bit in range(5, -1, -1))
COLUMNS = ("time", "v(en)", "v(done)", "v(out)", "v(ref)", "v(inp)", "v(inn)", "v(xdut.xch.m)", "v(xdut.xch.p)", "i(vdd)",
           "v(xdut.cal_d)", "v(xdut.amp_d)") + TRIM
SETTLE_BAND = 0.002
FINAL_WINDOW = 0.5e-6
WAIT_WINDOW = 0.2e-6
MIN_SEARCH = 3.6e-6
# a refresh is the wait and two decisions, 1.2 us of clock at the least
MIN_REFRESH = 1.2e-6
# windows before a sleep end this long before EN falls, clear of the power-down
GUARD = 20e-9
CYCLES_PER_BIT = 3


class BenchError(Exception):
    pass


def read_table(path, columns=COLUMNS):
    try:
        lines = pathlib.Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}")
    rows = [line.split() for line in lines if line.strip()]
    if not rows:
        raise BenchError(f"{path} is empty")
    header = [name.lower() for name in rows[0]]
    missing = [name for name in columns if name not in header]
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


def crossings(times, values, threshold, rising=True):
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < threshold <= after) if rising else (before >= threshold > after):
            fraction = (threshold - before) / (after - before)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def window_mean(times, values, start, stop):
    """Time-weighted mean of values between start and stop."""
    area = span = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right > left:
            area += 0.5 * (values[index - 1] + values[index]) * (right - left)
            span += right - left
    if span <= 0:
        raise BenchError("a measurement window holds no points")
    return area / span


def wait_window(table, half, first, sleep):
    """Last WAIT_WINDOW of the wait phase of the first enable, before the settle cycle of the msb."""
    times = table["time"]
    cal_rises = [moment for moment in crossings(times, table["v(xdut.cal_d)"], half) if first < moment < sleep]
    cal_falls = [moment for moment in crossings(times, table["v(xdut.cal_d)"], half, rising=False)
                 if first < moment < sleep]
    amp_rises = [moment for moment in crossings(times, table["v(xdut.amp_d)"], half) if first < moment < sleep]
    if not cal_rises or len(amp_rises) < 2:
        raise BenchError("no wait phase: CAL or AMP does not rise after the first enable")
    if amp_rises[0] < cal_rises[0] or any(cal_rises[0] < moment < amp_rises[0] for moment in cal_falls):
        raise BenchError("no wait phase: AMP rises before CAL, or CAL falls before the first AMP")

    # the msb's trial code equals the reset code, so the settle cycle is found one clock before AMP
    period = (amp_rises[1] - amp_rises[0]) / CYCLES_PER_BIT
    stop = amp_rises[0] - period
    start = stop - WAIT_WINDOW
    if start < cal_rises[0]:
        raise BenchError(f"the wait phase from CAL at {1e6 * cal_rises[0]:.4g} us to the settle cycle at "
                         f"{1e6 * stop:.4g} us is shorter than {1e9 * WAIT_WINDOW:.0f} ns")
    return start, stop


def code_at(table, half, moment):
    """Trim code on the logic's outputs at a moment."""
    index = min(range(len(table["time"])), key=lambda i: abs(table["time"][i] - moment))
    return sum(1 << (5 - position) for position, column in enumerate(TRIM) if table[column][index] > half)


def settling(times, out, done, start, stop):
    """First moment after which OUT stays within the band of its mean over the window start to stop."""
    final = window_mean(times, out, start, stop)
    band = SETTLE_BAND * abs(final)
    outside = [index for index, (moment, value) in enumerate(zip(times, out))
               if moment <= stop and abs(value - final) > band]
    if outside and times[outside[-1]] >= start:
        raise BenchError(f"OUT leaves the settling band in the window before {1e6 * stop:.4g} us")
    settled = max(times[outside[-1] + 1] if outside else times[0], done)
    if settled >= start:
        raise BenchError(f"OUT does not settle before the window that ends at {1e6 * stop:.4g} us")
    return settled


def figures(table, vdd):
    """Offsets before and after the first search; wake-up, output error and current after the second;
    wake-up, offset and code step of the refresh after the third enable."""
    times = table["time"]
    half = vdd / 2
    enables = crossings(times, table["v(en)"], half)
    sleeps = crossings(times, table["v(en)"], half, rising=False)
    if len(enables) != 3 or len(sleeps) != 2 or not enables[0] < sleeps[0] < enables[1] < sleeps[1] < enables[2]:
        raise BenchError("EN must rise three times and fall twice, in turn")
    first, second, third = enables
    sleep, second_sleep = sleeps
    done = table["v(done)"]
    rises = crossings(times, done, half)
    dones = [[moment for moment in rises if start < moment < stop]
             for start, stop in ((first, sleep), (second, second_sleep), (third, times[-1]))]
    if not all(dones):
        raise BenchError("DONE never rises after an enable, so a search or the refresh did not end")
    first_done, second_done, third_done = (moments[0] for moments in dones)
    for start, stop in ((sleep, second), (second_sleep, third)):
        asleep = [value for moment, value in zip(times, done) if start < moment < stop]
        if not asleep or asleep[-1] >= half:
            raise BenchError("DONE stays high through sleep")
    if second_done - second < MIN_SEARCH:
        raise BenchError("DONE rises too soon after the second enable for a whole search")
    if not MIN_REFRESH <= third_done - third < MIN_SEARCH:
        raise BenchError(f"DONE rises {1e6 * (third_done - third):.4g} us after the third enable, "
                         "which is no refresh")
    end = times[-1]
    windows = [(sleep - GUARD - FINAL_WINDOW, sleep - GUARD), (second_sleep - GUARD - FINAL_WINDOW, second_sleep - GUARD),
               (end - FINAL_WINDOW, end)]
    if any(moment >= start for moment, (start, _) in zip((first_done, second_done, third_done), windows)):
        raise BenchError("DONE rises too late to leave a measurement window")

    offset = [m - p for m, p in zip(table["v(xdut.xch.m)"], table["v(xdut.xch.p)"])]
    wait_start, wait_stop = wait_window(table, half, first, sleep)
    out = table["v(out)"]
    settled = settling(times, out, second_done, *windows[1])
    refreshed = settling(times, out, third_done, *windows[2])

    ideal = [ref + 16 * (inp - inn) for ref, inp, inn in zip(table["v(ref)"], table["v(inp)"], table["v(inn)"])]
    error = [o - i for o, i in zip(out, ideal)]
    supply = [-current for current in table["i(vdd)"]]
    searching = [value for moment, value in zip(times, out)
                 if any(start <= moment < stop for start, stop in
                        ((first, first_done), (second, second_done), (third, third_done)))]
    return {
        "offset_mv": 1e3 * window_mean(times, offset, *windows[0]),
        "offset_untrimmed_mv": 1e3 * window_mean(times, offset, wait_start, wait_stop),
        "wakeup_us": 1e6 * (settled - second),
        "vout_error_mv": 1e3 * window_mean(times, error, *windows[1]),
        "active_ua": 1e6 * window_mean(times, supply, *windows[1]),
        "first_done_us": 1e6 * (first_done - first),
        "second_done_us": 1e6 * (second_done - second),
        "out_max_before_done_v": max(searching),
        "out_min_before_done_v": min(searching),
        "refresh_wakeup_us": 1e6 * (refreshed - third),
        "refresh_done_us": 1e6 * (third_done - third),
        "refresh_offset_mv": 1e3 * window_mean(times, offset, *windows[2]),
        "refresh_code_step": code_at(table, half, windows[2][0]) - code_at(table, half, windows[1][0]),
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
