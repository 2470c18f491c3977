"""Plots OUT, CAL, AMP, STROBE and the TRIM code from the channel bench's waveform table."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
from channel_post import read_table  # noqa: E402


def main(source, target):
    table = read_table(source)
    time = [value * 1e6 for value in table["time"]]
    vdd = max(table["v(en)"])
    bits = [f"v(xdut.trim{bit}_d)" for bit in range(5, -1, -1)]
    code = [sum(2 ** (5 - index) * (table[name][row] > vdd / 2) for index, name in enumerate(bits))
            for row in range(len(time))]

    figure, axes = plt.subplots(5, 1, sharex=True, figsize=(8, 7), height_ratios=[3, 1, 1, 1, 2])
    axes[0].plot(time, table["v(out)"], label="OUT")
    axes[0].plot(time, table["v(ref)"], label="REF", linestyle="--")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper left")
    for axis, name, label in zip(axes[1:4], ("v(xdut.cal_d)", "v(xdut.amp_d)", "v(xdut.strobe_d)"), ("CAL", "AMP", "STROBE")):
        axis.plot(time, table[name])
        axis.set_ylabel(label)
    axes[4].step(time, code, where="post")
    axes[4].set_ylabel("TRIM")
    axes[4].set_xlabel("time (us)")
    figure.tight_layout()
    pathlib.Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:3])
