#!/usr/bin/env python3
"""Loop gains of the preamp, averager and rectifier, each at an operating point seeded by a settled transient."""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from fangm import spice  # noqa: E402

# Each loop is measured on its own block and bias_ref, so a block whose operating point is hard to
# solve can't lead another's onto a false state. fangm.spice.solve settles each case by a transient
# and solves it by Newton down to the configuration's gmin. Near the rectifier's crossover the idle
# half's mirror carries no current, and Newton solves its nodes only down to a few times that gmin,
# so a case is taken where it reaches GMIN_ACCEPTED or lower, and the largest gmin used is printed.
GMIN_ACCEPTED = 1e-16

# Middlebrook: T from the voltage and the current injection, crossover where |T| falls through 1
MIDDLEBROOK = """let pm_deg = 0
let crossover_hz = 0
let loop_8hz_db = 0
alter vinject ac = 1
ac dec 20 0.1 1meg
set voltage_plot = $curplot
let tv = -v(drive)/v(pre_out)
alter vinject ac = 0
alter iinject ac = 1
ac dec 20 0.1 1meg
let ti = (1 - i(vinject))/i(vinject)
let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let loop_db = db(loop)
let phase = 180/pi*cph(loop)
meas ac crossover_hz when loop_db=0 fall=last
meas ac lag find phase at=crossover_hz
meas ac loop_8hz_db find loop_db at=8
let pm_deg = 180 + lag
echo "pm_deg = $&pm_deg"
echo "crossover_hz = $&crossover_hz"
echo "loop_8hz_db = $&loop_8hz_db\""""

def margin(transfer, start, prefix="", drive=None, dc_gain=False):
    """Control lines that run .ac, unwrap the loop gain's phase and print its crossover and margin."""
    lines = [f"let {prefix}pm_deg = 0", f"let {prefix}crossover_hz = 0"]
    if drive:
        lines.append(f"alter {drive} acmag = 1")
    lines += [f"ac dec 20 {start} 1meg", f"let t = {transfer}", "let magnitude = mag(t)"]
    if dc_gain:
        lines.append("let dc_gain = magnitude[0]")
    lines += ["let phase = cph(t)*180/pi",
              "let turns = floor(phase[0]/360 + 0.5)",
              "let phase = phase - 360*turns",
              f"meas ac {prefix}crossover_hz when magnitude=1 fall=1",
              f"meas ac {prefix}lag find phase at={prefix}crossover_hz",
              f"let {prefix}pm_deg = 180 + {prefix}lag",
              f'echo "{prefix}pm_deg = $&{prefix}pm_deg"',
              f'echo "{prefix}crossover_hz = $&{prefix}crossover_hz"']
    if dc_gain:
        lines.append('echo "dc_gain = $&dc_gain"')
    if drive:
        lines.append(f"alter {drive} acmag = 0")
    return "\n".join(lines) + "\n"


def follower(node_in, node_out):
    """A follower's loop: T = H/(1 - H), with H from the node pair given."""
    return margin(f"v({node_out})/(v({node_in}) - v({node_out}))", "1m")


# x is the rectifier loop's inverting input, so T = H/(1 - H) with H = x/cn
RECTIFIER = margin("v(xrect.x)/(v(xrect.cn) - v(xrect.x))", "1", drive="vforce", dc_gain=True)

# vcm is the non-inverting input of the vref buffer: T = H/(1 - H) with H = vref/vcm
VREF_BUFFER = margin("(v(vref)/v(rect_vcm))/(1 - v(vref)/v(rect_vcm))", "1", prefix="vref_", drive="vcm_drive")

RECTIFIER_LEVELS = [-0.105, -0.04, -0.01, -0.002, 0.002, 0.01, 0.04, 0.105]


def circuit(block, **parameters):
    lines = [f".param {name} = {value:g}" for name, value in parameters.items()]
    return "\n".join(lines + [f".include benches/loops/{block}.spice"])


