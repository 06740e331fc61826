#!/usr/bin/env python3
"""Plot the filter output and the averaged output against vref after release, wakeup bench at zero input."""
import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from plot_common import CORNER_COLOURS, PlotError, main_guard, measure, netlist_kind, run_folder, save  # noqa: E402

EARLY_S = 0.5
FILTER_AFTER_S = 0.05   # where the specification reads the filter's wake-up step


def after_release(folder):
    """Time after release (where rst falls), bp less vref and out less vref, from one corner's zero.dat."""
    wave = measure.read_wrdata(run_folder(folder) / "zero.dat")
    time = wave["time"]
    release = measure.falling_edge(time, wave["rst"])
    awake = time >= release
    if time[-1] - release < FILTER_AFTER_S:
        raise PlotError(f"{folder}: the run ends {time[-1] - release:.3g} s after release")
    return time[awake] - release, (wave["bp"] - wave["vref"])[awake], (wave["out"] - wave["vref"])[awake]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", type=pathlib.Path, nargs="+", help="one wakeup run folder a corner, named after it")
    parser.add_argument("--run", required=True, help="the run that made the folders, for the caption")
    parser.add_argument("--png", type=pathlib.Path, required=True)
    arguments = parser.parse_args()
    waves = [(folder.name, after_release(folder)) for folder in arguments.folders]
    kind = netlist_kind(arguments.folders)

    figure, axes = plt.subplots(2, 2, sharex="col", figsize=(8, 5.2), dpi=90,
                                gridspec_kw={"width_ratios": [1, 1.6]})
    for corner, (time, filtered, averaged) in waves:
        colour = CORNER_COLOURS.get(corner)
        early = time <= EARLY_S
        for column, shown in ((0, early), (1, np.ones_like(early))):
            axes[0, column].plot(time[shown], 1e3 * filtered[shown], color=colour, linewidth=0.8, label=corner)
            axes[1, column].plot(time[shown], 1e3 * averaged[shown], color=colour, linewidth=0.8, label=corner)

    for row in (0, 1):
        axes[row, 0].axvline(FILTER_AFTER_S, color="grey", linestyle=":", linewidth=0.8)
        for column in (0, 1):
            axes[row, column].grid(True, linewidth=0.3)
    axes[0, 0].annotate("50 ms", (FILTER_AFTER_S, 1), xycoords=("data", "axes fraction"),
                        xytext=(3, -10), textcoords="offset points", fontsize=8, color="grey")
    axes[0, 0].set_title(f"first {EARLY_S:g} s", fontsize=10)
    axes[0, 1].set_title("25 s", fontsize=10)
    axes[0, 0].set_ylabel("bp less vref (mV)")
    axes[1, 0].set_ylabel("out less vref (mV)")
    axes[1, 0].set_xlabel("time after release (s)")
    axes[1, 1].set_xlabel("time after release (s)")
    axes[0, 1].legend(fontsize=8)
    figure.suptitle("wakeup bench: no input, from power-up", fontsize=11)
    save(figure, arguments.png, arguments.run, kind)


if __name__ == "__main__":
    main_guard(main)
