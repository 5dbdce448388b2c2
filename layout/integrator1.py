"""Layout of the first integrator, drawn from the kit's layers."""

import argparse
import re
from pathlib import Path

import klayout.db as db

from array_map import cap_map, cap_nets

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"

# Device sizes: (kind, w, l, fingers) for a MOS, kind nfet, pfet, nfet_lvt or pfet_lvt;
# (mim, w, l) for a MIM; (res_0p35 or res_5p73, l, segments) for a poly resistor.
SIZES = {
    # OTA1 bias and input stage
    "ota.reference": ("pfet_lvt", 5.6, 0.5, 1),
    "ota.reference_hold": ("mim", 22.21, 22.21),
    "ota.cascode_feed": ("pfet_lvt", 5.6, 0.5, 1),
    "ota.cascode_shift": ("res_0p35", 12, 1),
    "ota.cascode_diode": ("nfet_lvt", 2, 0.3, 1),
    "ota.tail": ("pfet_lvt", 56, 0.5, 10),
    "ota.input": ("pfet_lvt", 96, 0.35, 16),  # drawn as two halves a side, ABBA
    "ota.sink": ("nfet_lvt", 14, 0.3, 4),
    "ota.cascode": ("nfet_lvt", 8, 0.3, 4),
    "ota.fold": ("pfet_lvt", 16.8, 0.5, 3),
    "ota.split": ("res_0p35", 200, 8),  # eight straight 25 um segments in series
    "ota.split_bypass": ("mim", 3.01, 3.01),
    # OTA1 second stage and compensation
    "ota.driver": ("nfet_lvt", 30, 0.3, 10),
    "ota.load": ("pfet_lvt", 78.4, 0.5, 14),
    "ota.control": ("pfet_lvt", 33.6, 0.5, 6),
    "ota.zero": ("res_5p73", 16, 1),
    "ota.miller": ("mim", 9.85, 9.85),
    # OTA1 common-mode feedback
    "ota.sense": ("mim", 6.92, 6.92),
    "ota.swap": ("mim", 6.92, 6.92),
    "ota.cmfb_switch": ("nfet", 1, 0.15, 1),
    # bootstrapped input switch
    "boot.switch": ("nfet", 10, 0.15, 4),
    "boot.capacitor": ("mim", 14, 14),
    "boot.charge": ("pfet", 2, 0.15, 1),
    "boot.bottom_low": ("nfet", 2, 0.15, 1),
    "boot.top": ("pfet", 4, 0.15, 2),
    "boot.bottom_in": ("nfet", 2, 0.15, 1),
    "boot.top_start": ("nfet", 1, 0.15, 1),
    "boot.top_hold": ("nfet", 0.42, 0.3, 1),
    "boot.top_off": ("pfet", 1, 0.15, 1),
    "boot.cascode": ("nfet", 4, 0.15, 2),
    "boot.off": ("nfet", 4, 0.15, 2),
    "boot.bottom_hold": ("nfet", 8, 0.15, 2),
    "boot.hold_n": ("nfet", 0.42, 0.15, 1),
    "boot.hold_p": ("pfet", 0.84, 0.15, 1),
    # integrator switches
    "reset_u": ("nfet", 4, 0.15, 1),
    "inner": ("nfet", 4, 0.15, 1),
    "transfer": ("nfet", 8, 0.15, 2),  # two fingers, where the schematic has one
    "unit": ("mim", 6.17, 6.17),
    # sel inverters
    "sel.p": ("pfet", 1.26, 0.15, 1),
    "sel.n": ("nfet", 0.63, 0.15, 1),
    # DAC unit switches and reference inverter
    "dac.reset": ("nfet", 1, 0.15, 1),
    "dac.connect_n": ("nfet", 2, 0.15, 1),
    "dac.connect_p": ("pfet_lvt", 4, 0.35, 1),
    "dac.refp": ("pfet_lvt", 2, 0.35, 1),
    "dac.refn": ("nfet", 1, 0.15, 1),
    # DAC connect gating
    "connect.sense": ("nfet_lvt", 1, 0.15, 1),
    "connect.read_n": ("nfet_lvt", 1, 0.15, 1),
    "connect.read_p": ("pfet", 0.42, 0.5, 1),
    "connect.keeper": ("pfet", 0.42, 0.5, 1),
    "connect.nand_n": ("nfet", 1, 0.15, 1),
    "connect.nand_p": ("pfet", 1, 0.15, 1),
    "connect.drive_n": ("nfet", 2, 0.15, 1),
    "connect.drive_p": ("pfet", 4, 0.15, 1),
    "connect.drive_b_n": ("nfet", 4, 0.15, 1),
    "connect.drive_b_p": ("pfet", 8, 0.15, 2),
}

L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13),
    "m1.label": (68, 5), "m2.label": (69, 5), "m3.label": (70, 5), "m4.label": (71, 5),
}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Cell:
    """A cell with its pins: name -> (x, y, layer) where a met2 drop may start."""

    def __init__(self, layout, name):
        self.layout, self.cell, self.pins = layout, layout.create_cell(name), {}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layout.layer(*L[layer])).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def bbox(self):
        return self.cell.dbbox()

    def pin(self, name, x, y, below):
        """A met2 pad at (x, y) on the via from the layer below (m1 or m3), where a drop starts."""
        x, y = snap(x), snap(y)
        self.square("via1" if below == "m1" else "via2", x, y, 0.15 if below == "m1" else 0.2)
        self.box("m2", x - 0.16, y - 0.2, x + 0.16, y + 0.2)
        self.pins[name] = (x, y)


