"""ngspice runs of command benches: decks on the sample's header and netlist, and operating points
solved by Newton from a settled transient."""
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
FALLBACK = re.compile(r"(?i)transient op started|gmin stepping failed|source stepping failed|singular matrix")
GMIN_STARTS, GMIN_TARGET = (1e-13, 1e-12, 1e-11), 1e-17
GMIN_FACTOR, GMIN_FACTOR_LEAST = 3.0, 1.05   # a failed step is retried with the square root of its factor
SOLVES_MOST = 40


class BenchError(RuntimeError):
    """A simulation that did not run to its result."""


def simulate(name, deck, folder, header, netlist):
    """Run one deck after the sample's header and netlist in folder; return its log."""
    title, body = deck.split("\n", 1)
    path = pathlib.Path(folder) / f"{name}.cir"
    path.write_text(f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}")
    log = pathlib.Path(folder) / f"{name}.log"
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"(?mi)^\s*error", text):
        raise BenchError(f"{name}: ngspice failed, see {log}")
    return text


def nodes_file(path):
    """path as wrnodev must be given it: ngspice lowercases the file name of wrnodev (not of wrdata),
    so the file is named relative to the project root, where ngspice runs, and that part must have
    no capitals."""
    relative = os.path.relpath(path, ROOT)
    if relative != relative.lower():
        raise BenchError(f"{path}: ngspice lowercases the name given to wrnodev, so the run folder "
                         "must have no capitals below the project root")
    return relative


def figures(log):
    """Values printed as 'name = value'."""
    return {name: float(value) for name, value in FIGURE.findall(log)}


def node_voltages(path):
    """The circuit's own node voltages from a wrnodev file."""
    voltages = {}
    for line in pathlib.Path(path).read_text().splitlines():
        found = re.match(r"\s*\.ic\s+v\((\S+)\)\s*=\s*(\S+)", line)
        if found and found.group(1) != "xhigh_rs" and not found.group(1).endswith("_noise"):
            voltages[found.group(1)] = float(found.group(2))
    if not voltages:
        raise BenchError(f"{path}: no node voltages")
    return voltages


def write_nodesets(voltages, path):
    pathlib.Path(path).write_text("".join(f".nodeset v({node})={value:.9g}\n" for node, value in voltages.items()))


def solve(name, circuit, settle, analysis, folder, header, netlist, settle_circuit=None, watched=(), stray=0.02):
    """Settle the circuit by a transient, then solve its operating point by Newton, seeded by the
    settled node voltages, at falling gmin down to the configuration's own, and run the analysis
    there. Returns the gmin reached and the log of the analysis run at that gmin.

    settle_circuit, where given, is the circuit of the transient (a power-up sequence, say). The
    analysis runs at every step; @GMIN@ in it stands for the step's gmin, so files it writes can
    carry the step in their names.

    The descent starts at the smallest of GMIN_STARTS that Newton solves. A step that Newton can't
    solve is retried closer to the last solved one, and the descent ends when the step would be too
    small; the last solved step is kept. The larger gmin of the first steps may
    move the TOhm nodes on the way, so only the final solution must keep the watched nodes within
    stray of the settled transient.
    """
    folder = pathlib.Path(folder)
    simulate(f"{name}_settle", f"* {name}: settling transient\n{settle_circuit or circuit}\n.control\n"
             f"set num_threads=1\n{settle}\nwrnodev {nodes_file(folder / f'{name}_settled.ic')}\n.endc\n.end\n",
             folder, header, netlist)
    settled = node_voltages(folder / f"{name}_settled.ic")
    seed = folder / f"{name}_seed.nodeset"
    write_nodesets(settled, seed)

    reached, kept, solved = None, "", settled
    starts = list(GMIN_STARTS)
    gmin, factor = starts.pop(0), GMIN_FACTOR
    for _ in range(SOLVES_MOST):
        step = f"{gmin:.4g}"
        deck = (f"* {name}: operating point at gmin {step}\n{circuit}\n.option gmin={step}\n.include {seed}\n"
                f".control\nset num_threads=1\nop\nwrnodev {nodes_file(folder / f'{name}_{step}.ic')}\n"
                f"{analysis.replace('@GMIN@', step)}\n.endc\n.end\n")
        try:
            log = simulate(f"{name}_{step}", deck, folder, header, netlist)
            converged = not FALLBACK.search(log)
        except BenchError:
            # a failed Newton solve can end in an overflow of the kit's resistor model
            if reached is None and not starts:
                raise
            converged = False
        if converged:
            reached, kept = gmin, log
            solved = node_voltages(folder / f"{name}_{step}.ic")
            write_nodesets(solved, seed)
            if reached <= GMIN_TARGET * 1.0001:
                break
        elif reached is None:
            # no start yet: try a larger gmin, whose solution leads back down
            if not starts:
                break
            gmin = starts.pop(0)
            continue
        else:
            factor = factor ** 0.5
            if factor < GMIN_FACTOR_LEAST:
                break
        gmin = max(reached / factor, GMIN_TARGET) if reached is not None else gmin
    if reached is None:
        raise BenchError(f"{name}: Newton found no operating point from the settled state, even at gmin {GMIN_STARTS[-1]:g}")
    moved = {node: round(solved[node] - settled[node], 4) for node in watched
             if abs(solved[node] - settled[node]) > stray}
    if moved:
        raise BenchError(f"{name}: the operating point at gmin {reached:.4g} strays from the settled state: {moved}")
    return reached, kept
