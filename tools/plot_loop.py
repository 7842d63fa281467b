#!/usr/bin/env python3
"""Plot the phase error of a loop run, cycle by cycle, from its waveform file.

Usage: make plot-loop, after a whole sign-off run
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from thiloq import measure


def main(source, target, vdd=1.2):
    columns = measure.read_wrdata(source)
    time = columns["time"]
    edge_times, errors = measure.phase_errors(measure.crossings(time, columns["clk_ref"], vdd / 2),
                                              measure.crossings(time, columns["div"], vdd / 2))
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.plot(range(len(errors)), errors * 1e12, marker=".", linewidth=1)
    axis.axhspan(-10, 10, color="0.9", zorder=0)
    axis.axhline(0, color="0.5", linewidth=0.5)
    axis.set_xlabel("reference cycle after the divider release")
    axis.set_ylabel("div - ref (ps)")
    axis.set_title("Loop bench of the sign-off run at tt, track fast gear (extracted DCO core)", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
