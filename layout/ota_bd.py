#!/usr/bin/env python3
"""Draw ota_bd with klayout.db and write it as GDS."""
import argparse
import math
import pathlib

import klayout.db as db

# LAYERS (GDS number, datatype)
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, LI, MCON, MET1, VIA, MET2, VIA2, MET3 = (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
NSDM, PSDM, HVI, HVNTM, NPC, URPM, POLY_RS = (93, 44), (94, 20), (75, 20), (125, 20), (95, 20), (79, 20), (66, 13)
MET2_LABEL, MET2_PIN = (69, 5), (69, 16)

GRID = 0.005
CONTACT, CONTACT_PITCH = 0.17, 0.34
HEAD = {"n": 0.44, "p": 0.485}      # gate contact head beyond the diffusion
GATE_CONTACT = {"n": 0.19, "p": 0.235}   # gate licon to diffusion
ENDCAP = 0.13
IMPLANT = 0.125
WELL_ENCLOSURE = 0.33    # hv p-diffusion and n-tap
TRACK_WIDTH, TRACK_PITCH = 0.3, 0.7
STUB_METAL1, STUB_METAL3 = 0.29, 0.36
DEVICE_GAP = 1.0

# res_xhigh_po_0p35 segments, each extracted at its body length
RES_LENGTH, RES_PITCH = 23500.0, 0.7
WELL_SPACING = 2.5       # hv n-wells on different nets


def snap(value):
    return round(value / GRID) * GRID


class Cell:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {}

    def rect(self, layer, x1, y1, x2, y2):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layers[layer]).insert(box)
        return box

    def label(self, layer, text, x, y):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        self.top.shapes(self.layers[layer]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def merged(self, layer):
        """Merge overlapping shapes on a layer, so implants and wells are drawn as single polygons."""
        index = self.layers[layer]
        region = db.Region(self.top.shapes(index)).merged()
        self.top.shapes(index).clear()
        self.top.shapes(index).insert(region)


def contact_row(start, stop, size=CONTACT, pitch=CONTACT_PITCH, margin=0.0):
    """Centres of as many contacts as fit in [start + margin, stop - margin], centred."""
    room = stop - start - 2 * margin - size
    count = max(1, int(math.floor(room / pitch + 1e-9)) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + index * pitch for index in range(count)]


class Terminal:
    """A vertical stub start: x centre and the y where the stub leaves the device."""

    def __init__(self, net, x, y):
        self.net, self.x, self.y = net, x, y


def mos(cell, kind, x, y, width, length, nets, facing):
    """One g5v0d10v5 transistor, gate vertical, source left and drain right.

    facing is +1 when the routing channel lies above the device and -1 below; the gate contact
    head is on that side. Returns the source, gate and drain terminals.
    """
    source, gate, drain = nets
    extension = max(0.29, 0.85 - length / 2)
    x_gate = x + extension
    x_end = x_gate + length + extension
    cell.rect(DIFF, x, y, x_end, y + width)
    cell.rect(NSDM if kind == "n" else PSDM, x - IMPLANT, y - IMPLANT, x_end + IMPLANT, y + width + IMPLANT)

    # GATE
    near = y + width if facing > 0 else y
    far = y if facing > 0 else y + width
    cell.rect(POLY, x_gate, far - facing * ENDCAP, x_gate + length, near + facing * HEAD[kind])
    row_low, row_high = sorted((near + facing * GATE_CONTACT[kind], near + facing * (GATE_CONTACT[kind] + CONTACT)))
    for centre in contact_row(x_gate, x_gate + length, margin=0.08):
        cell.rect(LICON, centre - CONTACT / 2, row_low, centre + CONTACT / 2, row_high)
    licons = contact_row(x_gate, x_gate + length, margin=0.08)
    cell.rect(NPC, min(licons) - CONTACT / 2 - 0.1, row_low - 0.1, max(licons) + CONTACT / 2 + 0.1, row_high + 0.1)
    cell.rect(LI, x_gate, row_low, x_gate + length, row_high)
    x_centre = x_gate + length / 2
    cell.rect(MCON, x_centre - CONTACT / 2, row_low, x_centre + CONTACT / 2, row_high)
    gate_terminal = Terminal(gate, x_centre, row_low - 0.06 if facing > 0 else row_high + 0.06)

    # SOURCE AND DRAIN
    terminals = []
    for net, x_left in ((source, x + 0.06), (drain, x_end - 0.06 - CONTACT)):
        for centre in contact_row(y, y + width, margin=0.065):
            cell.rect(LICON, x_left, centre - CONTACT / 2, x_left + CONTACT, centre + CONTACT / 2)
        cell.rect(LI, x_left, y - 0.02, x_left + CONTACT, y + width + 0.02)
        for centre in contact_row(y, y + width, pitch=0.36, margin=0.195 if width > 0.6 else 0.0):
            cell.rect(MCON, x_left, centre - CONTACT / 2, x_left + CONTACT, centre + CONTACT / 2)
        terminals.append(Terminal(net, x_left + CONTACT / 2, far))
    return [terminals[0], gate_terminal, terminals[1]], (x, y, x_end, y + width)


def tap(cell, kind, x1, y1, x2, y2, net):
    """A contacted tap strip; kind n is an n-well tap, p a substrate tap. Returns its metal1 box."""
    cell.rect(TAP, x1, y1, x2, y2)
    cell.rect(NSDM if kind == "n" else PSDM, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    horizontal = (x2 - x1) >= (y2 - y1)
    if horizontal:
        y_mid = (y1 + y2) / 2
        for centre in contact_row(x1, x2, margin=0.06):
            cell.rect(LICON, centre - CONTACT / 2, y_mid - CONTACT / 2, centre + CONTACT / 2, y_mid + CONTACT / 2)
        cell.rect(LI, x1, y_mid - CONTACT / 2 - 0.08, x2, y_mid + CONTACT / 2 + 0.08)
        for centre in contact_row(x1, x2, pitch=0.36, margin=0.06):
            cell.rect(MCON, centre - CONTACT / 2, y_mid - CONTACT / 2, centre + CONTACT / 2, y_mid + CONTACT / 2)
        return cell.rect(MET1, x1, y_mid - 0.145, x2, y_mid + 0.145)
    x_mid = (x1 + x2) / 2
    for centre in contact_row(y1, y2, margin=0.06):
        cell.rect(LICON, x_mid - CONTACT / 2, centre - CONTACT / 2, x_mid + CONTACT / 2, centre + CONTACT / 2)
    cell.rect(LI, x_mid - CONTACT / 2 - 0.08, y1, x_mid + CONTACT / 2 + 0.08, y2)
    for centre in contact_row(y1, y2, pitch=0.36, margin=0.06):
        cell.rect(MCON, x_mid - CONTACT / 2, centre - CONTACT / 2, x_mid + CONTACT / 2, centre + CONTACT / 2)
    return cell.rect(MET1, x_mid - 0.145, y1, x_mid + 0.145, y2)


def resistor(cell, x, y, segments, body, first, last):
    """Serpentine of res_xhigh_po_0p35 segments joined on li, with both ends at the bottom (y)."""
    half = 0.175
    body_low, body_high = y + 2.08, y + 2.08 + body
    terminals = []
    for index in range(segments):
        x_mid = x + index * RES_PITCH + half
        cell.rect(POLY, x_mid - half, y, x_mid + half, body_high + 2.08)
        cell.rect(POLY_RS, x_mid - half, body_low, x_mid + half, body_high)
        for low, high in ((body_low - 2.0, body_low), (body_high, body_high + 2.0)):
            cell.rect(LICON, x_mid - 0.095, low, x_mid + 0.095, high)
        bottom_pair = index + 1 if index % 2 else index - 1
        top_pair = index + 1 if index % 2 == 0 else index - 1
        # heads are joined on li to the neighbour on each end; the two outer bottoms are terminals
        if index in (0, segments - 1):
            cell.rect(LI, x_mid - half, body_low - 2.08, x_mid + half, body_low + 0.08)
            for centre in contact_row(body_low - 2.0, body_low, pitch=0.36, margin=0.0):
                cell.rect(MCON, x_mid - CONTACT / 2, centre - CONTACT / 2, x_mid + CONTACT / 2, centre + CONTACT / 2)
            cell.rect(MET1, x_mid - 0.145, body_low - 2.05, x_mid + 0.145, body_low + 0.05)
            terminals.append(Terminal(first if index == 0 else last, x_mid, body_low - 2.05))
        elif bottom_pair > index:
            cell.rect(LI, x_mid - half, body_low - 2.08, x_mid + RES_PITCH + half, body_low + 0.08)
        if top_pair > index:
            cell.rect(LI, x_mid - half, body_high - 0.08, x_mid + RES_PITCH + half, body_high + 2.08)
    x_end = x + (segments - 1) * RES_PITCH + 2 * half
    cell.rect(PSDM, x - 0.11, y - 0.11, x_end + 0.11, body_high + 2.19)
    cell.rect(NPC, x - 0.095, y - 0.095, x_end + 0.095, body_high + 2.175)
    cell.rect(URPM, x - 0.46, y - 0.2, x_end + 0.46, body_high + 2.28)
    return terminals, (x, y, x_end, body_high + 2.08)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=pathlib.Path)
    arguments = parser.parse_args()
    cell = Cell("ota_bd")
    terminals = []

    # NMOS ROW
    # Each mirror is five diode units (A) and six series units (B), placed B A B A B A B A B A B so
    # that both groups share a centre; a dummy closes each end.
    x = 2.0
    n_row = []
    for side, (diode, series, chain) in enumerate(((
            "d1", "out", ["out", "n3a", "n3b", "n3c", "n3d", "n3e", "vss"]),
            ("d2", "pg", ["pg", "n4a", "n4b", "n4c", "n4d", "n4e", "vss"]))):
        if side == 0:
            n_row.append(("vss", "vss", "vss", 2, 8))
        stage = 0
        for position in range(11):
            if position % 2:
                n_row.append(("vss", diode, diode, 2, 8))
            else:
                n_row.append((chain[stage + 1], diode, chain[stage], 2, 8))
                stage += 1
    n_row.append(("vss", "vss", "vss", 2, 8))
    n_row += [("vss", "d1", "vc", 0.5, 20), ("vss", "pd", "d1", 0.42, 1), ("vss", "pd", "d2", 0.42, 1)]
    n_boxes = []
    for source, gate, drain, width, length in n_row:
        found, box = mos(cell, "n", x, 0.0, width, length, (source, gate, drain), +1)
        terminals += [(terminal, "n") for terminal in found]
        n_boxes.append(box)
        x = box[2] + DEVICE_GAP
    n_right = x - DEVICE_GAP
    cell.rect(HVI, 2.0 - 0.185, -0.185, n_right + 0.185, 2.0 + 0.185)
    cell.rect(HVNTM, 2.0 - 0.185, -0.185, n_right + 0.185, 2.0 + 0.185)
    cell.merged(NSDM)
    substrate_tap = tap(cell, "p", 0.6, -1.4, n_right, -0.98, "vss")

    # CHANNEL
    y_pad = 2.0 + HEAD["n"] + 0.6
    nets = sorted({terminal.net for terminal, _ in terminals} | {
        "vdd", "ibias", "s1", "s2", "inp", "inn", "c3", "c4", "vc", "v1", "pdb"})
    y_track = {net: y_pad + 0.8 + index * TRACK_PITCH for index, net in enumerate(nets)}
    y_channel_top = y_pad + 0.8 + len(nets) * TRACK_PITCH

    # PMOS ROW
    # The input devices sit at the two ends of the row, each in a well tied to its partner's source.
    # Between them are the cascode bias device in a well of its own and the vdd well, where the tail
    # units sit between the ten diode units with a dummy at each end.
    y_p = y_channel_top + HEAD["p"] + 0.8

    def own_well(x_left, device, bulk):
        found, box = mos(cell, "p", x_left + WELL_ENCLOSURE, y_p, device[3], device[4], device[:3], -1)
        terminals.extend((terminal, "p") for terminal in found)
        x_tap = box[2] + 0.76
        tap(cell, "n", x_tap, y_p, x_tap + 0.42, y_p + device[3], bulk)
        terminals.append((Terminal(bulk, x_tap + 0.21, y_p), "p"))
        cell.rect(MET1, x_tap + 0.21 - 0.145, y_p - 0.1, x_tap + 0.21 + 0.145, y_p + device[3])
        well = (x_left, y_p - WELL_ENCLOSURE, x_tap + 0.42 + WELL_ENCLOSURE, y_p + device[3] + WELL_ENCLOSURE)
        cell.rect(NWELL, *well)
        cell.rect(HVI, *well)
        return well

    wells = [own_well(3.0, ("s1", "inp", "d1", 8, 2), "s2")]
    wells.append(own_well(wells[-1][2] + WELL_SPACING, ("v1", "vc", "vc", 0.42, 4), "v1"))

    x_vdd_left = wells[-1][2] + WELL_SPACING + WELL_ENCLOSURE
    x = x_vdd_left
    vdd_row = [("vdd", "vdd", "vdd", 1, 16)]
    vdd_row += [("vdd", "ibias", "ibias", 1, 16)] * 5
    vdd_row += [("vdd", "ibias", "s1", 1, 16), ("vdd", "ibias", "s2", 1, 16)]
    vdd_row += [("vdd", "ibias", "ibias", 1, 16)] * 5
    vdd_row += [("vdd", "vdd", "vdd", 1, 16)]
    vdd_row += [("vdd", "pg", "c3", 1, 8), ("c3", "vc", "pg", 0.42, 4), ("vdd", "pg", "c4", 1, 8),
                ("c4", "vc", "out", 0.42, 4), ("vdd", "v1", "v1", 1, 8), ("vdd", "pdb", "ibias", 0.42, 1),
                ("vdd", "pdb", "pg", 0.42, 1)]
    p_boxes = []
    for source, gate, drain, width, length in vdd_row:
        found, box = mos(cell, "p", x, y_p, width, length, (source, gate, drain), -1)
        terminals += [(terminal, "p") for terminal in found]
        p_boxes.append(box)
        x = box[2] + DEVICE_GAP
    vdd_right = x - DEVICE_GAP
    y_top = max(box[3] for box in p_boxes)
    well_tap = tap(cell, "n", x_vdd_left, y_top + 0.6, vdd_right, y_top + 1.02, "vdd")
    vdd_well = (x_vdd_left - WELL_ENCLOSURE, y_p - WELL_ENCLOSURE, vdd_right + WELL_ENCLOSURE,
                y_top + 1.02 + WELL_ENCLOSURE)
    cell.rect(NWELL, *vdd_well)
    cell.rect(HVI, *vdd_well)
    # the well tap reaches the vdd track past the row's right end
    x_vdd = vdd_right + 0.6
    cell.rect(MET1, vdd_right - 0.3, well_tap.bottom, x_vdd + 0.145, well_tap.top)
    terminals.append((Terminal("vdd", x_vdd, well_tap.bottom), "p"))

    wells.append(own_well(vdd_well[2] + WELL_SPACING, ("s2", "inn", "d2", 8, 2), "s1"))

    # DEGENERATION RESISTOR
    # A serpentine over the whole p row, so it lies between the two input devices; its ends drop
    # to the channel past both ends of the row.
    segments = 2 * math.ceil((wells[-1][2] + 1.0 - 1.0) / RES_PITCH / 2) + 2
    y_res = max(well[3] for well in wells + [vdd_well]) + 1.5
    found, box = resistor(cell, 1.0, y_res, segments, RES_LENGTH / segments, "s2", "s1")
    terminals += [(terminal, "p") for terminal in found]
    cell.merged(PSDM)
    cell.merged(NWELL)
    cell.merged(HVI)

    # STUBS AND TRACKS
    # p-row terminals drop to their track on metal1 (via1); n-row terminals rise on metal3 from a
    # via1 and via2 stack just above the row.
    spans = {}
    for terminal, row in terminals:
        y_end = y_track[terminal.net]
        spans.setdefault(terminal.net, []).append(terminal.x)
        if row == "p":
            cell.rect(MET1, terminal.x - STUB_METAL1 / 2, y_end - 0.17, terminal.x + STUB_METAL1 / 2, terminal.y)
            cell.rect(VIA, terminal.x - 0.075, y_end - 0.075, terminal.x + 0.075, y_end + 0.075)
        else:
            cell.rect(MET1, terminal.x - STUB_METAL1 / 2, terminal.y - 0.1, terminal.x + STUB_METAL1 / 2, y_pad + 0.2)
            cell.rect(VIA, terminal.x - 0.075, y_pad - 0.075, terminal.x + 0.075, y_pad + 0.075)
            cell.rect(MET2, terminal.x - 0.2, y_pad - 0.2, terminal.x + 0.2, y_pad + 0.2)
            cell.rect(VIA2, terminal.x - 0.1, y_pad - 0.1, terminal.x + 0.1, y_pad + 0.1)
            cell.rect(MET3, terminal.x - STUB_METAL3 / 2, y_pad - 0.2, terminal.x + STUB_METAL3 / 2, y_end + 0.2)
            cell.rect(VIA2, terminal.x - 0.1, y_end - 0.1, terminal.x + 0.1, y_end + 0.1)

    # the substrate tap rises to the vss track on metal3 left of the n row
    x_vss = 0.4
    cell.rect(MET1, x_vss - 0.2, substrate_tap.bottom, 2.0, substrate_tap.top)
    cell.rect(MET1, x_vss - 0.2, substrate_tap.bottom, x_vss + 0.2, y_pad + 0.2)
    cell.rect(VIA, x_vss - 0.075, y_pad - 0.075, x_vss + 0.075, y_pad + 0.075)
    cell.rect(MET2, x_vss - 0.2, y_pad - 0.2, x_vss + 0.2, y_pad + 0.2)
    cell.rect(VIA2, x_vss - 0.1, y_pad - 0.1, x_vss + 0.1, y_pad + 0.1)
    cell.rect(MET3, x_vss - STUB_METAL3 / 2, y_pad - 0.2, x_vss + STUB_METAL3 / 2, y_track["vss"] + 0.2)
    cell.rect(VIA2, x_vss - 0.1, y_track["vss"] - 0.1, x_vss + 0.1, y_track["vss"] + 0.1)
    spans["vss"].append(x_vss)

    for net, xs in spans.items():
        y_mid = y_track[net]
        left = 0.0 if net in PORTS else min(xs) - 0.3
        cell.rect(MET2, left, y_mid - TRACK_WIDTH / 2, max(xs) + 0.3, y_mid + TRACK_WIDTH / 2)
        if net in PORTS:
            cell.rect(MET2_PIN, 0.0, y_mid - TRACK_WIDTH / 2, 0.6, y_mid + TRACK_WIDTH / 2)
            cell.label(MET2_LABEL, net, 0.3, y_mid)
    missing = [net for net in PORTS if net not in spans]
    if missing:
        raise SystemExit(f"ports with no terminal: {missing}")

    arguments.gds.parent.mkdir(parents=True, exist_ok=True)
    cell.layout.write(str(arguments.gds))


PORTS = ["vdd", "vss", "inp", "inn", "out", "ibias", "pd", "pdb"]

if __name__ == "__main__":
    main()
