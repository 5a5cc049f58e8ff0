#!/usr/bin/env python3
"""sisbar_mirror layout"""
import os
import subprocess
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "hvi": (75, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "m1pin": (68, 16), "m1label": (68, 5), "m2pin": (69, 16),
    "m2label": (69, 5), "m3pin": (70, 16), "m3label": (70, 5), "boundary": (235, 4),
}
PFET = "sky130::sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130::sky130_fd_pr__nfet_g5v0d10v5"

# devices from Magic's generator: name, generator, parameters
DEVICES = {
    "unit": (PFET, "w 10 l 20 nf 2"),
    "cascode": (PFET, "w 20 l 4 nf 2"),
    "tail": (PFET, "w 20 l 5 nf 1"),
    "tail_cascode": (PFET, "w 20 l 1 nf 1"),
    "sink_bias": (PFET, "w 5 l 15 nf 1"),
    "bufp_bias": (PFET, "w 10 l 5 nf 1"),
    "bufp_cascode": (PFET, "w 10 l 1 nf 1"),
    "small": (PFET, "w 5 l 5 nf 1"),
    "small_cascode": (PFET, "w 5 l 1 nf 1"),
    "sense": (PFET, "w 2.5 l 5 nf 1"),
    "sense_cascode": (PFET, "w 2.5 l 1 nf 1"),
    "bufn_tail": (PFET, "w 15 l 2.5 nf 4"),
    "sink": (NFET, "w 4 l 8 nf 1"),
    "rc": ("sky130::sky130_fd_pr__res_high_po_0p69", "w 0.69 l 102"),
    "mim": ("sky130::sky130_fd_pr__cap_mim_m3_1", "w 25 l 25"),
    "feedforward": ("sky130::sky130_fd_pr__cap_mim_m3_1", "w 4.3 l 4.3"),
}

# matched row, left to right: unit, drain net, cascode's drain net
MATCHED = [("dummy", "VDD", None), ("A1", "XA1", "IA"), ("B1", "XB1", "IB"), ("C", "XC", "YC"),
           ("O", "XO", "IOUT"), ("M", "XM", "ICM"), ("B2", "XB2", "IB"), ("A2", "XA2", "IA"),
           ("dummy", "VDD", None)]
PITCH = 42.0

# channel between the rows, from the top; every output leaves on its own track to the right edge
TRACKS = ["VDD", "X", "IA", "IB", "IOUT", "ICM", "YC", "ITAIL", "ISINK", "ICASC", "IBP", "ICMA", "ISU",
          "IBN", "XSINK"]
TRACK_TOP = -6.4
TRACK_PITCH = 0.7
ROW2_TOP = -17.8
TAP_Y = -16.6

# Bias outputs in the second row between the right-hand cascodes, close together, because VG's
# line under them adds to its capacitance to VSS: device, centre, gate, source net, drain net.
BIAS = [
    ("sink_bias", 192.2, "VG", "VDD", "ISINK"),
    ("tail", 204.4, "VG", "VDD", "XT"), ("tail_cascode", 209.6, "VC", "XT", "ITAIL"),
    ("sink_bias", 234.2, "VG", "VDD", "ICASC"),
    ("bufp_bias", 246.4, "VG", "VDD", "XP"), ("bufp_cascode", 251.6, "VC", "XP", "IBP"),
    ("small", 271.2, "VG", "VDD", "XQ"), ("small_cascode", 276.4, "VC", "XQ", "ICMA"),
    ("sense", 281.6, "VG", "VDD", "XS"), ("sense_cascode", 286.8, "VC", "XS", "ISU"),
    ("bufn_tail", 316.2, "VG", "VDD", "IBN"), ("small", 326.4, "VG", "VDD", "XSINK"),
]
LINK_X = 241.0

