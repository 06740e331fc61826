#!/usr/bin/env python3
"""Averaged-output error of one mismatch sample, from short block benches and the model's equations."""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from fangm import measure, spice  # noqa: E402
from model import averager, rectifier  # noqa: E402

LEVELS_MVP = {"0p1": 0.1, "0p95": 0.95}
AMPLITUDE_DECK = """* filter output amplitude at 0.1 mVp and 10 Hz
.include benches/host.spice
.param amp = 0.1m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.bp)
tran 0.5m 2.021 0 0.5m uic
let bp = v(xdut.bp)
wrdata {folder}/amplitude.dat bp
.endc
.end
"""


def run(name, deck, folder, header, netlist):
    return spice.figures(spice.simulate(name, deck, folder, header, netlist))


def need(figures, name, bench):
    if name not in figures:
        raise spice.BenchError(f"{bench}: printed no {name}")
    return figures[name]


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    rect = run("rectifier", (ROOT / "benches/rectifier_dc.sp").read_text(), folder, header, netlist)
    offset = 1e-3 * need(rect, "rectifier_offset_mv", "rectifier")
    dead_zone = 1e-3 * need(rect, "rectifier_deadzone_mv", "rectifier")
    gain_pos = need(rect, "rectifier_gain_pos", "rectifier")
    gain_neg = need(rect, "rectifier_gain_neg", "rectifier")
    pedestal = 1e-3 * need(rect, "pedestal_mv", "rectifier")

    avg = run("averager", (ROOT / "benches/averager_offset.sp").read_text(), folder, header, netlist)
    averager_offset = 1e-3 * need(avg, "averager_offset_slow_mv", "averager")
    tau = need(avg, "averager_tau_s", "averager")

    spice.simulate("amplitude", AMPLITUDE_DECK.format(folder=folder), folder, header, netlist)
    wave = measure.read_wrdata(folder / "amplitude.dat")
    amplitude_0p1 = measure.tone_amplitude(wave["time"], wave["bp"], 10.0, 8)

    figures = {
        "offset_mv": 1e3 * offset,
        "dead_zone_mv": 1e3 * dead_zone,
        "gain_imbalance_pct": 100 * (gain_pos / gain_neg - 1),
        "averager_offset_mv": 1e3 * averager_offset,
        "averager_tau_s": tau,
        "filter_amp_0p1_mv": 1e3 * amplitude_0p1,
        "zero_level_mv": 1e3 * averager.zero_input_level(pedestal, offset, dead_zone, gain_pos, gain_neg,
                                                          averager_offset),
    }
    # the front end is linear to 1 %, so the larger tone is the measured one scaled
    for level, millivolts in LEVELS_MVP.items():
        amplitude = amplitude_0p1 * millivolts / 0.1
        figures[f"error_{level}_pct"] = averager.averaged_error_percent(
            amplitude, offset, dead_zone, gain_pos, gain_neg, tau)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.BenchError, measure.MeasureError, rectifier.ModelError, KeyError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
