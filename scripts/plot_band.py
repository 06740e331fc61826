#!/usr/bin/env python3
"""Plot the channel's band response at each corner from the band bench, with its -3 dB edges."""
import argparse
import math
import pathlib
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FormatStrFormatter  # noqa: E402
import numpy as np  # noqa: E402

from plot_common import CORNER_COLOURS, PlotError, main_guard, measure, netlist_kind, run_folder, save  # noqa: E402

PRINTED = re.compile(r"(?m)^(op_gmin|f_low_hz|f_high_hz)\s*=\s*(\S+)\s*$")
AGREEMENT = 1e-3   # edges recomputed here against those the bench printed


def band_response(folder):
    """Frequency, magnitude and -3 dB edges of the result of one corner's band run: the file at the
    operating point's printed gmin, whose edges must be the ones the bench printed."""
    folder = run_folder(folder)
    log = folder / "command.log"
    if not log.is_file():
        raise PlotError(f"{log}: no log of the band bench")
    printed = dict(PRINTED.findall(log.read_text()))
    if set(printed) != {"op_gmin", "f_low_hz", "f_high_hz"}:
        raise PlotError(f"{log}: no op_gmin, f_low_hz and f_high_hz")
    wave = measure.read_wrdata(folder / f"band_{printed['op_gmin']}.dat")
    frequency, magnitude = wave["frequency"], wave["magnitude"]
    edges = measure.band_edges(frequency, magnitude)
    for edge, name in zip(edges, ("f_low_hz", "f_high_hz")):
        if not math.isclose(edge, float(printed[name]), rel_tol=AGREEMENT):
            raise PlotError(f"{folder}: {name} is {edge:.6g} here but the bench printed {printed[name]}")
    return frequency, magnitude, edges


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", type=pathlib.Path, nargs="+", help="one band run folder a corner, named after it")
    parser.add_argument("--run", required=True, help="the run that made the folders, for the caption")
    parser.add_argument("--png", type=pathlib.Path, required=True)
    arguments = parser.parse_args()
    responses = [(folder.name, band_response(folder)) for folder in arguments.folders]
    kind = netlist_kind(arguments.folders)

    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=90)
    for corner, (frequency, magnitude, (low, high)) in responses:
        gain = 20 * np.log10(magnitude)
        line, = axes.semilogx(frequency, gain, color=CORNER_COLOURS.get(corner), linewidth=1.2,
                              label=f"{corner}: {low:.2f} to {high:.1f} Hz")
        edge_level = gain.max() - 20 * math.log10(math.sqrt(2))
        axes.plot([low, high], [edge_level, edge_level], "o", color=line.get_color(), markersize=5)
        for edge in (low, high):
            axes.axvline(edge, color=line.get_color(), linestyle=":", linewidth=0.8)

    peak = max(20 * np.log10(magnitude.max()) for _, (_, magnitude, _) in responses)
    axes.set_ylim(peak - 30, peak + 4)
    axes.set_xlim(0.05, 200)
    axes.xaxis.set_major_formatter(FormatStrFormatter("%g"))
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain, filter output over piezo (dB)")
    axes.legend(title="-3 dB edges", fontsize=8, title_fontsize=8, loc="lower center")
    axes.set_title("band bench: channel gain against frequency")
    save(figure, arguments.png, arguments.run, kind)


if __name__ == "__main__":
    main_guard(main)
