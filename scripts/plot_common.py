"""Shared parts of the datasheet plots: run folders, captions and the figure file."""
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from fangm import measure  # noqa: E402

# ota_bd is the one drawn cell; build/sim holds its extraction (see the Makefile)
OTA_NETLISTS = {"build/sim/ota_bd.spice": "schematic with extracted ota_bd",
                "cells/ota_bd.spice": "schematic"}
LARGEST_PNG = 100_000
CORNER_COLOURS = {"typical": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}


class PlotError(RuntimeError):
    """A run folder that can't give the plot asked of it."""


def run_folder(path):
    path = pathlib.Path(path)
    if not path.is_dir():
        raise PlotError(f"{path}: no such run folder")
    return path


def netlist_kind(folders):
    """Schematic or extracted layout, from the cells that each run included; all must agree."""
    kinds = set()
    for folder in folders:
        cells = pathlib.Path(folder, "cells.spice")
        if not cells.is_file():
            raise PlotError(f"{cells}: no list of the cells the run included")
        included = re.findall(r'(?m)^\.include\s+"?([^"\s]+)"?', cells.read_text())
        found = [kind for path in included for tail, kind in OTA_NETLISTS.items() if path.endswith("/" + tail)]
        if len(found) != 1:
            raise PlotError(f"{cells}: can't tell which ota_bd netlist the run used")
        kinds.add(found[0])
    if len(kinds) != 1:
        raise PlotError(f"the runs used different netlists: {', '.join(sorted(kinds))}")
    return kinds.pop()


def run_title(folder):
    """The title line that signoff gives a deck's run, such as 'run at tt, 2 V, 0 C'."""
    deck = pathlib.Path(folder, "run.sp")
    if not deck.is_file():
        raise PlotError(f"{deck}: no deck")
    return deck.read_text().split("\n", 1)[0].lstrip("* ").strip()


def save(figure, png, run, kind):
    """Caption the figure with the run and the netlist, and write it."""
    if not run.strip():
        raise PlotError("no run named for the caption")
    figure.text(0.5, 0.005, f"{run}; {kind}", ha="center", va="bottom", fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    png = pathlib.Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)
    size = png.stat().st_size
    if size > LARGEST_PNG:
        raise PlotError(f"{png}: {size} bytes, over {LARGEST_PNG}")


def main_guard(main):
    """Run a plot's main and turn a bad run folder into a message and exit status 1."""
    try:
        main()
    except (PlotError, measure.MeasureError) as error:
        print(f"{pathlib.Path(sys.argv[0]).name}: {error}", file=sys.stderr)
        sys.exit(1)