RING_WIDTH = 0.5
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def generate(folder):
    """Write each device as its own GDS through Magic's device generator."""
    os.makedirs(folder, exist_ok=True)
    for name in DEVICES:
        if os.path.exists(os.path.join(folder, f"mirror_{name}.gds")):
            os.remove(os.path.join(folder, f"mirror_{name}.gds"))
    script = [f"cd {folder}"]
    for name, (generator, parameters) in DEVICES.items():
        script += [f"load mirror_{name} -silent", "box 0 0 0 0",
                   f"magic::gencell {generator} {name}_0 {parameters} guard 0 topc 1 botc 0",
                   f"gds write mirror_{name}.gds"]
    script.append("quit -noprompt")
    path = os.path.join(folder, "generate.tcl")
    with open(path, "w") as handle:
        handle.write("\n".join(script) + "\n")
    rcfile = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic",
                          "sky130A.magicrc")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, path],
                            capture_output=True, text=True, timeout=300)
    for name in DEVICES:
        if not os.path.exists(os.path.join(folder, f"mirror_{name}.gds")):
            sys.exit(f"Magic wrote no device {name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("sisbar_mirror")
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.devices = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(
            db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def cuts(self, layer, x1, y1, x2, y2, size, pitch):
        """Fill the box with a centred array of square cuts."""
        nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        x0 = snap((x1 + x2 - (nx - 1) * pitch - size) / 2)
        y0 = snap((y1 + y2 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * pitch, y0 + j * pitch
                self.box(layer, x, y, x + size, y + size)

    def via1(self, x, y):
        x, y = snap(x), snap(y)
        self.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.box("m2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)

    def via2(self, x, y):
        x, y = snap(x), snap(y)
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("m2", x - 0.2, y - 0.15, x + 0.2, y + 0.15)
        self.box("m3", x - 0.2, y - 0.3, x + 0.2, y + 0.3)

    def via3(self, x, y):
        x, y = snap(x), snap(y)
        self.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("m3", x - 0.2, y - 0.3, x + 0.2, y + 0.3)
        self.box("m4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def label(self, metal, name, x, y):
        self.box(f"{metal}pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        for layer in (f"{metal}pin", f"{metal}label"):
            self.top.shapes(self.index[layer]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    def load(self, folder):
        """Copy each generated device cell in, and note its contact strips and gate bar."""
        for name in DEVICES:
            source = db.Layout()
            source.read(os.path.join(folder, f"mirror_{name}.gds"))
            wrapper = source.cell(f"mirror_{name}")
            child = next(wrapper.each_inst()).cell
            cell = self.layout.cell(child.name)
            if cell is None:
                cell = self.layout.create_cell(child.name)
                cell.copy_tree(child)
            m1 = db.Region(cell.begin_shapes_rec(self.index["m1"]))
            shapes = [polygon.bbox().to_dtype(self.layout.dbu) for polygon in m1.each_merged()]
            strips = sorted((box for box in shapes if box.height() > box.width()), key=lambda b: b.left)
            bars = [box for box in shapes if box.height() <= box.width()]
            self.devices[name] = {"cell": cell, "strips": strips, "bars": bars,
                                  "bbox": cell.dbbox()}

    def place(self, name, x, y, flip=False):
        """Place a device centred at (x, y), gate bar up, or down when flipped."""
        device = self.devices[name]
        trans = db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0, db.DVector(x, y))
        self.top.insert(db.DCellInstArray(device["cell"].cell_index(), trans))
        strips = [trans * s for s in device["strips"]]
        bars = [trans * b for b in device["bars"]]

        # join the gate bars of every finger
        if bars:
            self.box("m1", min(b.left for b in bars), bars[0].bottom, max(b.right for b in bars), bars[0].top)
        return strips, bars, trans * device["bbox"]

    def tap_strip(self, x1, x2, y):
        """n+ tap along the well, tied to VDD through the ring it runs into."""
        width = RING_WIDTH
        self.box("tap", x1, y - width / 2, x2, y + width / 2)
        self.box("li", x1, y - width / 2, x2, y + width / 2)
        self.box("nsdm", x1 - 0.125, y - width / 2 - 0.125, x2 + 0.125, y + width / 2 + 0.125)
        self.cuts("licon", x1 + 0.6, y - 0.085, x2 - 0.1, y + 0.085, 0.17, 0.5)

    def tap_ring(self, x1, y1, x2, y2, implant):
        width = RING_WIDTH
        for (a, b, c, d) in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                             (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)):
            self.box("tap", a, b, c, d)
            self.box("li", a, b, c, d)
            self.box("m1", a, b, c, d)
            self.box(implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)

        # cut contacts along each side, clear of the corners
        inset = (width - 0.17) / 2
        for (a, b, c, d) in ((x1 + width, y1, x2 - width, y1 + width),
                             (x1 + width, y2 - width, x2 - width, y2)):
            self.cuts("licon", a + 0.1, b + inset, c - 0.1, d - inset, 0.17, 0.5)
            self.cuts("mcon", a + 0.1, b + inset, c - 0.1, d - inset, 0.17, 0.5)
        for (a, b, c, d) in ((x1, y1 + width, x1 + width, y2 - width),
                             (x2 - width, y1 + width, x2, y2 - width)):
            self.cuts("licon", a + inset, b + 0.1, c - inset, d - 0.1, 0.17, 0.5)
            self.cuts("mcon", a + inset, b + 0.1, c - inset, d - 0.1, 0.17, 0.5)



def track_y(net):
    return TRACK_TOP - TRACKS.index(net if net in TRACKS else "X") * TRACK_PITCH


class Channel:
    """m1 stubs from the device strips to each net's own m2 track in the channel between the rows."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.reach = {}
        self.stubs = []

    def stub(self, strip, net, upward):
        x = (strip.left + strip.right) / 2
        y = track_y(net)
        end = strip.top if upward else strip.bottom
        self.drawing.box("m1", strip.left, end, strip.right, y)
        self.drawing.via1(x, y)
        self.reach.setdefault(net, []).append(x)
        self.stubs.append((strip.left - 0.1, strip.right + 0.1, min(end, y) - 0.16, max(end, y) + 0.16, net))

    def check(self):
        for i, (a1, a2, b1, b2, net) in enumerate(self.stubs):
            for (c1, c2, d1, d2, other) in self.stubs[i + 1:]:
                if other != net and a1 < c2 + 0.14 and c1 < a2 + 0.14 and b1 < d2 and d1 < b2:
                    sys.exit(f"stubs of {net} and {other} collide near x {a1:.2f}")

    def draw(self, right):
        """Draw every track; local nodes share the X track and must not overlap on it."""
        spans = []
        for net, xs in self.reach.items():
            low, high = min(xs), max(xs)
            if net not in TRACKS:
                for other, (a, b) in spans:
                    if low - 0.6 < b and high + 0.6 > a:
                        sys.exit(f"local nodes {net} and {other} overlap on the X track")
                spans.append((net, (low, high)))
            else:
                high = max(high, right)
            y = track_y(net)
            self.drawing.box("m2", low - 0.16, y - 0.15, high + 0.16, y + 0.15)


def draw_matched(drawing, channel):
    """Matched units in row 1, gates up, drains down to the channel; dummies wholly on VDD."""
    gates = []
    for slot, (unit, drain, _) in enumerate(MATCHED):
        strips, bars, _ = drawing.place("unit", slot * PITCH + PITCH / 2, 0.0)
        channel.stub(strips[0], "VDD", False)
        channel.stub(strips[2], "VDD", False)
        channel.stub(strips[1], drain, False)
        if unit == "dummy":
            left = min(bar.left for bar in bars)
            drawing.box("m1", strips[0].left, strips[0].top - 0.1, left + 0.2, bars[0].top)
        elif unit == "C":
            # take the replica's gate, which is YC, down across its own channel to the YC track
            x = slot * PITCH + PITCH / 2 + 10.0
            channel.stub(db.DBox(x - 0.15, track_y("YC"), x + 0.15, bars[0].top), "YC", True)
        else:
            gates.append(bars)
    return gates


def place_row2(drawing, name, x):
    """Place a device flipped, gate bar down, with its strips' tops on the row's top."""
    bottom = min(strip.bottom for strip in drawing.devices[name]["strips"])
    return drawing.place(name, x, ROW2_TOP + bottom, flip=True)


def draw_row2(drawing, channel):
    """Cascodes under their units, bias outputs beside them; returns gate bars by net."""
    gates = {"VG": [], "VC": []}
    lowest = 0.0
    for slot, (unit, drain, output) in enumerate(MATCHED):
        if unit == "dummy":
            continue
        strips, bars, bbox = place_row2(drawing, "cascode", slot * PITCH + 10.5)
        channel.stub(strips[0], drain, True)
        channel.stub(strips[2], drain, True)
        channel.stub(strips[1], output, True)
        gates["VC"].append(bars)
        lowest = min(lowest, bbox.bottom)
    for name, x, gate, source, drain in BIAS:
        strips, bars, bbox = place_row2(drawing, name, x)
        nets = [drain if k % 2 else source for k in range(len(strips))]
        for strip, net in zip(strips, nets):
            channel.stub(strip, net, True)
        gates[gate].append(bars)
        lowest = min(lowest, bbox.bottom)
    return gates, lowest


def draw_resistors(drawing, x, y):
    """Rc as two res_high_po units end to end over the well; returns the YC and VC heads."""
    device = drawing.devices["rc"]
    length = device["bbox"].height()
    pads = []
    for k in range(2):
        centre = x + length / 2 + k * (length + 2.0)
        trans = db.DTrans(db.DTrans.R90, db.DVector(centre, y))
        drawing.top.insert(db.DCellInstArray(device["cell"].cell_index(), trans))
        pads.append(sorted((trans * s for s in device["strips"]), key=lambda b: b.left))

    # join the units at RC_1
    drawing.box("m1", pads[0][1].left, pads[0][1].bottom, pads[1][0].right, pads[0][1].top)
    return pads[0][0].center(), pads[1][1].center()


def draw_mim(drawing, x, y):
    """2 x 2 MIM units, bottom plates on one met3 sheet, top plates joined on met4 around them."""
    device = drawing.devices["mim"]
    box = device["bbox"]
    gap = 1.2
    columns = (x - box.left, x - box.left + box.width() + gap)
    rows = (y - box.top, y - box.top - box.height() - gap)
    for k, cx in enumerate(columns):
        for cy in rows:
            # mirror the right column, so that both columns' bottom-plate straps face the middle
            trans = db.DTrans(db.DTrans.M90 if k else db.DTrans.R0, db.DVector(cx, cy))
            drawing.top.insert(db.DCellInstArray(device["cell"].cell_index(), trans))
    left, right = x, columns[1] + box.right
    bottom = rows[1] + box.bottom
    drawing.box("m3", left, bottom, right, y)

    # join the top plates through a met4 bus on each side and a bar above the units
    m4 = db.Region(device["cell"].begin_shapes_rec(drawing.index["m4"]))
    plate = max((p.bbox().to_dtype(drawing.layout.dbu) for p in m4.each_merged()), key=lambda b: b.width())
    bus_left = (columns[0] + plate.left - 1.0, columns[0] + plate.left + 0.3)
    bus_right = (columns[1] - plate.left - 0.3, columns[1] - plate.left + 1.0)
    low = bottom - 2.2
    for a, b in (bus_left, bus_right):
        drawing.box("m4", a, low, b, y + 1.2)
    drawing.box("m4", bus_left[0], y + 0.4, bus_right[1], y + 1.2)
    return (left, right, bottom), ((bus_left[0] + bus_left[1]) / 2, (bus_right[0] + bus_right[1]) / 2), \
        columns[0] + box.right + gap / 2, low


def draw_feedforward(drawing, x, y):
    """CFA on IA and CFB on IB, mirrored about x with their VDD plates joined in the middle."""
    device = drawing.devices["feedforward"]
    box = device["bbox"]
    m4 = db.Region(device["cell"].begin_shapes_rec(drawing.index["m4"]))
    plate = max((p.bbox().to_dtype(drawing.layout.dbu) for p in m4.each_merged()), key=lambda b: b.width())
    gap = 1.2

    # place CFB as CFA's mirror image, so that both bottom-plate straps face the middle
    for net, trans in (("IA", db.DTrans(db.DTrans.R0, db.DVector(x - gap / 2 - box.right, y - box.top))),
                       ("IB", db.DTrans(db.DTrans.M90, db.DVector(x + gap / 2 + box.right, y - box.top)))):
        drawing.top.insert(db.DCellInstArray(device["cell"].cell_index(), trans))
        top = trans * plate
        lead = snap(top.center().x)
        drawing.box("m4", lead - 0.2, top.top - 0.5, lead + 0.2, track_y(net))
        drawing.via3(lead, track_y(net))
        drawing.via2(lead, track_y(net))

    # join the bottom plates and take them up to the VDD track
    drawing.box("m3", x - gap / 2 - 0.1, y - box.height(), x + gap / 2 + 0.1, y)
    drawing.box("m3", x - 0.2, y, x + 0.2, track_y("VDD"))
    drawing.via2(x, track_y("VDD"))


def draw_sink(drawing, x, y):
    """Replica sink XMX2 (diode) and XMX3 (VC) in a p+ ring on VSS; returns its parts."""
    pitch = drawing.devices["sink"]["bbox"].width() + 1.5
    diode, diode_bars, box = drawing.place("sink", x, y)
    sink, sink_bars, _ = drawing.place("sink", x + pitch, y)
    bar = diode_bars[0]
    drawing.box("m1", bar.left, bar.bottom, sink_bars[0].right, bar.top)
    drawing.box("m1", diode[1].left, diode[1].top - 0.1, diode[1].right, bar.top)

    # ring the pair in p+ taps and take the sources down to the ring
    ring = (x - box.width() / 2 - 1.5, y - 4.5, x + pitch + box.width() / 2 + 1.5, y + 4.0)
    drawing.tap_ring(*ring, "psdm")
    for strip in (diode[0], sink[0]):
        drawing.box("m1", strip.left, ring[1] + 0.2, strip.right, strip.bottom + 0.1)
    drawing.box("hvi", ring[0] - 0.2, ring[1] - 0.2, ring[2] + 0.2, ring[3] + 0.2)
    return ring, ((bar.left + sink_bars[0].right) / 2 - pitch / 2, bar.center().y), sink[1].center()


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/sisbar_mirror.gds"
    folder = os.path.abspath(os.path.join(os.path.dirname(output) or ".", "mirror_devices"))
    print(f"sisbar_mirror: generating {len(DEVICES)} devices in {folder}", flush=True)
    generate(folder)
    drawing = Drawing()
    drawing.load(folder)
    channel = Channel(drawing)

    # draw the two rows
    top_gates = draw_matched(drawing, channel)
    row2_gates, lowest = draw_row2(drawing, channel)
    print(f"matched row of {len(MATCHED)} units at a {PITCH} um pitch, second row down to y {lowest:.2f}")

    # Tap the well above and below the second row, because its middle is more than 15 um from
    # the ring (latch-up rule LU.3).
    row_end = len(MATCHED) * PITCH
    drawing.tap_strip(-4.5, row_end, TAP_Y)
    drawing.tap_strip(-4.5, row_end, lowest - 0.8)
    lowest -= 1.3

    # run VG along the matched row on its own gate bars, bridged over the replica on met2
    vg_top = top_gates[0][0].center().y
    groups = [[top_gates[0], top_gates[1]], top_gates[2:]]
    ends = []
    for group in groups:
        left = min(bar.left for bars in group for bar in bars)
        right = max(bar.right for bars in group for bar in bars)
        drawing.box("m1", left, group[0][0].bottom, right, group[0][0].top)
        ends.append((left, right))
    bridge = (ends[0][1] - 3.0, ends[1][0] + 3.0)
    for x in bridge:
        drawing.via1(x, vg_top)
    drawing.box("m2", bridge[0] - 0.16, vg_top - 0.15, bridge[1] + 0.16, vg_top + 0.15)

    # draw the VC and VG lines under the second row and take its gates down to them
    vc_y, vg_y = lowest - 1.2, lowest - 2.0
    reach = {"VC": [], "VG": []}
    for net, line in (("VC", vc_y), ("VG", vg_y)):
        for bars in row2_gates[net]:
            x = snap((min(b.left for b in bars) + max(b.right for b in bars)) / 2)
            drawing.box("m1", x - 0.15, line, x + 0.15, bars[0].top)
            drawing.via1(x, line)
            reach[net].append(x)
    drawing.via1(LINK_X, vg_top)
    drawing.via2(LINK_X, vg_top)
    drawing.via2(LINK_X, vg_y)
    drawing.box("m3", LINK_X - 0.2, vg_y - 0.2, LINK_X + 0.2, vg_top + 0.2)
    drawing.box("m2", min(reach["VG"]) - 0.16, vg_y - 0.2, max(reach["VG"]) + 0.16, vg_y + 0.2)

    # place Rc under the lines, with YC down to it on met3 and its VC end up to the VC line
    res_y = vg_y - 2.3
    yc_head, vc_head = draw_resistors(drawing, 10.0, res_y)
    drawing.via1(yc_head.x, yc_head.y)
    drawing.via2(yc_head.x, yc_head.y)
    drawing.box("m3", yc_head.x - 0.2, yc_head.y - 0.2, yc_head.x + 0.2, track_y("YC") + 0.2)
    drawing.via2(yc_head.x, track_y("YC"))
    channel.reach["YC"].append(yc_head.x)
    drawing.box("m1", vc_head.x - 0.15, vc_head.y, vc_head.x + 0.15, vc_y)
    drawing.via1(vc_head.x, vc_y)

    # place the MIM right of the rows and drop VC onto its bus beside the VDD sheet
    mim_x = len(MATCHED) * PITCH + 4.0
    (sheet_left, sheet_right, sheet_bottom), buses, gap_x, bus_low = draw_mim(drawing, mim_x, 5.3)
    drop = sheet_left - 1.5
    drawing.box("m2", -1.5, vc_y - 0.2, drop + 0.2, vc_y + 0.2)
    drawing.via2(drop, vc_y)
    drawing.via3(drop, vc_y)
    drawing.box("m4", drop - 0.2, vc_y - 0.2, buses[0], vc_y + 0.2)
    drawing.via2(gap_x, track_y("VDD"))

    # place the feed-forward MIMs between B1's and the replica's cascodes, under the IA and IB tracks
    draw_feedforward(drawing, 2.5 * PITCH + 10.5, ROW2_TOP - 0.2)

    # tie the n-well to VDD through a ring around all of it
    ring = (-4.5, res_y - 2.0, buses[1] + 2.0, 8.0)
    drawing.tap_ring(*ring, "nsdm")
    for x in (ring[0] + RING_WIDTH / 2, ring[2] - RING_WIDTH / 2):
        drawing.via1(x, track_y("VDD"))
    channel.reach["VDD"].append(ring[0] + RING_WIDTH / 2)
    well = (ring[0] - 1.0, ring[1] - 1.0, ring[2] + 1.0, ring[3] + 1.0)
    drawing.box("nwell", *well)
    drawing.box("hvi", *well)

    # place the replica sink outside the well beside the MIM, with VC dropped onto its drain from met4
    port_x = ring[2] + 1.0
    sink_ring, gate, drain = draw_sink(drawing, well[2] + 8.5, bus_low + 5.0)
    xsink_x = gate[0]
    drawing.via1(*gate)
    drawing.via2(*gate)
    drawing.box("m3", xsink_x - 0.2, gate[1] - 0.2, xsink_x + 0.2, track_y("XSINK") + 0.2)
    drawing.via2(xsink_x, track_y("XSINK"))
    drawing.via1(drain.x, drain.y)
    drawing.via2(drain.x, drain.y)
    drawing.via3(drain.x, drain.y)
    drawing.box("m4", buses[1], drain.y - 0.2, drain.x + 0.2, drain.y + 0.2)

    # draw the tracks, then label the ports on metal
    channel.reach["XSINK"].append(xsink_x)
    channel.check()
    channel.draw(port_x)
    for net in TRACKS:
        if net != "X" and net != "XSINK":
            drawing.label("m2", net, port_x, track_y(net))
    drawing.label("m3", "VG", LINK_X, (vg_top + vg_y) / 2)
    drawing.label("m2", "VC", -1.2, vc_y)
    drawing.label("m1", "VSS", (sink_ring[0] + sink_ring[2]) / 2, sink_ring[1] + RING_WIDTH / 2)

    drawing.box("boundary", well[0] - 0.5, well[1] - 0.5, sink_ring[2] + 1.5, well[3] + 0.5)
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    drawing.layout.write(output)
    area = drawing.top.dbbox()
    print(f"wrote {output}: {area.width():.2f} x {area.height():.2f} um")


if __name__ == "__main__":
    main()
