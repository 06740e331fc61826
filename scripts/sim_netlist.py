#!/usr/bin/env python3
"""Write the simulation copy of a cell netlist, with the res_xhigh_po temperature coefficient and noise restored."""
import argparse
import pathlib
import re
import sys

# ngspice treats the kit's res_xhigh_po body as a behavioural resistor because it depends on its own
# voltage, so it drops tc1 and tc2 and makes no noise. Each body length is scaled by xhigh_tcf, which
# benches/xhigh_tc.spice sets from the run's temperature, and a floating current source copies the
# thermal noise of a plain resistor of the same value. Neither changes DC or transient results, and the
# schematic in cells/ stays as drawn.
INSTANCE = re.compile(r"(?i)^\s*(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__res_xhigh_po(_0p35)?\b")
NUMBER = r"([0-9.]+(?:e[-+]?[0-9]+)?)"
LENGTH = re.compile(rf"(?i)(\bl\s*=\s*){NUMBER}\b")
WIDTH = re.compile(rf"(?i)\bw\s*=\s*{NUMBER}\b")
END_LENGTH = 0.0592


def body_resistance(width, length):
    """The kit's body resistance as a brace expression: sheet resistance times squares."""
    narrow = 0.0672 * max(0.69 - width, 0.0)
    return (f"{{sw_sky130_fd_pr__res_xhigh_po_rs*(({length:g} - {END_LENGTH})*xhigh_tcf)"
            f"/({width:g} - 0.056 + 2*sw_polycd - {narrow:g})}}")


def convert(text):
    lines = []
    for line in text.splitlines():
        instance = INSTANCE.match(line)
        if not instance:
            lines.append(line)
            continue
        length, width = LENGTH.search(line), WIDTH.search(line)
        # the fixed-width device that Magic extracts carries no w
        fixed = instance.group(5) is not None
        if not length or bool(width) == fixed:
            raise ValueError(f"res_xhigh_po without numeric w and l: {line.strip()}")
        body_width = 0.35 if fixed else float(width.group(1))
        value = float(length.group(2))
        scaled = f"{length.group(1)}{{({value:g} - {END_LENGTH})*xhigh_tcf + {END_LENGTH}}}"
        lines.append(line[:length.start()] + scaled + line[length.end():])

        name, r0, r1 = instance.group(1), instance.group(2), instance.group(3)
        noise = f"{name}_noise"
        lines.append(f"R{noise} {noise} 0 {body_resistance(body_width, value)}")
        lines.append(f"V{noise} {noise} 0 0")
        lines.append(f"F{noise} {r0} {r1} V{noise} 1")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=pathlib.Path)
    parser.add_argument("target", type=pathlib.Path)
    arguments = parser.parse_args()
    text = arguments.source.read_text()
    if ".subckt" not in text.lower():
        sys.exit(f"{arguments.source}: no .subckt")
    arguments.target.parent.mkdir(parents=True, exist_ok=True)
    arguments.target.write_text(convert(text))


if __name__ == "__main__":
    main()