def cuts(start, stop, size, space, margin):
    """Centres of a row of cuts of one size that fits between start and stop with a margin."""
    room = stop - start - 2 * margin
    count = max(1, int((room - size) / (size + space) + 1e-9) + 1)
    span = count * size + (count - 1) * space
    first = (start + stop) / 2 - span / 2 + size / 2
    return [snap(first + n * (size + space)) for n in range(count)]


def licons(cell, x, y1, y2):
    """A column of diffusion or tap contacts with li over them."""
    for y in cuts(y1, y2, 0.17, 0.17, 0.06):
        cell.square("licon", x, y, 0.17)


def mcons(cell, x, y1, y2):
    for y in cuts(y1, y2, 0.17, 0.19, 0.0):
        cell.square("mcon", x, y, 0.17)


def mos(layout, name, kind, w, l, fingers):
    """A MOS of given total width, length and fingers, with its tap and (for PMOS) its well.

    Pins: g on the left of the gate bar, d on the drain bar above, s and b at the right.
    """
    cell = Cell(layout, name)
    channel = "n" if kind.startswith("nfet") else "p"
    finger = snap(w / fingers)
    pitch = l + 0.29
    right = 0.58 + fingers * l + (fingers - 1) * 0.29
    cell.box("diff", 0, 0, right, finger)
    contacts = [j * pitch + 0.145 for j in range(fingers + 1)]
    bar = (finger + 0.17, finger + 0.50)
    for n in range(fingers):
        x = 0.29 + n * pitch
        cell.box("poly", x, -0.13, x + l, bar[0])
    # gate bar, contacted on li above the sources
    cell.box("poly", -0.62, bar[0], right, bar[1])
    gate_y = (bar[0] + bar[1]) / 2
    for x in [-0.35] + contacts[::2]:
        cell.square("licon", x, gate_y, 0.17)
    cell.box("npc", -0.62, gate_y - 0.185, right + 0.05, gate_y + 0.185)
    cell.box("li", -0.515, gate_y - 0.085, (contacts[-1] if fingers % 2 == 0 else contacts[-2]) + 0.165,
             gate_y + 0.085)
    cell.square("mcon", -0.35, gate_y, 0.17)
    cell.square("m1", -0.35, gate_y, 0.32)
    cell.pin("g", -0.35, gate_y, "m1")
    # sources and drains
    drain_bar = (finger + 0.60, finger + 0.92)
    source_bar = (-0.69, -0.37)
    drains = contacts[1::2]
    for j, x in enumerate(contacts):
        licons(cell, x, 0, finger)
        li_bottom, li_top = 0.06 - 0.08, finger - 0.06 + 0.08
        if finger < 0.5:
            li_bottom, li_top = finger / 2 - 0.165, finger / 2 + 0.165
        cell.box("li", x - 0.085, li_bottom, x + 0.085, li_top)
        mcons(cell, x, li_bottom, li_top)
        if j % 2:
            cell.box("m1", x - 0.115, li_bottom - 0.06, x + 0.115, drain_bar[1])
        else:
            cell.box("m1", x - 0.115, source_bar[0], x + 0.115, li_top + 0.06)
    drain_x = drains[len(drains) // 2]
    cell.box("m1", min(drains[0] - 0.115, drain_x - 0.16), drain_bar[0], max(drains[-1] + 0.115, drain_x + 0.16), drain_bar[1])
    cell.pin("d", drain_x, sum(drain_bar) / 2, "m1")
    source_x = right + 0.4
    cell.box("m1", 0.145 - 0.115, source_bar[0], source_x + 0.16, source_bar[1])
    cell.pin("s", source_x, sum(source_bar) / 2, "m1")
    # body tap along the bottom
    tap = (-1.40, -0.99)
    tap_y = sum(tap) / 2
    cell.box("tap", 0, tap[0], right, tap[1])
    for x in cuts(0, right, 0.17, 0.17, 0.12):
        cell.square("licon", x, tap_y, 0.17)
    cell.box("li", 0.04, tap_y - 0.085, right - 0.04, tap_y + 0.085)
    for x in cuts(0.04, right - 0.04, 0.17, 0.19, 0.0):
        cell.square("mcon", x, tap_y, 0.17)
    body_x = right + 0.9
    cell.box("m1", 0.0, tap_y - 0.16, body_x + 0.16, tap_y + 0.16)
    cell.pin("b", body_x, tap_y, "m1")
    # implants, well and threshold
    device_implant, tap_implant = ("nsdm", "psdm") if channel == "n" else ("psdm", "nsdm")
    cell.box(device_implant, -0.125, -0.125, right + 0.125, finger + 0.125)
    cell.box(tap_implant, -0.125, tap[0] - 0.125, right + 0.125, tap[1] + 0.125)
    if channel == "p":
        cell.box("nwell", -0.18, tap[0] - 0.18, right + 0.18, finger + 0.18)
    if kind.endswith("lvt"):
        cell.box("lvtn", -0.18, -0.18, right + 0.18, finger + 0.18)
    return cell


def mim(layout, name, w, l):
    """A cap_mim_m3_1 of capm w by l. Pins: top plate (met4, brought down to a met3 pad) and bottom plate."""
    cell = Cell(layout, name)
    cell.box("m3", 0, 0, w + 0.4, l + 1.0)
    cell.box("capm", 0.2, 0.2, w + 0.2, l + 0.2)
    cell.box("m4", 0.395, 0.395, w + 0.005, l + 0.005)
    for x in cuts(0.2, w + 0.2, 0.2, 0.2, 0.385):
        for y in cuts(0.2, l + 0.2, 0.2, 0.2, 0.385):
            cell.square("via3", x, y, 0.2)
    # top plate out over the bottom plate's edge to a pad of its own
    top_x = snap(0.2 + w * 0.25)
    pad = (l + 1.6, l + 2.4)
    cell.box("m4", top_x - 0.3, l - 0.4, top_x + 0.3, pad[1])
    cell.box("m3", top_x - 0.3, pad[0], top_x + 0.3, pad[1])
    cell.square("via3", top_x, pad[0] + 0.2, 0.2)
    cell.pin("top", top_x, pad[1] - 0.2, "m3")
    cell.pin("bottom", 0.2 + w * 0.75, l + 0.7, "m3")
    return cell


def resistor(layout, name, width, length, segments):
    """A high-resistance poly resistor as straight segments in series, each with the kit's contact heads.

    Pins: a and b, the two ends of the chain.
    """
    cell = Cell(layout, name)
    part = snap(length / segments)
    head = 2.08
    pitch = snap(max(width + 1.6, 2.0))
    top = part + 2 * head
    for n in range(segments):
        x = n * pitch
        cell.box("poly", x, 0, x + width, top)
        cell.box("polyres", x, head, x + width, top - head)
        for y1, y2 in ((0.08, 2.08), (top - 2.08, top - 0.08)):
            for cx in cuts(x, x + width, 0.19, 0.52, 0.08 if width < 1 else 0.285):
                cell.box("licon", cx - 0.095, y1, cx + 0.095, y2)
            cell.box("li", x, y1 - 0.08, x + width, y2 + 0.08)
            for cx in cuts(x, x + width, 0.17, 0.19, 0.09 if width < 1 else 0.2):
                for cy in cuts(y1, y2, 0.17, 0.19, 0.0):
                    cell.square("mcon", cx, cy, 0.17)
            cell.box("m1", x + 0.05 if width < 1 else x + 0.1, y1 - 0.05, x + width - (0.05 if width < 1 else 0.1), y2 + 0.05)
    span = (segments - 1) * pitch + width
    rpm = max(0.0, (1.27 - width) / 2) + 0.2 if width < 1.27 else 0.2
    cell.box("rpm", -rpm, -0.2, span + rpm, top + 0.2)
    cell.box("psdm", -0.11, -0.11, span + 0.11, top + 0.11)
    cell.box("npc", -0.095, -0.095, span + 0.095, top + 0.095)
    # join the segments alternately at the top and the bottom on met1
    for n in range(segments - 1):
        x1, x2 = n * pitch, (n + 1) * pitch + width
        y1, y2 = (top - 0.55, top - 0.05) if n % 2 == 0 else (0.05, 0.55)
        cell.box("m1", x1 + 0.05, y1, x2 - 0.05, y2)
    # end pads beside the chain, so that the two drops never share a column
    last = (segments - 1) * pitch
    end_y = top - 1.08 if segments % 2 else 1.08
    cell.box("m1", -0.8, 0.5, width - 0.05, 1.66)
    cell.pin("a", -0.5, 1.08, "m1")
    cell.box("m1", last + 0.05, end_y - 0.58, last + width + 0.8, end_y + 0.58)
    cell.pin("b", last + width + 0.5, end_y, "m1")
    return cell


def device(layout, key, name=None):
    """The generator for one row of the size table."""
    kind, *size = SIZES[key]
    name = name or re.sub(r"\W", "_", key)
    if kind == "mim":
        return mim(layout, name, *size)
    if kind.startswith("res_"):
        return resistor(layout, name, {"res_0p35": 0.35, "res_5p73": 5.73}[kind], *size)
    return mos(layout, name, kind, *size)


MODELS = {"nfet": "nfet_01v8", "pfet": "pfet_01v8", "nfet_lvt": "nfet_01v8_lvt", "pfet_lvt": "pfet_01v8_lvt",
          "mim": "cap_mim_m3_1", "res_0p35": "res_high_po_0p35", "res_5p73": "res_high_po_5p73"}


def device_line(key, nets):
    """The schematic line of one device of the table, as the cell files write it."""
    kind, *size = SIZES[key]
    model = "sky130_fd_pr__" + MODELS[kind]
    if kind == "mim":
        return f"x {' '.join(nets)} {model} w={size[0]:g} l={size[1]:g}"
    if kind.startswith("res_"):
        return f"x {' '.join(nets)} {model} l={size[0]:g}"
    w, l, fingers = size
    return f"x {' '.join(nets)} {model} w={w:g} l={l:g} nf={fingers}"


def write_devices(folder):
    """Each kind of device alone, with a schematic and a configuration, for DRC and LVS before the cell."""
    folder.mkdir(parents=True, exist_ok=True)
    names, seen = [], set()
    for key, (kind, *size) in SIZES.items():
        if (kind, *size) in seen:
            continue
        seen.add((kind, *size))
        name = "device_" + re.sub(r"\W", "_", key)
        layout = db.Layout()
        layout.dbu = 0.001
        part = device(layout, key, name + "_part")
        top = layout.create_cell(name)
        top.insert(db.DCellInstArray(part.cell.cell_index(), db.DTrans()))
        if kind == "mim":
            order, ports = ("top", "bottom"), ["top", "bottom"]
        elif kind.startswith("res_"):
            order, ports = ("a", "b"), ["a", "b", "b"]
        else:
            order, ports = ("d", "g", "s", "b"), ["d", "g", "s", "b"]
        for pin in order:
            x, y = part.pins[pin]
            top.shapes(layout.layer(*L["m2.label"])).insert(db.DText(pin, x, y))
        if kind.startswith("res_"):
            ports = ["a", "b", "body"]
            # the resistor's body terminal is the substrate, tied by a tap of its own
            tap = Cell(layout, name + "_tap")
            tap.box("tap", 0, 0, 0.6, 0.6)
            tap.square("licon", 0.3, 0.3, 0.17)
            tap.box("li", 0.1, 0.1, 0.5, 0.5)
            tap.square("mcon", 0.3, 0.3, 0.17)
            tap.box("m1", 0.07, 0.07, 0.53, 0.53)
            tap.box("psdm", -0.125, -0.125, 0.725, 0.725)
            tap.pin("body", 0.3, 0.3, "m1")
            box = part.bbox()
            top.insert(db.DCellInstArray(tap.cell.cell_index(), db.DTrans(box.left - 3, box.bottom)))
            top.shapes(layout.layer(*L["m2.label"])).insert(db.DText("body", box.left - 2.7, box.bottom + 0.3))
        layout.write(str(folder / f"{name}.gds"))
        line = device_line(key, ports).replace("x ", "x1 ", 1)
        (folder / f"{name}.spice").write_text(f".subckt {name} {' '.join(ports)}\n{line}\n.ends {name}\n")
        names.append(name)
    config = folder / "devices.toml"
    rel = folder.relative_to(ROOT)
    config.write_text(
        'kind = "analog"\nkit = "sky130"\n\n[library]\n'
        f'cells = [{", ".join(repr(n).replace(chr(39), chr(34)) for n in names)}]\n'
        f'layout = "{rel}/{{cell}}.gds"\nschematic = "{rel}/{{cell}}.spice"\n\n'
        + "".join(f'[[corner]]\nname = "{n}"\nprocess = "{p}"\nvdd = {v}\ntemp = {t}\n\n'
                  for n, p, v, t in (("tt", "tt", 1.8, 27), ("ss_hot", "ss", 1.62, 85), ("ff_cold", "ff", 1.98, -40))))
    return names


GAP = 1.4  # between devices of a row: keeps unrelated wells and taps apart
ROW_WIDTH = 150.0
TRACK = 0.7  # met3 channel and met4 spine pitch
SPINE_GAP = 3.0  # from the nearest spine to the first device
REGION_GAP = 10.0  # between regions, room for the wiring that joins them
WIDE = 2.0  # track and spine pitch beside a settling-critical net
ROW_TRACK, ROW_WIDE = 0.5, 1.0  # bottom-plate track pitch in the array's row channels, and beside u and x1
# At the minimum pitch the long parallel runs put 50 to 70 fF between neighbours.
CRITICAL = {"phi1d_boost", "phi2d_boost", "sample_p", "sample_n", "summing_p", "summing_n", "up", "un", "x1p", "x1n",
            "inp", "inn", "sensep", "sensen", "out", "phi1d", "phi1d_b", "phi", "phi_b"}


def distances(nets, narrow=TRACK, wide=WIDE):
    """Distance of each track from the first, wider beside a settling-critical net."""
    place, distance = [], 0.0
    for n, net in enumerate(nets):
        if n:
            distance += wide if net in CRITICAL or nets[n - 1] in CRITICAL else narrow
        place.append(snap(distance))
    return place


def offsets(nets, narrow=TRACK, wide=WIDE):
    """distances() by net, for tracks of distinct nets."""
    return dict(zip(nets, distances(nets, narrow, wide)))

OTA_PORTS = "inp inn outp outn sensep sensen vcm ibias phi1 phi1_b phi2 phi2_b phi1d_boost phi2d_boost vdd vss".split()
# out between the supplies: beside phi it took 17 fF from phi1d on un against 9 fF on up
BOOTSTRAP_PORTS = "in phi_b phi vdd out vss".split()
SWITCH_PORTS = "up un vcm vcmi sample_p sample_n summing_p summing_n phi1 phi2 phi2d_boost vss".split()
INTEGRATOR_PORTS = ("vinp vinn up un ota_outp ota_outn x1p x1n vcm vcmi vrefp vrefn".split() + [f"sel{k}" for k in range(8)]
                    + "phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b phi1d_boost phi2d_boost ibias vdd vss".split())
DAC_PORTS = ([f"dac_{side}{k}_outer" for side in "pn" for k in range(9)]
             + "vrefp vrefn vcm phi2d phi2d_boost phi1d_boost vdd vss".split() + [f"sel{k}" for k in range(8)])


def mos_nets(d, g, s, b):
    return {"d": d, "g": g, "s": s, "b": b}


def ota_entries():
    """OTA1 and its CMFB in the schematic's own net names, in three blocks: PMOS, NMOS with resistors,
    capacitors with the CMFB switches."""
    pmos, nmos, caps = [], [], []
    kind, w, l, fingers = SIZES["ota.input"]
    half = ("ota.input", w / 2, fingers // 2)
    dummy = ("ota.input", w / 4, fingers // 4)
    pmos += [("ota.reference", mos_nets("ibias", "ibias", "vdd", "vdd")),
             ("ota.cascode_feed", mos_nets("cascode_gate", "ibias", "vdd", "vdd")),
             ("ota.tail", mos_nets("tail", "ibias", "vdd", "vdd"))]
    # input pair ABBA between dummies
    pmos += [(dummy, mos_nets("vdd", "vdd", "vdd", "vdd")),
             (half, mos_nets("fold_p", "inp", "tail", "vdd")),
             (half, mos_nets("fold_n", "inn", "tail", "vdd")),
             (half, mos_nets("fold_n", "inn", "tail", "vdd")),
             (half, mos_nets("fold_p", "inp", "tail", "vdd")),
             (dummy, mos_nets("vdd", "vdd", "vdd", "vdd"))]
    for side in "pn":
        pmos.append(("ota.fold", mos_nets(f"first_{side}", "ibias", "vdd", "vdd")))
    for side in "pn":
        pmos.append(("ota.load", mos_nets(f"out{side}", "ibias", "vdd", "vdd")))
    for side in "pn":
        pmos.append(("ota.control", mos_nets(f"out{side}", "cmfb", "vdd", "vdd")))
    nmos += [("ota.cascode_diode", mos_nets("cascode_diode", "cascode_diode", "vss", "vss")),
             ("ota.cascode_shift", {"a": "cascode_gate", "b": "cascode_diode"})]
    for side in "pn":
        nmos.append(("ota.sink", mos_nets(f"fold_{side}", "first_cm", "vss", "vss")))
    for side in "pn":
        nmos.append(("ota.cascode", mos_nets(f"first_{side}", "cascode_gate", f"fold_{side}", "vss")))
    for side in "pn":
        nmos.append(("ota.driver", mos_nets(f"out{side}", f"first_{side}", "vss", "vss")))
    for side in "pn":
        nmos.append(("ota.split", {"a": f"first_{side}", "b": "first_cm"}))
    for side in "pn":
        nmos.append(("ota.zero", {"a": f"out{side}", "b": f"miller_{side}"}))
    # the first stage's capacitors first, then the CMFB switches, so that both the first stage's and the
    # boosted phases' tracks stay short
    for side in "pn":
        caps.append(("ota.split_bypass", {"top": f"first_{side}", "bottom": "first_cm"}))
    for side in "pn":
        caps.append(("ota.miller", {"top": f"miller_{side}", "bottom": f"first_{side}"}))
    for side in "pn":
        caps += [("ota.cmfb_switch", mos_nets(f"swap_out_{side}", "phi2d_boost", "vcm", "vss")),
                 ("ota.cmfb_switch", mos_nets(f"swap_gate_{side}", "phi2d_boost", "ibias", "vss")),
                 ("ota.cmfb_switch", mos_nets(f"swap_out_{side}", "phi1d_boost", f"sense{side}", "vss")),
                 ("ota.cmfb_switch", mos_nets(f"swap_gate_{side}", "phi1d_boost", "cmfb", "vss"))]
    caps.append(("ota.reference_hold", {"top": "ibias", "bottom": "vdd"}))
    for side in "pn":
        caps.append(("ota.sense", {"top": f"sense{side}", "bottom": "cmfb"}))
    for side in "pn":
        caps.append(("ota.swap", {"top": f"swap_out_{side}", "bottom": f"swap_gate_{side}"}))
    return [caps, pmos, nmos]


def bootstrap_entries():
    """One bootstrapped input switch, in its schematic's net names, and its delay chain."""
    return [[("boot.switch", mos_nets("in", "gate", "out", "vss")),
             ("boot.capacitor", {"top": "boot_top", "bottom": "boot_bottom"}),
             ("boot.charge", mos_nets("vdd", "gate", "boot_top", "boot_top")),
             ("boot.top", mos_nets("boot_top", "top_gate", "gate", "boot_top")),
             ("boot.top_off", mos_nets("top_gate", "phi", "vdd", "vdd")),
             ("boot.bottom_low", mos_nets("boot_bottom", "phi_b", "vss", "vss")),
             ("boot.bottom_in", mos_nets("in", "gate", "boot_bottom", "vss")),
             ("boot.top_start", mos_nets("top_gate", "phi", "boot_bottom", "vss")),
             ("boot.top_hold", mos_nets("top_gate", "gate", "boot_bottom", "vss")),
             ("boot.cascode", mos_nets("gate", "vdd", "off_mid", "vss")),
             ("boot.off", mos_nets("off_mid", "hold1", "vss", "vss")),
             ("boot.bottom_hold", mos_nets("boot_bottom", "hold", "vss", "vss"))],
            # the delay chain that holds the bottom plate and turns the gate off, in a row of its own
            [(key, mos_nets(out, source, rail, rail))
             for source, out in (("phi", "hold1"), ("hold1", "hold2"), ("hold2", "hold3"), ("hold3", "hold4"),
                                 ("hold4", "hold"))
             for key, rail in (("boot.hold_p", "vdd"), ("boot.hold_n", "vss"))]]


def switch_entries():
    """The u reset switches and the inner-plate switches of Cs1."""
    entries = []
    for side in "pn":
        entries.append(("reset_u", mos_nets(f"u{side}", "phi2d_boost", "vcm", "vss")))
    for side in "pn":
        entries.append(("inner", mos_nets(f"sample_{side}", "phi1", "vcmi", "vss")))
    for side in "pn":
        entries.append(("transfer", mos_nets(f"sample_{side}", "phi2", f"summing_{side}", "vss")))
    return [entries]


def sel_entries(k):
    """The two sel inverters of DAC code bit k, making sel_b and sel_a."""
    entries = []
    for source, out in ((f"sel{k}", f"sel_b{k}"), (f"sel_b{k}", f"sel_a{k}")):
        entries += [("sel.p", mos_nets(out, source, "vdd", "vdd")), ("sel.n", mos_nets(out, source, "vss", "vss"))]
    return entries


def dac_unit_entries(name, select_b):
    """One DAC unit's reset switch, transmission gate and reference inverter."""
    outer, reference = f"{name}_outer", f"{name}_reference"
    return [("dac.reset", mos_nets(outer, "phi1d_boost", "vcm", "vss")),
            ("dac.connect_n", mos_nets(outer, "connect", reference, "vss")),
            ("dac.connect_p", mos_nets(outer, "connect_b", reference, "vdd")),
            ("dac.refp", mos_nets(reference, select_b, "vrefp", "vdd")),
            ("dac.refn", mos_nets(reference, select_b, "vrefn", "vss"))]


def dac_connect_entries():
    """The gating that drives connect and connect_b for every DAC unit."""
    return [("connect.sense", mos_nets("phi2d_boost", "vdd", "sensed", "vss")),
            ("connect.read_n", mos_nets("sensed_b", "sensed", "vss", "vss")),
            ("connect.read_p", mos_nets("sensed_b", "sensed", "vdd", "vdd")),
            ("connect.keeper", mos_nets("sensed", "sensed_b", "vdd", "vdd")),
            ("connect.nand_n", mos_nets("early_b", "phi2d", "nand_mid", "vss")),
            ("connect.nand_n", mos_nets("nand_mid", "sensed", "vss", "vss")),
            ("connect.nand_p", mos_nets("early_b", "phi2d", "vdd", "vdd")),
            ("connect.nand_p", mos_nets("early_b", "sensed", "vdd", "vdd")),
            ("connect.drive_n", mos_nets("connect", "early_b", "vss", "vss")),
            ("connect.drive_p", mos_nets("connect", "early_b", "vdd", "vdd")),
            ("connect.drive_b_n", mos_nets("connect_b", "connect", "vss", "vss")),
            ("connect.drive_b_p", mos_nets("connect_b", "connect", "vdd", "vdd"))]


def dac_entries():
    """Rows of the DAC region: two code bits a row, each with its sel inverters and its p and n units, so
    that sel_a, sel_b and each unit's reference node stay in their row. The fixed units share the last row
    with the connect gating. Each row starts with its reset switches, next to the spines, which keeps the
    phi1d_boost tracks short, and the last row with the phi2d_boost sense device."""
    rows = []
    for first in range(0, 8, 2):
        row = []
        for k in (first, first + 1):
            row += sel_entries(k) + dac_unit_entries(f"dac_p{k}", f"sel_b{k}") + dac_unit_entries(f"dac_n{k}", f"sel_a{k}")
        rows.append(resets_first(row))
    connect = dac_connect_entries()
    rows.append(connect[:1] + resets_first(dac_unit_entries("dac_p8", "vss") + dac_unit_entries("dac_n8", "vdd"))
                + connect[1:])
    return rows


def resets_first(entries):
    return ([entry for entry in entries if entry[0] == "dac.reset"]
            + [entry for entry in entries if entry[0] != "dac.reset"])


ARRAY_PORTS = (["sample_p", "sample_n", "summing_p", "summing_n", "up", "un", "x1p", "x1n"]
               + [f"dac_{side}{k}_outer" for side in "pn" for k in range(9)] + ["vss"])


class Region:
    """One region of the core in a cell of its own: devices in rows, each row's nets on met3 tracks above it,
    and one met4 spine left of the rows for each net that is a port or joins rows."""

    def __init__(self, layout, name, ports, parts):
        self.layout, self.ports, self.parts = layout, ports, parts
        self.cell = Cell(layout, name)
        self.requests = []  # (block, net, y, x_min, x_max, layer)
        self.wide = WIDE
        self.local_first = False

    def place(self, part, x, y):
        self.cell.cell.insert(db.DCellInstArray(part.cell.cell_index(), db.DTrans(snap(x), snap(y))))

    def part(self, key, size=None):
        """One generated device a key (and size, for the split input pair)."""
        name = re.sub(r"\W", "_", key if size is None else f"{key}_{size[1]:g}_{size[2]}")
        if name not in self.parts:
            if size is None:
                self.parts[name] = device(self.layout, key, name)
            else:
                kind, w, l, fingers = SIZES[key]
                self.parts[name] = mos(self.layout, name, kind, size[1], l, size[2])
        return self.parts[name]

    def row(self, block, entries, x0, y0):
        """Devices left to right on y0, each pin dropped on met2 to its net's met3 track above the row."""
        x, drops, top = x0, [], y0
        for key, nets in entries:
            part = self.part(key) if isinstance(key, str) else self.part(key[0], key)
            box = part.bbox()
            dx, dy = x - box.left, y0 - box.bottom
            self.place(part, dx, dy)
            for pin, net in nets.items():
                px, py = part.pins[pin]
                drops.append((net, snap(px + dx), snap(py + dy)))
            x += box.width() + GAP
            top = max(top, y0 + box.height())
        order = list(dict.fromkeys(net for net, _, _ in drops))
        if self.local_first:
            order.sort(key=lambda net: 0 if net in CRITICAL or net.startswith("sel") else 2 if net in self.ports else 1)
        base = top + 0.8
        at = offsets(order, wide=self.wide)
        for net, px, py in drops:
            ty = base + at[net]
            self.cell.box("m2", px - 0.16, py, px + 0.16, ty + 0.2)
            self.cell.square("via2", px, ty, 0.2)
        for n, net in enumerate(order):
            xs = [px for each, px, _ in drops if each == net]
            self.requests.append((block, net, base + at[net], min(xs), max(xs), "m3"))
        return base + at[order[-1]] + TRACK + 1.0, x

    def rows(self, blocks, y=0.0, row_width=ROW_WIDTH):
        """Each block's devices in rows of about row_width."""
        rows = []
        for entries in blocks:
            current, width = [], 0.0
            for entry in entries:
                if current and width > row_width:
                    rows.append(current)
                    current, width = [], 0.0
                current.append(entry)
                key = entry[0]
                width += 6.0 if isinstance(key, str) and SIZES[key][0] in ("nfet", "pfet") else 12.0
            rows.append(current)
        for n, entries in enumerate(rows):
            y, _ = self.row(f"row{n}", entries, 0.0, y)
        return y

    def array(self, x0=0.0, y0=0.0):
        """The capacitor array with its dummy ring. Top plates leave on met3 in the column channels, bottom
        plates on met2 in the row channels, and both go out to the spines."""
        grid = cap_map()
        inner_rows, inner_columns = len(grid), len(grid[0])
        rows, columns = inner_rows + 2, inner_columns + 2
        capm = SIZES["unit"][1]
        plate = capm + 0.4
        # unrelated met3 keeps 1.34 um from a MIM's capm (capm.11), so 1.14 um from its plate
        clear = 1.14
        slots = ["sample_p", "sample_n", "summing_p", "summing_n"]
        slot_at = offsets(slots)
        channel = 2 * clear + slot_at[slots[-1]] + 0.4
        codes = [["ring"] * columns for _ in range(rows)]
        for r in range(inner_rows):
            for c in range(inner_columns):
                codes[r + 1][c + 1] = grid[r][c]
        bottoms = [[(cap_nets(code) or (None, "vss"))[1] for code in row] for row in codes]
        row_at = [offsets(list(dict.fromkeys(row)), ROW_TRACK, ROW_WIDE) for row in bottoms]
        row_channel = 0.55 + max(max(at.values()) for at in row_at) + 0.2 + clear
        pitch_x, pitch_y = plate + channel, plate + row_channel
        column_users = {}
        for r in range(rows):
            y = y0 + row_channel + r * pitch_y
            order = list(dict.fromkeys(bottoms[r]))
            for c in range(columns):
                x = x0 + channel + c * pitch_x
                nets = cap_nets(codes[r][c])
                self.cell.box("m3", x, y, x + plate, y + plate)
                self.cell.box("capm", x + 0.2, y + 0.2, x + 0.2 + capm, y + 0.2 + capm)
                self.cell.box("m4", x + 0.395, y + 0.395, x + plate - 0.395, y + plate - 0.395)
                for cx in cuts(x + 0.2, x + 0.2 + capm, 0.2, 0.2, 0.385):
                    for cy in cuts(y + 0.2, y + 0.2 + capm, 0.2, 0.2, 0.385):
                        self.cell.square("via3", cx, cy, 0.2)
                # bottom plate down to its row track
                stub_x = x + plate / 2
                track_y = y - 0.55 - row_at[r][bottoms[r][c]]
                self.cell.box("m3", stub_x - 0.2, track_y - 0.2, stub_x + 0.2, y)
                self.cell.square("via2", stub_x, track_y, 0.2)
                if nets is None:
                    # dummy: top plate tied to its own bottom plate's stub
                    self.cell.box("m4", stub_x - 0.2, y - 0.7, stub_x + 0.2, y + 0.6)
                    self.cell.square("via3", stub_x, y - 0.45, 0.2)
                    continue
                slot_x = x - clear - 0.2 - slot_at[nets[0]]
                stub_y = y + plate / 2
                self.cell.box("m4", slot_x - 0.2, stub_y - 0.2, x + 0.6, stub_y + 0.2)
                self.cell.square("via3", slot_x, stub_y, 0.2)
                column_users.setdefault((slot_x, nets[0]), []).append(stub_y)
            for n, net in enumerate(order):
                xs = [x0 + channel + c * pitch_x + plate / 2 for c in range(columns) if bottoms[r][c] == net]
                self.requests.append(("array", net, snap(y - 0.55 - row_at[r][net]), min(xs), max(xs), "m2"))
        # column tracks up to the exit tracks above the array
        exit_base = y0 + row_channel + rows * pitch_y + 0.8
        for (slot_x, net), ys in column_users.items():
            exit_y = exit_base + slot_at[net]
            self.cell.box("m3", slot_x - 0.2, min(ys) - 0.2, slot_x + 0.2, exit_y + 0.2)
            self.cell.square("via2", slot_x, exit_y, 0.2)
        for n, net in enumerate(slots):
            xs = [slot_x for slot_x, each in column_users if each == net]
            self.requests.append(("array", net, snap(exit_base + slot_at[net]), min(xs), max(xs), "m2"))
        return exit_base + slot_at[slots[-1]] + 1.5

    def spines(self):
        """One met4 spine for each net that is a port or leaves its row, left of x = 0, and the tracks out to it.
        Ports are labelled on their spines."""
        blocks = {}
        for block, net, *_ in self.requests:
            blocks.setdefault(net, set()).add(block)
        spined = list(self.ports) + sorted(net for net, used in blocks.items() if len(used) > 1 and net not in self.ports)
        at = offsets(spined, wide=self.wide)
        place = {net: snap(-SPINE_GAP - 0.2 - at[net]) for net in spined}
        reach = {}
        for block, net, y, x_min, x_max, layer in self.requests:
            width = 0.4 if layer == "m3" else 0.3
            if net in place:
                sx = place[net]
                self.cell.box(layer, sx - 0.2, y - width / 2, x_max + 0.2, y + width / 2)
                if layer == "m2":
                    # met3 landing at least 0.24 um2 (met3.6), no wider than the spine
                    self.cell.square("via2", sx, y, 0.2)
                    self.cell.box("m3", sx - 0.2, y - 0.31, sx + 0.2, y + 0.31)
                self.cell.square("via3", sx, y, 0.2)
                reach.setdefault(net, []).append(y)
            else:
                self.cell.box(layer, x_min - 0.2, y - width / 2, x_max + 0.2, y + width / 2)
        for net, sx in place.items():
            ys = reach.get(net, [])
            # a port that no device of the region uses still gets its pin
            low, high = (min(ys) - 0.3, max(ys) + 0.3) if ys else (-3.0, -1.0)
            self.cell.box("m4", sx - 0.2, low, sx + 0.2, high)
            if net in self.ports:
                self.cell.cell.shapes(self.layout.layer(*L["m4.label"])).insert(db.DText(net, sx, (low + high) / 2))
                self.cell.pins[net] = (sx, snap(low), snap(high))
        return self.cell


def ota1(layout, parts):
    region = Region(layout, "ota1", OTA_PORTS, parts)
    # wider tracks here lengthened the first stage's nets more than they saved, and x1 no longer settled
    region.wide = TRACK
    region.rows(ota_entries())
    return region.spines()


def bootstrap_switch(layout, parts):
    region = Region(layout, "bootstrap_switch", BOOTSTRAP_PORTS, parts)
    region.rows(bootstrap_entries())
    return region.spines()


def switches(layout, parts):
    region = Region(layout, "switches", SWITCH_PORTS, parts)
    region.rows(switch_entries())
    return region.spines()


def dac_switches(layout, parts):
    region = Region(layout, "dac_switches", DAC_PORTS, parts)
    # the boosted phase and the sel ports, then the row's own nets, on the tracks nearest the devices: the
    # DAC driver's delay grew with the sel and reference drops that crossed the port tracks
    region.local_first = True
    # a row a block, each about as wide as the array
    region.rows(dac_entries(), row_width=1000.0)
    return region.spines()


def capacitor_array(layout, parts):
    region = Region(layout, "capacitor_array", ARRAY_PORTS, parts)
    region.array()
    return region.spines()


REGIONS = {"ota1": ota1, "bootstrap_switch": bootstrap_switch, "switches": switches, "dac_switches": dac_switches,
           "capacitor_array": capacitor_array}


# The integrator's nets on each region's ports, where they differ from the port's name
OTA_NETS = {"inp": "summing_n", "inn": "summing_p", "outp": "ota_outp", "outn": "ota_outn", "sensep": "x1p", "sensen": "x1n"}
BOOTSTRAP_NETS = {side: {"in": f"vin{side}", "out": f"u{side}", "phi": "phi1d", "phi_b": "phi1d_b"} for side in "pn"}


class Core:
    """The top cell: rows of regions stacked upwards, each row with a strip where its ports' spines end and
    leave on met3 for one met4 spine a net, left of every region."""

    def __init__(self, layout):
        self.layout = layout
        self.cell = Cell(layout, "integrator1")
        self.stubs = []  # (net, x, y) where a region's spine leaves on met3
        self.y = 0.0

    def place(self, region, x, y):
        box = region.bbox()
        dx, dy = snap(x - box.left), snap(y - box.bottom)
        self.cell.cell.insert(db.DCellInstArray(region.cell.cell_index(), db.DTrans(dx, dy)))
        return dx, dy

    def row(self, placed, above=False):
        """Regions side by side with a strip of their ports' stubs below them, or above them where their
        ports leave at the top (the array's top plates). placed: (region, {port: net}) left to right."""
        stub_nets = [nets.get(port, port) for region, nets in placed for port in region.pins]
        at = distances(stub_nets)
        # the stubs keep 1.34 um from a MIM at the region's edge (capm.11)
        strip = at[-1] + TRACK + 2.0
        height = max(region.bbox().height() for region, _ in placed)
        y = self.y if above else self.y + strip
        stub_base = y + height + 1.5 if above else self.y + 0.5
        stub_index = 0
        x = 0.0
        for region, nets in placed:
            dx, dy = self.place(region, x, y)
            for port, (px, low, high) in region.pins.items():
                sx = snap(px + dx)
                stub_y = stub_base + at[stub_index]
                stub_index += 1
                if above:
                    self.cell.box("m4", sx - 0.2, high + dy - 0.4, sx + 0.2, stub_y + 0.2)
                else:
                    self.cell.box("m4", sx - 0.2, stub_y - 0.2, sx + 0.2, low + dy + 0.4)
                self.cell.square("via3", sx, stub_y, 0.2)
                self.stubs.append((nets.get(port, port), sx, snap(stub_y)))
            x += region.bbox().width() + REGION_GAP
        self.y += height + strip + REGION_GAP

    def spines(self, ports):
        """One labelled met4 spine a net, left of the regions, joined to the net's stubs."""
        nets = list(dict.fromkeys(net for net, _, _ in self.stubs))
        unused = [net for net in ports if net not in nets]
        at = offsets(nets + unused)
        place = {net: snap(-SPINE_GAP - 0.2 - at[net]) for net in nets + unused}
        for net, x, y in self.stubs:
            sx = place[net]
            self.cell.box("m3", sx - 0.2, y - 0.2, x + 0.2, y + 0.2)
            self.cell.square("via3", sx, y, 0.2)
        for net, sx in place.items():
            ys = [y for each, _, y in self.stubs if each == net]
            # a port that no region uses (phi2d_b) still gets its pin
            low, high = (min(ys) - 0.3, max(ys) + 0.3) if ys else (0.0, 2.0)
            self.cell.box("m4", sx - 0.2, low, sx + 0.2, high)
            self.cell.cell.shapes(self.layout.layer(*L["m4.label"])).insert(db.DText(net, sx, (low + high) / 2))


def build(layout):
    """The core: the capacitor array at the bottom, then the switches beside the two input switches, OTA1, and
    the DAC switches with the sel inverters, so that the array's settling-critical nets do not pass the DAC."""
    parts = {}
    cells = {name: make(layout, parts) for name, make in REGIONS.items()}
    core = Core(layout)
    core.row([(cells["capacitor_array"], {})], above=True)
    core.row([(cells["switches"], {})] + [(cells["bootstrap_switch"], BOOTSTRAP_NETS[side]) for side in "pn"])
    core.row([(cells["ota1"], OTA_NETS)])
    core.row([(cells["dac_switches"], {})])
    core.spines(INTEGRATOR_PORTS)
    return core.cell, cells


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--devices", action="store_true", help="write each device alone under build/layout/devices")
    options = parser.parse_args()
    if options.devices:
        print("\n".join(write_devices(BUILD / "devices")))
        return
    BUILD.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    top, cells = build(layout)
    layout.write(str(BUILD / "integrator1.gds"))
    for name, cell in [("integrator1", top)] + list(cells.items()):
        box = cell.bbox()
        print(f"{name}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
