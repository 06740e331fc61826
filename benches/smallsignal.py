#!/usr/bin/env python3
"""Band or input noise of the whole channel, from an operating point seeded by a settled transient."""
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from fangm import measure  # noqa: E402

# The channel's DC problem hangs on TOhm pseudo-resistors and picosiemens, so ngspice's own
# operating point falls back to a transient op and settles on a false state. The channel is powered
# up through the host sequence instead, and its node voltages half a second after release seed a
# Newton solve at gmin 1e-13. Each solution then seeds the next at a third of the gmin, down to the
# configuration's own or to the last one that Newton still solves, and the small-signal run is made
# there. The gmin reached is printed, and a final solution that strays from the settled transient
# fails; the larger gmin of the first steps may move the TOhm nodes on the way.
SETTLE_DECK = """* whole channel, powered up and released
.include benches/host.spice

.control
set num_threads=1
tran 1m 0.52 0 1m uic
wrnodev {folder}/settled.ic
.endc
.end
"""
SOLVE_DECK = """* whole channel in run mode, operating point at gmin {gmin:g}
.include benches/host.spice
.param asleep = 0
.option gmin={gmin:g}
.include {seed}

.control
set num_threads=1
op
wrnodev {folder}/solved_{gmin:g}.ic
{analysis}
.endc
.end
"""
GMIN_STEPS = [1e-13, 3e-14, 1e-14, 3e-15, 1e-15, 3e-16, 1e-16, 3e-17, 1e-17]
# nodes whose settled level a true operating point keeps within STRAY_V
WATCHED = ["xdut.pre_out", "xdut.bp", "xdut.lp", "vref", "out", "xdut.vcm", "xdut.xbias.vgs_drain"]
STRAY_V = 0.02
BAND = """set wr_singlescale
set wr_vecnames
save v(xdut.bp)
ac dec 40 0.02 500
let magnitude = abs(v(xdut.bp))
wrdata {folder}/band_{gmin:g}.dat magnitude"""
NOISE = """noise v(xdut.bp) vpiezo dec 20 0.5 15
setplot noise2
let vn_uvrms = inoise_total*1e6
let out_uvrms = onoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"
echo "out_uvrms = $&out_uvrms\""""
FALLBACK = re.compile(r"(?i)transient op started|gmin stepping failed|source stepping failed|singular matrix")


class BenchError(RuntimeError):
    """A step that did not run to its result."""


def simulate(name, deck, folder, header, netlist):
    title, body = deck.split("\n", 1)
    path = folder / f"{name}.cir"
    path.write_text(f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}")
    log = folder / f"{name}.log"
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"(?mi)^\s*error", text):
        raise BenchError(f"{name}: ngspice failed, see {log}")
    return text


def node_voltages(path):
    """The circuit's own node voltages from a wrnodev file."""
    voltages = {}
    for line in path.read_text().splitlines():
        found = re.match(r"\s*\.ic\s+v\((\S+)\)\s*=\s*(\S+)", line)
        if found and found.group(1) != "xhigh_rs" and not found.group(1).endswith("_noise"):
            voltages[found.group(1)] = float(found.group(2))
    if not voltages:
        raise BenchError(f"{path}: no node voltages")
    return voltages


def write_nodesets(voltages, path):
    path.write_text("".join(f".nodeset v({node})={value:.9g}\n" for node, value in voltages.items()))


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("analysis", choices=["band", "noise"])
    options = parser.parse_args(arguments)
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    simulate("settle", SETTLE_DECK.format(folder=folder), folder, header, netlist)
    settled = node_voltages(folder / "settled.ic")
    seed = folder / "seed.nodeset"
    write_nodesets(settled, seed)

    # GMIN CONTINUATION
    # Each step runs the small-signal analysis at its own operating point, and the last step that
    # Newton solved is kept.
    reached, kept_log = None, ""
    template = BAND if options.analysis == "band" else NOISE
    for gmin in GMIN_STEPS:
        analysis = template.format(folder=folder, gmin=gmin)
        try:
            log = simulate(f"{options.analysis}_{gmin:g}", SOLVE_DECK.format(gmin=gmin, seed=seed, folder=folder,
                                                                             analysis=analysis), folder, header, netlist)
        except BenchError:
            # a failed Newton solve can end in an overflow of the kit's resistor model
            if reached is None:
                raise
            break
        if FALLBACK.search(log):
            break
        solved = node_voltages(folder / f"solved_{gmin:g}.ic")
        reached, kept_log = gmin, log
        write_nodesets(solved, seed)
    if reached is None:
        raise BenchError("Newton found no operating point from the settled state, even at gmin 1e-13")
    stray = {node: round(solved[node] - settled[node], 4) for node in WATCHED if abs(solved[node] - settled[node]) > STRAY_V}
    if stray:
        raise BenchError(f"the operating point at gmin {reached:g} strays from the settled state: {stray}")
    print(f"op_gmin = {reached:g}")
    log = kept_log

    if options.analysis == "band":
        wave = measure.read_wrdata(folder / f"band_{reached:g}.dat")
        frequency, magnitude = next(iter(wave.values())), wave["magnitude"]
        low, high = measure.band_edges(frequency, magnitude)
        print(f"f_low_hz = {low:.6g}")
        print(f"f_high_hz = {high:.6g}")
        print(f"gain_8hz_db = {20 * math.log10(float(measure.np.interp(8.0, frequency, magnitude))):.6g}")
    else:
        for name in ("vn_uvrms", "out_uvrms"):
            found = re.findall(rf"(?m)^{name} = (\S+)$", log)
            if len(found) != 1:
                raise BenchError(f"noise: printed {len(found)} values of {name}")
            print(f"{name} = {float(found[0]):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, KeyError) as error:
        print(f"smallsignal: {error}", file=sys.stderr)
        sys.exit(1)
