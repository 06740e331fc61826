"""Figures of the whole-channel benches, printed as 'name = value' from the waveforms a deck wrote."""
import argparse
import math
import os
import pathlib
import re
import sys

import numpy as np

from fangm import measure

TONE_HZ = 10.0
AVERAGE_AFTER_S = 25.0     # averaged output is read this long after release
AMPLITUDE_CYCLES = 50      # filter amplitude over the last 5 s before that
FILTER_AFTER_S = 0.05      # wake-up filter step is read this long after release
THD_CYCLES = 10
GAIN_HZ = 8.0
GAIN_CYCLES = 8
GAIN_INPUT_V = 0.1e-3     # piezo tone of benches/gain.sp


def release_time(folder):
    """The release instant that the deck printed as release_s in its log."""
    log = pathlib.Path(folder, "run.log")
    if not log.is_file():
        raise measure.MeasureError(f"{log}: no deck log")
    found = re.findall(r"(?m)^release_s\s*=\s*(\S+)\s*$", log.read_text())
    if len(found) != 1:
        raise measure.MeasureError(f"{log}: expected one release_s line, found {len(found)}")
    return float(found[0])


def averaged(folder, name, release):
    """Averaged output 25 s after release, its ripple, and the filter amplitude over the 5 s before.

    out still carries ripple at twice the tone, so its level is the mean over the last tone cycle.
    """
    wave = measure.read_wrdata(pathlib.Path(folder, f"{name}.dat"))
    end = release + AVERAGE_AFTER_S
    _, last_cycle = measure.whole_cycles(wave["time"], wave["out"], TONE_HZ, 1, end)
    amplitude = measure.tone_amplitude(wave["time"], wave["bp"], TONE_HZ, AMPLITUDE_CYCLES, end)
    return float(last_cycle.mean()), float(np.ptp(last_cycle)), amplitude


def channel_figures(folder, levels):
    release = release_time(folder)
    zero, _, _ = averaged(folder, "zero", release)
    figures = {"out_zero_mv": 1e3 * zero}
    for level in levels:
        average, ripple, amplitude = averaged(folder, level, release)
        figures[f"filter_amp_{level}_mv"] = 1e3 * amplitude
        figures[f"out_{level}_mv"] = 1e3 * (average - zero)
        figures[f"out_ripple_{level}_mv"] = 1e3 * ripple
        figures[f"error_{level}_pct"] = measure.average_error_percent(average, zero, amplitude)
    return figures


def wakeup_figures(folder):
    release = release_time(folder)
    wave = measure.read_wrdata(pathlib.Path(folder, "zero.dat"))
    time = wave["time"]
    early = release + FILTER_AFTER_S
    late = early + AVERAGE_AFTER_S
    settled_filter = measure.value_at(time, wave["bp"], late)
    return {
        "filter_step_mv": 1e3 * (measure.value_at(time, wave["bp"], early) - settled_filter),
        "average_drift_mv": 1e3 * (measure.value_at(time, wave["out"], early)
                                   - measure.value_at(time, wave["out"], late)),
    }


def thd_figures(folder):
    wave = measure.read_wrdata(pathlib.Path(folder, "thd.dat"))
    return {
        "thd_pct": measure.thd_percent(wave["time"], wave["bp"], TONE_HZ, THD_CYCLES),
        "filter_amp_mv": 1e3 * measure.tone_amplitude(wave["time"], wave["bp"], TONE_HZ, THD_CYCLES),
    }


def gain_figures(folder):
    """Gain at 8 Hz from the last second of a 0.1 mVp tone, after release at 21 ms."""
    wave = measure.read_wrdata(pathlib.Path(folder, "gain.dat"))
    amplitude = measure.tone_amplitude(wave["time"], wave["bp"], GAIN_HZ, GAIN_CYCLES)
    return {"gain_8hz_db": 20 * math.log10(amplitude / GAIN_INPUT_V), "filter_amp_mv": 1e3 * amplitude}


def band_figures(folder):
    wave = measure.read_wrdata(pathlib.Path(folder, "band.dat"))
    frequency = next(iter(wave.values()))
    low, high = measure.band_edges(frequency, wave["magnitude"])
    return {"f_low_hz": low, "f_high_hz": high}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["channel", "function", "wakeup", "thd", "band", "gain"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(arguments)
    if not options.folder:
        parser.error("no run folder: give --folder or set SIGNOFF_DIR")
    try:
        if options.bench == "channel":
            figures = channel_figures(options.folder, ["0p1", "0p95"])
        elif options.bench == "function":
            figures = {key.replace("_0p3", ""): value
                       for key, value in channel_figures(options.folder, ["0p3"]).items()}
        elif options.bench == "wakeup":
            figures = wakeup_figures(options.folder)
        elif options.bench == "gain":
            figures = gain_figures(options.folder)
        elif options.bench == "band":
            figures = band_figures(options.folder)
        else:
            figures = thd_figures(options.folder)
    except measure.MeasureError as error:
        print(f"{options.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
