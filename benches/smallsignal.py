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
# operating point falls back to a transient op and may settle on a false state. The channel is
# powered up through the host sequence instead, and its node voltages half a second after release
# seed the operating point of the small-signal run.
SETTLE_DECK = """* whole channel, powered up and released
.include benches/host.spice

.control
set num_threads=1
tran 1m 0.52 0 1m uic
wrnodev {folder}/settled.ic
.endc
.end
"""
SMALL_SIGNAL_DECK = """* whole channel in run mode, small-signal
.include benches/host.spice
.param asleep = 0
.include {folder}/settled.nodeset

.control
set num_threads=1
op
{analysis}
.endc
.end
"""
BAND = """save v(xdut.bp)
ac dec 40 0.02 500
let magnitude = abs(v(xdut.bp))
wrdata {folder}/band.dat magnitude"""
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


def nodesets(settled):
    """.ic lines of wrnodev as .nodeset lines, for the circuit's own nodes only."""
    lines = []
    for line in settled.read_text().splitlines():
        found = re.match(r"\s*\.ic\s+v\((\S+)\)\s*=\s*(\S+)", line)
        if found and found.group(1) != "xhigh_rs" and not found.group(1).endswith("_noise"):
            lines.append(f".nodeset v({found.group(1)})={found.group(2)}")
    if not lines:
        raise BenchError(f"{settled}: no node voltages")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("analysis", choices=["band", "noise"])
    options = parser.parse_args(arguments)
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    simulate("settle", SETTLE_DECK.format(folder=folder), folder, header, netlist)
    (folder / "settled.nodeset").write_text(nodesets(folder / "settled.ic"))
    analysis = (BAND if options.analysis == "band" else NOISE).format(folder=folder)
    log = simulate(options.analysis, SMALL_SIGNAL_DECK.format(folder=folder, analysis=analysis),
                   folder, header, netlist)
    if FALLBACK.search(log):
        raise BenchError(f"{options.analysis}: the operating point did not converge by Newton from the settled state")

    if options.analysis == "band":
        wave = measure.read_wrdata(folder / "band.dat")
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
