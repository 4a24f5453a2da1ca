#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

import gdstk

# unit sizes, as in spice/ea.spice and spice/divider.spice
UNITS = {
    "pair": ("sky130_fd_pr__nfet_g5v0d10v5", {"w": 35, "l": 3.5}),
    "load": ("sky130_fd_pr__pfet_g5v0d10v5", {"w": 12, "l": 5}),
    "tail": ("sky130_fd_pr__nfet_g5v0d10v5", {"w": 20, "l": 4}),
    "res": ("sky130_fd_pr__res_high_po_1p41", {"l": 108}),
    "cap": ("sky130_fd_pr__cap_mim_m3_1", {"w": 25, "l": 25}),
}

# one finger a unit, guard ring bars strapped in metal1
MOS_OPTIONS = {"nf": 1, "guard": 1, "viagb": 100, "viagt": 100, "viagl": 0, "viagr": 0}
RES_OPTIONS = {"guard": 1, "viagb": 100, "viagt": 100}

# ea rows, top first (A and B the two sides, D a dummy)
PAIR_ROWS = ["DABBAD", "DBAABD"]
LOAD_ROWS = ["DABBAD", "DBAABD"]
TAIL_ROWS = ["DAAAAAAD"]

# divider: T on the VOUT side of the tap, B on the VSS side, D a dummy
DIVIDER_ROW = "DBBTBBTTBBTBBD"
TAP = DIVIDER_ROW.count("T")

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"

LI = (67, 20)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
VIA3 = (70, 44)
M4 = (71, 20)
NWELL = (64, 20)
HVI = (75, 20)
DIFF = (65, 20)
BOUNDARY = (235, 4)
LABEL = {M2: (69, 5), M3: (70, 5)}

GRID = 0.005
STUB = 0.2
TRACK = 0.5
TRACK_PITCH = 1.2
TRUNK = 0.6
TRUNK_PITCH = 2.0
CHANNEL_GAP = 1.0
GROUP_GAP = 3.0

# pull every column apart until the guard rings overlap, because abutted rings break hvntm.2
# between nfet units and rpm.2 between resistor units
COLUMN_GAP = 0.15


def snap(value):
    return round(value / GRID) * GRID


