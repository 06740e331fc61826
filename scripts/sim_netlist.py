#!/usr/bin/env python3
"""Write the simulation copy of a cell netlist, with each res_xhigh_po as linear resistors."""
import argparse
import pathlib
import re
import sys

# The kit's res_xhigh_po body depends on its own voltage, so ngspice treats it as a behavioural
# resistor: it drops tc1 and tc2, makes no noise, and its voltage coefficient turns negative at
# kilovolts, where Newton can park a node on a false solution in the middle of a transient. The copy
# draws each instance as the kit's subcircuit draws it (two heads, the body, and the poly-to-
# substrate capacitance at each end) with linear resistors that carry the kit's temperature
# coefficients, sheet resistance, corner and mismatch. Only the voltage coefficient is left out,
# which moves these resistors by under 0.05 % at the few hundred millivolts they see here. The
# schematic in cells/ stays as drawn.
INSTANCE = re.compile(r"(?i)^\s*(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__res_xhigh_po(_0p35)?\b")
NUMBER = r"([0-9.]+(?:e[-+]?[0-9]+)?)"
LENGTH = re.compile(rf"(?i)\bl\s*=\s*{NUMBER}\b")
WIDTH = re.compile(rf"(?i)\bw\s*=\s*{NUMBER}\b")
MODELS = [
    ".model fangm_xhigh_body r tc1={-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2=2.7e-6 tnom=25",
    ".model fangm_xhigh_head r tc1=-4.3e-4 tc2=-1.3e-5 tnom=25",
]


def linear_resistor(name, r0, r1, sub, width, length):
    """The kit's res_xhigh_po as linear heads and body, with its end capacitances."""
    narrow = 0.0672 * max(0.69 - width, 0.0)
    effective = f"({width:g} - 0.056 + 2*sw_polycd - {narrow:g})"
    head = (f"{{188.2/({effective} + 1.41)*sw_poly_head_res*(1 + sw_mm_sky130_fd_pr__res_generic_po_head"
            f"*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt({width:g}))}}")
    body = (f"{{sw_sky130_fd_pr__res_xhigh_po_rs*{length - 0.0592:g}/{effective}*(1 + sw_mm_sky130_fd_pr__res_xhigh_po"
            f"*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt({width * length:g}))}}")
    capacitor = f"sky130_fd_pr__model__parasitic__cap_p2ps w={{{width:g} - 0.056 + 2*sw_polycd}} l={length + 2.08:g} m=0.5"
    return [f"R{name}_head0 {r0} {name}_t1 fangm_xhigh_head r={head}",
            f"R{name}_body {name}_t1 {name}_t2 fangm_xhigh_body r={body}",
            f"R{name}_head1 {name}_t2 {r1} fangm_xhigh_head r={head}",
            f"X{name}_c0 {r0} {sub} {capacitor}",
            f"X{name}_c1 {r1} {sub} {capacitor}"]


def convert(text):
    lines, models_placed = [], False
    for line in text.splitlines():
        if line.strip().lower().startswith(".subckt"):
            models_placed = False
        instance = INSTANCE.match(line)
        if not instance:
            lines.append(line)
            continue
        length, width = LENGTH.search(line), WIDTH.search(line)
        # the fixed-width device that Magic extracts carries no w
        fixed = instance.group(5) is not None
        if not length or bool(width) == fixed:
            raise ValueError(f"res_xhigh_po without numeric w and l: {line.strip()}")
        if not models_placed:
            lines.extend(MODELS)
            models_placed = True
        name, r0, r1, sub = instance.group(1, 2, 3, 4)
        lines.extend(linear_resistor(name, r0, r1, sub, 0.35 if fixed else float(width.group(1)),
                                     float(length.group(1))))
    return "\n".join(lines) + "\n"


SEGMENT = re.compile(r"(?i)^\s*(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__res_xhigh_po_0p35)\s+l=([0-9.eE+-]+)\s*$")
CAPACITOR = re.compile(r"(?i)^\s*(c\S+)\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$")


def merge_series(text):
    """Join the extracted segments of each res_xhigh_po serpentine into one resistor.

    A net that only two segments and some capacitors reach is inside a serpentine. Its capacitors
    to other nets are split in halves onto the two ends of the joined resistor, and those between
    two inner nets of the same resistor are dropped. Each serpentine would otherwise cost hundreds
    of behavioural resistors in every channel run.
    """
    lines = text.splitlines()
    ports = set()
    touches = {}
    segments = {}
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports.update(words[2:])
        elif SEGMENT.match(line):
            found = SEGMENT.match(line)
            segments[index] = (found.group(2), found.group(3), found.group(4), float(found.group(6)))
            for net in found.group(2, 3):
                touches.setdefault(net, []).append(("segment", index))
        elif CAPACITOR.match(line):
            for net in CAPACITOR.match(line).group(2, 3):
                touches.setdefault(net, []).append(("capacitor", index))
        elif words[0][0].lower() in "xrcmdvief":
            for net in words[1:]:
                if "=" in net:
                    break
                touches.setdefault(net, []).append(("other", index))

    def inner(net):
        kinds = [kind for kind, _ in touches.get(net, [])]
        return net not in ports and kinds.count("segment") == 2 and "other" not in kinds

    drop, extra, seen = set(), [], set()
    for start, (first_end, second_end, body, _) in segments.items():
        if start in seen or (inner(first_end) and inner(second_end)):
            continue
        # walk from an outer end through inner nets
        end = second_end if inner(first_end) else first_end
        chain, nets, index = [], [], start
        while True:
            seen.add(index)
            chain.append(index)
            a, b, _, _ = segments[index]
            far = b if a == end else a
            if not inner(far):
                break
            nets.append(far)
            index = next(other for kind, other in touches[far] if kind == "segment" and other != index)
            end = far
        if len(chain) == 1:
            continue
        first, last = (first_end if not inner(first_end) else second_end), far
        length = sum(segments[index][3] for index in chain)
        drop.update(chain)
        extra.append(f"{SEGMENT.match(lines[chain[0]]).group(1)} {first} {last} {body} "
                     f"sky130_fd_pr__res_xhigh_po_0p35 l={length:.6g}")
        inside = set(nets)
        for net in nets:
            for kind, index in touches[net]:
                if kind != "capacitor" or index in drop:
                    continue
                drop.add(index)
                name, a, b, value = CAPACITOR.match(lines[index]).groups()
                other = b if a == net else a
                if other in inside:
                    continue
                for side, end_net in (("a", first), ("b", last)):
                    extra.append(f"{name}{side} {end_net} {other} {float(value) / 2:.6g}")
    kept = [line for index, line in enumerate(lines) if index not in drop]
    closing = max(index for index, line in enumerate(kept) if line.strip().lower().startswith(".ends"))
    return "\n".join(kept[:closing] + extra + kept[closing:]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=pathlib.Path)
    parser.add_argument("target", type=pathlib.Path)
    parser.add_argument("--merge-series", action="store_true",
                        help="join serpentine segments of an extracted netlist")
    parser.add_argument("--merge-only", action="store_true",
                        help="join the segments and leave the resistors as extracted")
    arguments = parser.parse_args()
    text = arguments.source.read_text()
    if ".subckt" not in text.lower():
        sys.exit(f"{arguments.source}: no .subckt")
    arguments.target.parent.mkdir(parents=True, exist_ok=True)
    if arguments.merge_series or arguments.merge_only:
        text = merge_series(text)
    arguments.target.write_text(text if arguments.merge_only else convert(text))


if __name__ == "__main__":
    main()
