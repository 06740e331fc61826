#!/usr/bin/env python3
"""Band or input noise of the whole channel, from an operating point seeded by a settled transient."""
import argparse
import math
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from fangm import measure, spice  # noqa: E402

# The channel's DC problem hangs on TOhm pseudo-resistors and picosiemens, so ngspice's own
# operating point falls back to a transient op and settles on a false state. The channel is powered
# up through the host sequence instead, and fangm.spice.solve takes its node voltages half a second
# after release down a gmin continuation to the configuration's gmin, or to the last one that
# Newton still solves, which is printed.
CIRCUIT = """.include benches/host.spice
.param asleep = {asleep}"""
SETTLE = "tran 1m 0.52 0 1m uic"
BAND = """set wr_singlescale
set wr_vecnames
save v(xdut.bp)
ac dec 40 0.02 500
let magnitude = abs(v(xdut.bp))
wrdata {folder}/band_@GMIN@.dat magnitude"""
NOISE = """noise v(xdut.bp) vpiezo dec 20 0.5 15
setplot noise2
let vn_uvrms = inoise_total*1e6
let out_uvrms = onoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"
echo "out_uvrms = $&out_uvrms\""""
# nodes whose settled level a true operating point keeps
WATCHED = ["xdut.pre_out", "xdut.bp", "xdut.lp", "vref", "out", "xdut.vcm", "xdut.xbias.vgs_drain"]


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("analysis", choices=["band", "noise"])
    options = parser.parse_args(arguments)
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # the settling transient powers up through the host sequence; the solve runs with pins in run mode
    analysis = (BAND if options.analysis == "band" else NOISE).format(folder=folder)
    settle_circuit, run_circuit = CIRCUIT.format(asleep=1), CIRCUIT.format(asleep=0)
    reached, log = spice.solve(options.analysis, run_circuit, SETTLE, analysis, folder, header, netlist,
                               settle_circuit=settle_circuit, watched=WATCHED)
    print(f"op_gmin = {reached:.4g}")
    if options.analysis == "band":
        wave = measure.read_wrdata(folder / f"band_{reached:.4g}.dat")
        frequency, magnitude = next(iter(wave.values())), wave["magnitude"]
        low, high = measure.band_edges(frequency, magnitude)
        print(f"f_low_hz = {low:.6g}")
        print(f"f_high_hz = {high:.6g}")
        print(f"gain_8hz_db = {20 * math.log10(float(measure.np.interp(8.0, frequency, magnitude))):.6g}")
    else:
        found = spice.figures(log)
        for name in ("vn_uvrms", "out_uvrms"):
            if name not in found:
                raise spice.BenchError(f"noise: printed no {name}")
            print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.BenchError, measure.MeasureError, KeyError) as error:
        print(f"smallsignal: {error}", file=sys.stderr)
        sys.exit(1)