def center(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


# unit generation

def generate_units(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in UNITS:
        (folder / f"{name}.gds").unlink(missing_ok=True)
    lines = []
    for name, (device, sizes) in UNITS.items():
        options = dict(sizes)
        if "fet" in device:
            options.update(MOS_OPTIONS)
        elif "res" in device:
            options.update(RES_OPTIONS)
        words = " ".join(f"{key} {value}" for key, value in options.items())
        lines += [
            f"cellname create {name}",
            f"load {name}",
            "box values 0 0 0 0",
            f"magic::gencell sky130::{device} {name}_dev {words}",
            "select top cell",
            f"gds write {folder / name}.gds",
        ]
    lines.append("quit -noprompt")
    script = folder / "units.tcl"
    script.write_text("\n".join(lines) + "\n")

    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    with open(folder / "magic.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                       cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True,
                       stdin=subprocess.DEVNULL, timeout=600)
    for name in UNITS:
        if not (folder / f"{name}.gds").exists():
            sys.exit(f"magic wrote no {name}.gds (see {folder / 'magic.log'})")


class Unit:
    """One generated device cell and the places of its terminals."""

    def __init__(self, path, name):
        library = gdstk.read_gds(str(path))
        self.cell = next(cell for cell in library.cells if cell.name == name)
        self.cell.name = f"unit_{name}"
        for index, device in enumerate(self.cell.dependencies(True)):
            device.name = f"unit_{name}_device{index or ''}"

        shapes = {}
        for polygon in self.cell.get_polygons():
            (x0, y0), (x1, y1) = polygon.bounding_box()
            shapes.setdefault((polygon.layer, polygon.datatype), []).append(
                (round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
        self.shapes = shapes
        boundary = shapes[BOUNDARY][0]
        self.width, self.height = boundary[2], boundary[3]
        self.pitch = self.width + COLUMN_GAP
        self.extent = self.cell.bounding_box()

    def metal1(self):
        """Guard ring bars, then the other metal1 shapes."""
        bars, inner = {}, []
        for box in self.shapes[M1]:
            y = center(box)[1]
            if abs(y) < 0.3:
                bars["bottom"] = box
            elif abs(y - self.height) < 0.3:
                bars["top"] = box
            else:
                inner.append(box)
        return bars, inner


class Mos(Unit):
    def __init__(self, path, name):
        super().__init__(path, name)
        diff = self.shapes[DIFF][0]
        self.bars, inner = self.metal1()
        stripes = sorted((box for box in inner if diff[1] - 0.1 <= center(box)[1] <= diff[3] + 0.1),
                         key=lambda box: box[0])
        if len(stripes) != 2:
            sys.exit(f"{name}: expected two source/drain stripes, found {len(stripes)}")
        self.source, self.drain = stripes
        gates = [box for box in inner if box not in stripes]
        self.gate = {"top": max(gates, key=lambda box: box[1]),
                     "bottom": min(gates, key=lambda box: box[1])}


class Resistor(Unit):
    def __init__(self, path, name):
        super().__init__(path, name)
        self.bars, inner = self.metal1()
        ends = sorted(inner, key=lambda box: box[1])
        self.end = {"bottom": ends[0], "top": ends[-1]}
        self.li_end = {}
        for box in self.shapes[LI]:
            if box[2] - box[0] < self.width - 0.5:
                for side, metal in self.end.items():
                    if box[1] <= center(metal)[1] <= box[3] and box[0] <= center(metal)[0] <= box[2]:
                        self.li_end[side] = box


class Capacitor(Unit):
    def __init__(self, path, name):
        super().__init__(path, name)
        self.bottom_plate = self.shapes[M3][0]
        self.top_plate = max(self.shapes[M4], key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))


# drawing

class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.trunks = {}

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def box(self, layer, x, y, width, height):
        x, y = snap(x), snap(y)
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def place(self, unit, x, y):
        self.cell.add(gdstk.Reference(unit.cell, (snap(x), snap(y))))

    def via1(self, x, y):
        self.box(M1, x, y, 0.32, 0.26)
        self.box(VIA1, x, y, 0.15, 0.15)
        self.box(M2, x, y, 0.26, 0.32)

    def via2(self, x, y):
        self.box(M2, x, y, 0.28, 0.37)
        self.box(VIA2, x, y, 0.2, 0.2)
        self.box(M3, x, y, 0.4, 0.4)

    def via3(self, x, y):
        self.box(M3, x, y, 0.5, 0.5)
        self.box(VIA3, x, y, 0.2, 0.2)
        self.box(M4, x, y, 0.5, 0.5)

    def stub(self, x, y0, y1):
        self.rect(M2, x - STUB / 2, y0, x + STUB / 2, y1)

    def track(self, y, x0, x1):
        self.rect(M3, x0 - 0.3, y - TRACK / 2, x1 + 0.3, y + TRACK / 2)

    def connect(self, net, y, layer=M3):
        """Joins a wire at height y to the net's trunk."""
        x = self.trunks[net]["x"]
        self.trunks[net]["ys"].append(y)
        if layer == M3:
            self.via2(x, y)
        else:
            self.via1(x, y)

    def finish(self, labels):
        for net, trunk in self.trunks.items():
            x, ys = trunk["x"], trunk["ys"]
            self.rect(M2, x - TRUNK / 2, min(ys) - 0.3, x + TRUNK / 2, max(ys) + 0.3)
            if net in labels:
                y = (min(ys) + max(ys)) / 2
                self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=LABEL[M2][0],
                                          texttype=LABEL[M2][1]))


def channel_rows(row_count):
    """Which side of the group each row's channel lies on."""
    if row_count == 1:
        return ["top"]
    return ["top"] + ["bottom"] * (row_count - 1)


def draw_mos_group(drawing, unit, rows, roles, x_center, y_bottom, channels, ring_net):
    """Places a block of units and wires each active unit to its row's channel.

    roles maps A and B to (source, drain, gate) nets; channels maps the side to its track
    order. Returns the group's lowest and highest y, channels included.
    """
    columns = len(rows[0])
    span = columns * unit.pitch - (unit.pitch - unit.width)
    x_left = x_center - span / 2
    ring_margin = -unit.extent[0][1]
    below = channels.get("bottom")
    row_base = y_bottom + ((len(below) - 1) * TRACK_PITCH + CHANNEL_GAP + ring_margin if below else ring_margin)
    row_top = row_base + len(rows) * unit.height
    track_y = {}
    for side, nets in channels.items():
        for index, net in enumerate(nets):
            if side == "top":
                track_y[side, net] = row_top + ring_margin + CHANNEL_GAP + index * TRACK_PITCH
            else:
                track_y[side, net] = row_base - ring_margin - CHANNEL_GAP - index * TRACK_PITCH
    spans = {}

    for row_index, (pattern, side) in enumerate(zip(rows, channel_rows(len(rows)))):
        y0 = row_base + (len(rows) - 1 - row_index) * unit.height
        for column, role in enumerate(pattern):
            x0 = x_left + column * unit.pitch
            drawing.place(unit, x0, y0)
            if role == "D":
                drawing.rect(LI, x0 - 0.085, y0 - 0.085, x0 + unit.width + 0.085, y0 + unit.height + 0.085)
                continue
            source_net, drain_net, gate_net = roles[role]
            terminals = [(unit.source, source_net), (unit.drain, drain_net), (unit.gate[side], gate_net)]
            for box, net in terminals:
                x, y = center(box)
                x, y = x0 + x, y0 + y
                drawing.via1(x, y)
                drawing.stub(x, y, track_y[side, net])
                drawing.via2(x, track_y[side, net])
                spans.setdefault((side, net), []).append(x)

    for (side, net), xs in spans.items():
        trunk = drawing.trunks[net]["x"]
        drawing.track(track_y[side, net], min(xs + [trunk]), max(xs + [trunk]))
        drawing.connect(net, track_y[side, net])

    # ring bars: one metal1 rail across each, the outer two joined to the ring's trunk
    bar = unit.bars["bottom"]
    trunk = drawing.trunks[ring_net]["x"]
    x_right = x_left + span
    for index in range(len(rows) + 1):
        y = row_base + index * unit.height
        if index in (0, len(rows)):
            x0, x1 = min(x_left, trunk), max(x_right, trunk)
            drawing.rect(M1, x0, y + bar[1], x1, y + bar[3])
            drawing.connect(ring_net, y, layer=M1)
        else:
            drawing.rect(M1, x_left, y + bar[1], x_right, y + bar[3])

    low = min(track_y.values()) - TRACK / 2 if below else row_base - ring_margin
    high = max(track_y.values()) + TRACK / 2 if "top" in channels else row_top + ring_margin
    return low, high, (x_left - ring_margin, row_base - ring_margin, x_right + ring_margin, row_top + ring_margin)


def build_ea(units):
    drawing = Drawing("ea")
    pair, load, tail = units["pair"], units["load"], units["tail"]

    widest = max(len(TAIL_ROWS[0]) * tail.pitch, len(PAIR_ROWS[0]) * pair.pitch,
                 len(LOAD_ROWS[0]) * load.pitch) / 2 + 2.0
    left = ["FB", "dn", "VSS"]
    right = ["REF", "PG", "tail", "NB", "VIN"]
    for index, net in enumerate(left):
        drawing.trunks[net] = {"x": snap(-widest - index * TRUNK_PITCH), "ys": []}
    for index, net in enumerate(right):
        drawing.trunks[net] = {"x": snap(widest + index * TRUNK_PITCH), "ys": []}

    y = 0.0
    _, y, tail_box = draw_mos_group(
        drawing, tail, TAIL_ROWS, {"A": ("VSS", "tail", "NB")}, 0.0, y,
        {"top": ["NB", "VSS", "tail"]}, "VSS")

    # FB and REF swap places between the two channels so both see the same neighbours
    _, y, pair_box = draw_mos_group(
        drawing, pair, PAIR_ROWS, {"A": ("tail", "dn", "FB"), "B": ("tail", "PG", "REF")}, 0.0,
        y + GROUP_GAP,
        {"top": ["FB", "REF", "tail", "dn", "PG"], "bottom": ["REF", "FB", "tail", "dn", "PG"]}, "VSS")

    _, y, load_box = draw_mos_group(
        drawing, load, LOAD_ROWS, {"A": ("VIN", "dn", "dn"), "B": ("VIN", "PG", "dn")}, 0.0,
        y + GROUP_GAP,
        {"top": ["dn", "VIN", "PG"], "bottom": ["dn", "VIN", "PG"]}, "VIN")

    # one n-well for the loads, one thick-oxide marker for the whole cell
    drawing.rect(NWELL, *load_box)
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    drawing.rect(HVI, x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)

    drawing.finish(["VIN", "VSS", "FB", "REF", "NB", "PG"])
    return drawing.cell


def build_divider(units):
    drawing = Drawing("divider")
    res, cap = units["res"], units["cap"]
    count = len(DIVIDER_ROW)

    # string order, top units from the row's ends inwards and bottom units from the middle
    # outwards, so that FB lands mid-row
    middle = (count - 1) / 2
    top_units = [index for index, kind in enumerate(DIVIDER_ROW) if kind == "T"]
    bottom_units = [index for index, kind in enumerate(DIVIDER_ROW) if kind == "B"]
    chain = (sorted(top_units, key=lambda index: -abs(index - middle))
             + sorted(bottom_units, key=lambda index: abs(index - middle)))
    nodes = ["VOUT"] + [f"n{k}" for k in range(1, len(chain))] + ["VSS"]
    nodes[TAP] = "FB"

    # unit k is entered at its top end when k is even
    ends = {}
    for k, position in enumerate(chain):
        entry, leave = ("top", "bottom") if k % 2 == 0 else ("bottom", "top")
        ends.setdefault(nodes[k], []).append((position, entry))
        ends.setdefault(nodes[k + 1], []).append((position, leave))

    channel = {"top": [], "bottom": []}
    for net, places in ends.items():
        for _, side in places:
            if net not in channel[side]:
                channel[side].append(net)

    ring_margin = -res.extent[0][1]
    x_left = 0.0
    x_right = count * res.pitch - COLUMN_GAP
    y_base = len(channel["bottom"]) * TRACK_PITCH + CHANNEL_GAP + ring_margin
    track_y = {}
    for index, net in enumerate(channel["top"]):
        track_y["top", net] = y_base + res.height + ring_margin + CHANNEL_GAP + index * TRACK_PITCH
    for index, net in enumerate(channel["bottom"]):
        track_y["bottom", net] = y_base - ring_margin - CHANNEL_GAP - index * TRACK_PITCH

    for index, net in enumerate(["VSS", "FB", "VOUT"]):
        drawing.trunks[net] = {"x": snap(x_right + 2.0 + index * TRUNK_PITCH), "ys": []}

    for position, kind in enumerate(DIVIDER_ROW):
        x0 = x_left + position * res.pitch
        drawing.place(res, x0, y_base)
        if kind == "D":
            for side, box in res.li_end.items():
                y_ring = 0.0 if side == "bottom" else res.height
                drawing.rect(LI, x0 + box[0], y_base + y_ring, x0 + box[2],
                             y_base + (box[3] if side == "bottom" else box[1]))

    spans = {}
    for net, places in ends.items():
        for position, side in places:
            x, y = center(res.end[side])
            x, y = x_left + position * res.pitch + x, y_base + y
            drawing.via1(x, y)
            drawing.stub(x, y, track_y[side, net])
            drawing.via2(x, track_y[side, net])
            spans.setdefault((side, net), []).append(x)
    for (side, net), xs in spans.items():
        if net in drawing.trunks:
            xs = xs + [drawing.trunks[net]["x"]]
            drawing.connect(net, track_y[side, net])
        drawing.track(track_y[side, net], min(xs), max(xs))

    bar = res.bars["bottom"]
    trunk = drawing.trunks["VSS"]["x"]
    for y in (y_base, y_base + res.height):
        drawing.rect(M1, x_left, y + bar[1], trunk, y + bar[3])
        drawing.connect("VSS", y, layer=M1)

    # speed-up capacitor, top plate to FB in metal4, bottom plate to VOUT
    cap_x = drawing.trunks["VOUT"]["x"] + 4.0
    cap_y = y_base + res.height - cap.height
    drawing.place(cap, cap_x, cap_y)
    plate = cap.top_plate
    y_fb = cap_y + (plate[1] + plate[3]) / 2
    fb = drawing.trunks["FB"]["x"]
    drawing.connect("FB", y_fb - 1.0)
    drawing.rect(M3, fb - 0.25, y_fb - 1.2, fb + 0.25, y_fb)
    drawing.via3(fb, y_fb)
    drawing.rect(M4, fb - 0.25, y_fb - 0.5, cap_x + plate[0] + 1.0, y_fb + 0.5)
    y_out = cap_y + cap.bottom_plate[1] + 3.0
    drawing.connect("VOUT", y_out)
    drawing.rect(M3, drawing.trunks["VOUT"]["x"] - 0.2, y_out - 0.5, cap_x + cap.bottom_plate[0] + 1.0, y_out + 0.5)

    drawing.finish(["VOUT", "FB", "VSS"])
    return drawing.cell


def write(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def main():
    folder = BUILD / "units"
    generate_units(folder)
    units = {}
    for name, (device, _) in UNITS.items():
        kind = Mos if "fet" in device else Resistor if "res" in device else Capacitor
        units[name] = kind(folder / f"{name}.gds", name)
    write(build_ea(units), BUILD / "gds" / "ea.gds")
    write(build_divider(units), BUILD / "gds" / "divider.gds")


if __name__ == "__main__":
    main()
