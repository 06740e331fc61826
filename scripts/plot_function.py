#!/usr/bin/env python3
"""Plot filter output and averaged output of the function bench at 0.3 mVp and at zero input."""
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from fangm import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--run", default="", help="the run that made the folder, for the title")
    arguments = parser.parse_args()
    signal = measure.read_wrdata(arguments.folder / "0p3.dat")
    zero = measure.read_wrdata(arguments.folder / "zero.dat")

    # the power-up and precharge of the first 0.2 s would set the scale
    awake = signal["time"] > 0.2
    quiet = zero["time"] > 0.2
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5), dpi=90)
    top.plot(signal["time"][awake], 1e3 * signal["bp"][awake], linewidth=0.3)
    top.set_ylabel("filter output (mV)")
    bottom.plot(signal["time"][awake], 1e3 * signal["out"][awake], linewidth=0.3, label="0.3 mVp at 10 Hz")
    bottom.plot(zero["time"][quiet], 1e3 * zero["out"][quiet], label="no input")
    bottom.set_ylabel("out (mV)")
    bottom.set_xlabel("time (s)")
    bottom.legend()
    title = "function bench, typical: schematic with extracted ota_bd"
    top.set_title(f"{title}, {arguments.run}" if arguments.run else title, fontsize=9)
    figure.tight_layout()
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.png)


if __name__ == "__main__":
    main()
