#!/usr/bin/env python3
"""Plot THD at the filter output against input amplitude at 10 Hz, from the thd_sweep record."""
import argparse
import pathlib
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from plot_common import PlotError, main_guard, netlist_kind, run_folder, run_title, save  # noqa: E402
from fangm import records  # noqa: E402

LIMIT_PCT, LIMIT_MVP = 1.0, 0.95   # the specification's THD row
TEMPERATURE_COLOURS = {0: "tab:blue", 27: "black", 70: "tab:red"}


def sweep_curve(folder):
    """The run's conditions from its title line, and its rows of amplitude, filter output and THD."""
    folder = run_folder(folder)
    title = run_title(folder)
    found = re.fullmatch(r"run at (\w+), ([\d.]+) V, (-?[\d.]+) C", title)
    if not found:
        raise PlotError(f"{folder}: title line '{title}' gives no process, supply and temperature")
    process, vdd, temp = found.group(1), float(found.group(2)), float(found.group(3))
    return (process, vdd, temp), records.thd_sweep(folder)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", type=pathlib.Path, nargs="+", help="thd_sweep run folders, one a temperature")
    parser.add_argument("--run", required=True, help="the run that made the folders, for the caption")
    parser.add_argument("--png", type=pathlib.Path, required=True)
    arguments = parser.parse_args()
    curves = sorted((sweep_curve(folder) for folder in arguments.folders), key=lambda curve: curve[0][2])
    kind = netlist_kind(arguments.folders)

    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=90)
    for (process, vdd, temp), rows in curves:
        amplitudes, _, thd = zip(*rows)
        axes.plot(amplitudes, thd, "o-", color=TEMPERATURE_COLOURS.get(round(temp)), linewidth=1.2,
                  markersize=4, label=f"{process}, {vdd:g} V, {temp:g} C")
    axes.plot([LIMIT_MVP], [LIMIT_PCT], "kx", markersize=9, markeredgewidth=2,
              label=f"limit, {LIMIT_PCT:g} % at {LIMIT_MVP:g} mVp")
    axes.set_xlim(0, None)
    axes.set_ylim(0, None)
    axes.grid(True, linewidth=0.3)
    axes.set_xlabel("input amplitude at the piezo, 10 Hz (mVp)")
    axes.set_ylabel("THD at the filter output (%)")
    axes.legend(fontsize=8)
    axes.set_title("thd_sweep record: filter output THD against amplitude")
    save(figure, arguments.png, arguments.run, kind)


if __name__ == "__main__":
    main_guard(main)
