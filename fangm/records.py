"""Figures of the record decks in benches/records.toml, printed as 'name = value'."""
import argparse
import os
import pathlib
import sys

from fangm import measure

TONE_HZ = 10.0
THD_CYCLES = 10
SWEEP = ("0p1", "0p3", "0p6", "0p95", "1p5")   # file names of benches/thd_sweep.sp, in mVp


def amplitude_mvp(name):
    """The input amplitude that a sweep file's name stands for (0p95 is 0.95 mVp)."""
    try:
        return float(name.replace("p", "."))
    except ValueError:
        raise measure.MeasureError(f"{name}: not an amplitude") from None


def thd_sweep(folder):
    """Input amplitude (mVp), filter-output amplitude (mV) and THD (%) for each run of the sweep."""
    rows = []
    for name in SWEEP:
        wave = measure.read_wrdata(pathlib.Path(folder, f"thd_{name}.dat"))
        time, bp = wave["time"], wave["bp"]
        rows.append((amplitude_mvp(name),
                     1e3 * measure.tone_amplitude(time, bp, TONE_HZ, THD_CYCLES),
                     measure.thd_percent(time, bp, TONE_HZ, THD_CYCLES)))
    return rows


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["thd_sweep"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(arguments)
    if not options.folder:
        parser.error("no run folder: give --folder or set SIGNOFF_DIR")
    try:
        rows = thd_sweep(options.folder)
    except measure.MeasureError as error:
        print(f"{options.bench}: {error}", file=sys.stderr)
        return 1
    for name, (_, filter_mv, thd) in zip(SWEEP, rows):
        print(f"filter_amp_{name}_mv = {filter_mv:.6g}")
        print(f"thd_{name}_pct = {thd:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