def case(name, block, parameters, settle, analysis, folder, header, netlist, watched=()):
    """Figures of one loop case at the configuration's gmin."""
    reached, log = spice.solve(name, circuit(block, **parameters), settle, analysis, folder, header, netlist,
                               watched=watched)
    if reached > GMIN_ACCEPTED:
        raise spice.BenchError(f"{name}: Newton solved the operating point only down to gmin {reached:.4g}")
    found = spice.figures(log)
    if found.get("crossover_hz", 0) <= 0:
        raise spice.BenchError(f"{name}: the loop gain has no crossover")
    found["gmin"] = reached
    return found


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    context = (folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    printed = {}

    # PREAMP, PRECHARGE AND RUN
    precharge = case("preamp_rst", "preamp", {"precharge": 1}, "tran 0.1m 30m 0 0.1m uic", MIDDLEBROOK, *context)
    run = case("preamp_run", "preamp", {"precharge": 0}, "tran 1m 3 0 1m uic", MIDDLEBROOK, *context,
               watched=["pre_out"])
    printed.update(preamp_pm_rst_deg=precharge["pm_deg"], preamp_crossover_rst_hz=precharge["crossover_hz"],
                   preamp_pm_run_deg=run["pm_deg"], preamp_crossover_run_hz=run["crossover_hz"],
                   preamp_loop_8hz_db=run["loop_8hz_db"], preamp_pm_deg=min(precharge["pm_deg"], run["pm_deg"]))

    # AVERAGER, NORMAL AND FAST, AND ITS DUMP FOLLOWER
    settle = "tran 0.1m 60m 0 0.1m uic"
    normal = case("averager_normal", "averager", {"fast": 0, "settle_fast": 0, "dump": 0}, settle,
                  follower("avg_in", "xavg.cavg"), *context)
    fast = case("averager_fast", "averager", {"fast": 1, "settle_fast": 1, "dump": 0}, settle,
                follower("avg_in", "xavg.cavg"), *context)
    # the settling transient keeps fast high here: with rst and the divider both on, ngspice crawls
    dump = case("averager_dump", "averager", {"fast": 0, "settle_fast": 1, "dump": 1}, settle,
                follower("xavg.cavg", "xavg.dump"), *context)
    printed.update(averager_normal_pm_deg=normal["pm_deg"], averager_normal_crossover_hz=normal["crossover_hz"],
                   averager_fast_pm_deg=fast["pm_deg"], averager_fast_crossover_hz=fast["crossover_hz"],
                   averager_dump_pm_deg=dump["pm_deg"], averager_dump_crossover_hz=dump["crossover_hz"],
                   averager_pm_deg=min(normal["pm_deg"], fast["pm_deg"], dump["pm_deg"]))

    # RECTIFIER OVER ITS SIGNAL CURRENT, THEN VREF IN PRECHARGE
    settle = "tran 0.1m 50m 0 0.1m uic"
    margins, vref_margins = [], []
    worst_gmin = max(case_found["gmin"] for case_found in (precharge, run, normal, fast, dump))
    for level in RECTIFIER_LEVELS:
        found = case(f"rectifier_{level * 1e3:+g}mv", "rectifier", {"rect_level": level, "precharge": 0}, settle,
                     RECTIFIER + VREF_BUFFER, *context)
        print(f"rectifier at {level * 1e3:+g} mV: loop gain {found['dc_gain']:.4g}, crossover "
              f"{found['crossover_hz']:.4g} Hz, margin {found['pm_deg']:.4g} deg; vref margin {found['vref_pm_deg']:.4g} deg")
        margins.append(found["pm_deg"])
        worst_gmin = max(worst_gmin, found["gmin"])
        vref_margins.append(found["vref_pm_deg"])
    reached, log = spice.solve("rectifier_precharge", circuit("rectifier", rect_level=0, precharge=1), settle,
                               VREF_BUFFER, *context)
    found = spice.figures(log)
    if reached > GMIN_ACCEPTED or found.get("vref_crossover_hz", 0) <= 0:
        raise spice.BenchError(f"rectifier_precharge: no vref loop at gmin {GMIN_ACCEPTED:g} or lower")
    worst_gmin = max(worst_gmin, reached)
    printed.update(rectifier_pm_deg=min(margins), rectifier_vref_pm_deg=min(vref_margins),
                   rectifier_vref_pm_precharge_deg=found["vref_pm_deg"], op_gmin_worst=worst_gmin)

    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.BenchError, KeyError) as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
