import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .measure import MeasureError, crossings, read_raw  # noqa: E402

NS = 1e-9

TRACES = [
    ("input", [("xa.in", "in"), ("xa.xdut.gated_n", "gated_n")]),
    ("driver", [("xa.xdut.drive_on", "drive_on"), ("xa.xdut.drive_off", "drive_off")]),
    ("latch and output", [("xa.xdut.xcore.q", "q"), ("xa.xdut.xcore.qb", "qb"),
                          ("xa.gate", "gate")]),
]


def plot_pulse(raw_path, image_path, pulse=0, before=0.5 * NS, after=2.5 * NS):
    raw = read_raw(raw_path)
    time = raw.time
    vin = raw.node("xa.in")
    level = vin.max() / 2
    rises = crossings(time, vin, level, "rise")
    if len(rises) <= pulse:
        raise MeasureError(f"the run has only {len(rises)} input pulses")
    rise = rises[pulse]
    fall = crossings(time, vin, level, "fall", start=rise)[0]

    figure, axes = plt.subplots(len(TRACES), 2, sharex="col", sharey="row", figsize=(7.2, 5.6))
    for column, (edge, instant) in enumerate((("rising input", rise), ("falling input", fall))):
        keep = (time >= instant - before) & (time <= instant + after)
        for row, (title, traces) in enumerate(TRACES):
            axis = axes[row][column]
            for node, label in traces:
                axis.plot((time[keep] - instant) / NS, raw.node(node)[keep], label=label)
            axis.set_title(f"{title}, {edge}", fontsize=9)
            axis.grid(alpha=0.3)
            if column == 0:
                axis.set_ylabel("V")
            else:
                axis.legend(fontsize=7, loc="right")
        axes[-1][column].set_xlabel("time from the input edge (ns)")
    figure.tight_layout()
    figure.savefig(image_path, dpi=90)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m watlift.plot EDGES.raw IMAGE.png", file=sys.stderr)
        return 2
    try:
        plot_pulse(argv[0], argv[1])
    except MeasureError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
