"""Figures of the whole-channel benches, printed as 'name = value' from the waveforms a deck wrote."""
import argparse
import math
import os
import pathlib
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


def release_time(wave):
    """The release instant, where the host's rst pin falls."""
    return measure.falling_edge(wave["time"], wave["rst"])


def averaged(folder, name):
    """Levels 25 s after release: out's mean and ripple over the last tone cycle, the coupling node's
    mean less vref over the last 5 s, and the filter amplitude over those 5 s."""
    wave = measure.read_wrdata(pathlib.Path(folder, f"{name}.dat"))
    time = wave["time"]
    end = release_time(wave) + AVERAGE_AFTER_S
    _, last_cycle = measure.whole_cycles(time, wave["out"], TONE_HZ, 1, end)
    _, coupling = measure.whole_cycles(time, wave["cn"] - wave["vref"], TONE_HZ, AMPLITUDE_CYCLES, end)
    amplitude = measure.tone_amplitude(time, wave["bp"], TONE_HZ, AMPLITUDE_CYCLES, end)
    return float(last_cycle.mean()), float(np.ptp(last_cycle)), float(coupling.mean()), amplitude


def channel_figures(folder, levels):
    zero, _, coupling_zero, _ = averaged(folder, "zero")
    figures = {"out_zero_mv": 1e3 * zero}
    for level in levels:
        average, ripple, coupling, amplitude = averaged(folder, level)
        figures[f"filter_amp_{level}_mv"] = 1e3 * amplitude
        figures[f"out_{level}_mv"] = 1e3 * (average - zero)
        figures[f"out_ripple_{level}_mv"] = 1e3 * ripple
        figures[f"coupling_shift_{level}_mv"] = 1e3 * (coupling - coupling_zero)
        figures[f"error_{level}_pct"] = measure.average_error_percent(average, zero, amplitude)
    return figures


def wakeup_figures(folder):
    wave = measure.read_wrdata(pathlib.Path(folder, "zero.dat"))
    time = wave["time"]
    early = release_time(wave) + FILTER_AFTER_S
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
    """Gain at 8 Hz of the channel, the preamp and the filter, from the last cycles of a small tone."""
    wave = measure.read_wrdata(pathlib.Path(folder, "gain.dat"))
    piezo, preamp, filtered = (measure.tone_amplitude(wave["time"], wave[name], GAIN_HZ, GAIN_CYCLES)
                               for name in ("piezo", "pre_out", "bp"))
    return {
        "gain_8hz_db": 20 * math.log10(filtered / piezo),
        "preamp_8hz_db": 20 * math.log10(preamp / piezo),
        "filter_8hz_db": 20 * math.log10(filtered / preamp),
        "filter_amp_mv": 1e3 * filtered,
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["channel", "function", "wakeup", "thd", "gain"])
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
