#!/usr/bin/env python3
"""sisbar_opamp layout"""
import os
import subprocess
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "m3pin": (70, 16), "m3label": (70, 5), "via3": (70, 44),
    "m4": (71, 20), "hvi": (75, 20), "nsdm": (93, 44), "psdm": (94, 20), "hvntm": (125, 20),
    "boundary": (235, 4),
}

# unit devices from Magic's generator: kind, w, l
UNITS = {
    "pair": ("pfet", 50, 4),
    "load": ("pfet", 6.5, 20),
    "pcasc": ("pfet", 7.5, 4),
    "sink": ("nfet", 5, 20),
    "ncasc": ("nfet", 4, 2),
    "sink_diode": ("nfet", 1.45, 20),
    "casc_diode": ("nfet", 0.5, 20),
}

# MIM array: 4 x 4 units of 25 x 25 um, the generator's limit being 30 um
MIM_UNIT = 25
MIM_ARRAY = 4

# A unit is (cell, gate, source, drain, gate side); gate = source = drain is a dummy. A tap is a
# well strip through the whole region that keeps every p-diffusion within 15 um of an n-tap (LU.3).
A_PAIR, B_PAIR = ("pair", "INN", "ITAIL", "F1", "top"), ("pair", "INP", "ITAIL", "F2", "bottom")
PAIR_DUMMY = ("pair", "ITAIL", "ITAIL", "ITAIL", None)
A_SINK, B_SINK = ("sink", "ISINK", "VSS", "F1", "top"), ("sink", "ISINK", "VSS", "F2", "top")
SINK_DUMMY = ("sink", "VSS", "VSS", "VSS", None)
A_LOAD, B_LOAD = ("load", "D2", "VDD", "X1", "top"), ("load", "D2", "VDD", "X2", "top")
LOAD_DUMMY = ("load", "VDD", "VDD", "VDD", None)
A_CASCODE, B_CASCODE = ("pcasc", "VC", "X1", "OUT", "top"), ("pcasc", "VC", "X2", "D2", "top")
TAP = ("tap", "region")

# rows from the bottom: units, S/D track offsets from the row centre, units pushed to the right
ROWS = {
    "sinks": ([SINK_DUMMY, A_SINK, B_SINK, B_SINK, A_SINK, SINK_DUMMY],
              {"VSS": 0.0, "F1": 1.5, "F2": -1.5}, 0),
    "cascodes_n": ([("casc_diode", "ICASC", "VSS", "ICASC", "top"),
                    ("sink_diode", "ISINK", "VSS", "ISINK", "bottom"),
                    ("ncasc", "ICASC", "F2", "D2", "top"), ("ncasc", "ICASC", "F1", "OUT", "top")],
                   {"VSS": 0.0, "F1": 0.8, "F2": -0.8, "D2": -1.6, "OUT": 1.6}, 2),
    "cascodes_p": ([A_CASCODE, B_CASCODE, B_CASCODE, A_CASCODE, A_CASCODE, B_CASCODE, B_CASCODE, A_CASCODE],
                   {"X1": 2.4, "X2": -2.4, "D2": -0.8, "OUT": 0.8}, 8),
    "load": ([LOAD_DUMMY, A_LOAD, B_LOAD, B_LOAD, A_LOAD, LOAD_DUMMY],
             {"VDD": 0.0, "X1": 2.0, "X2": -2.0}, 0),
    "pair_low": ([PAIR_DUMMY, A_PAIR, B_PAIR, B_PAIR, A_PAIR, TAP,
                  A_PAIR, B_PAIR, B_PAIR, A_PAIR, PAIR_DUMMY],
                 {"ITAIL": 0.0, "F1": 8.0, "F2": -8.0}, 0),
    "pair_high": ([PAIR_DUMMY, B_PAIR, A_PAIR, A_PAIR, B_PAIR, TAP,
                   B_PAIR, A_PAIR, A_PAIR, B_PAIR, PAIR_DUMMY],
                  {"ITAIL": 0.0, "F1": 8.0, "F2": -8.0}, 0),
}

# nets that leave on met3 columns left of the block, in column order from the block outward
CHANNEL = ["VSS", "ISINK", "ICASC", "F1", "F2", "D2", "X1", "X2", "VDD", "ITAIL", "INP", "INN"]

# placement (um)
UNIT_GAP = 0.6
TAP_SPACE = 1.0
ROW_GAP = 4.0
GATE_TRACK = 1.3
RING_WIDTH = 0.5
RING_SPACE_X = 1.5
RING_SPACE_Y = 2.5
WELL_MARGIN = 0.5
WELL_GAP = 3.0
COLUMN = 1.0
TRACK_WIDTH = 0.3


def snap(value, grid=0.005):
    return round(value / grid) * grid


def generate(folder):
    """Have Magic draw one cell for each unit device and the MIM array, and return their GDS paths."""
    os.makedirs(folder, exist_ok=True)
    lines = [
        # The first gencell of a Magic session comes out empty here, so a throwaway device goes first.
        "load warmup -silent",
        "magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 warmup w 1 l 1 nf 1 guard 0",
    ]
    for name, (kind, w, l) in UNITS.items():
        lines += [f"load {name} -silent",
                  f"magic::gencell sky130::sky130_fd_pr__{kind}_g5v0d10v5 {name} w {w} l {l} nf 1 guard 0",
                  f"save {name}", f"gds write {name}.gds"]
    lines += ["load mim -silent",
              f"magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 mim w {MIM_UNIT} l {MIM_UNIT} "
              f"nx {MIM_ARRAY} ny {MIM_ARRAY}",
              "save mim", "gds write mim.gds", "quit -noprompt"]
    with open(os.path.join(folder, "gen.tcl"), "w") as script:
        script.write("\n".join(lines) + "\n")
    for stale in os.listdir(folder):
        if stale.endswith((".mag", ".gds")):
            os.remove(os.path.join(folder, stale))

    rc = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "gen.tcl"], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    paths = {name: os.path.join(folder, f"{name}.gds") for name in list(UNITS) + ["mim"]}
    missing = [name for name, path in paths.items() if not os.path.exists(path)]
    if result.returncode or missing:
        sys.stdout.write(result.stdout[-2000:] + result.stderr[-2000:])
        sys.exit(f"Magic's generator failed (exit {result.returncode}, missing {missing})")
    return paths


class Unit:
    """A generated device cell and where its pins are, from its met1."""

    def __init__(self, layout, path, name):
        source = db.Layout()
        source.read(path)
        top = source.cell(name)
        children = [source.cell(index) for index in top.each_child_cell()]
        if len(children) != 1:
            sys.exit(f"{path}: expected one generated device in {name}, found {len(children)}")
        device = children[0]
        self.cell = layout.create_cell(device.name)
        self.cell.copy_tree(device)

        m1 = source.layer(*LAYERS["m1"])
        boxes = [shape.dbbox() for shape in device.shapes(m1).each()]
        if len(boxes) < 4:
            sys.exit(f"{path}: {device.name} has {len(boxes)} met1 shapes, not four")
        strips = sorted((box for box in boxes if box.height() > box.width()), key=lambda box: box.center().x)
        gates = sorted((box for box in boxes if box.height() <= box.width()), key=lambda box: box.center().y)
        if len(strips) != 2 or len(gates) != 2:
            sys.exit(f"{path}: cannot tell the source, drain and gate strips of {device.name}")
        self.source_x, self.drain_x = strips[0].center().x, strips[1].center().x
        self.strip_top = strips[0].top
        self.gate_bottom, self.gate_top = gates[0], gates[1]
        diff = [shape.dbbox() for shape in device.shapes(source.layer(*LAYERS["diff"])).each()]
        self.width = diff[0].width()
        self.height = diff[0].height()


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("sisbar_opamp")
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.tracks = {}
        self.columns = {}
        self.centres = {}
        self.taps = []

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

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
        self.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.box("m2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)

    def via2(self, x, y):
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("m2", x - 0.2, y - 0.15, x + 0.2, y + 0.15)
        self.box("m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via3(self, x, y):
        self.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box("m4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def label(self, name, x, y):
        self.box("m3pin", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        for layer in ("m3pin", "m3label"):
            self.top.shapes(self.index[layer]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    def tap_ring(self, x1, y1, x2, y2, implant, open_bottom=False):
        width = RING_WIDTH
        sides = [(x1, y2 - width, x2, y2), (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]
        for (a, b, c, d) in sides + ([] if open_bottom else [(x1, y1, x2, y1 + width)]):
            self.box("tap", a, b, c, d)
            self.box("li", a, b, c, d)
            self.box(implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)

        # contacts along each side, clear of the corners
        inset = (width - 0.17) / 2
        for (a, b, c, d) in [(x1 + width, y2 - width, x2 - width, y2)] + \
                ([] if open_bottom else [(x1 + width, y1, x2 - width, y1 + width)]):
            self.cuts("licon", a + 0.1, b + inset, c - 0.1, d - inset, 0.17, 0.5)
        for (a, b, c, d) in ((x1, y1 + width, x1 + width, y2 - width),
                             (x2 - width, y1 + width, x2, y2 - width)):
            self.cuts("licon", a + inset, b + 0.1, c - inset, d - 0.1, 0.17, 0.5)

    def track(self, net, x, y):
        """A via on met1 at (x, y), joined later along y to the net's column."""
        self.via1(x, y)
        self.tracks.setdefault(net, {}).setdefault(snap(y), []).append(x)

    def draw_tracks(self):
        """Run each track to its net's column and drop a via2 there."""
        for net, rows in self.tracks.items():
            column = self.columns[net]
            for y, xs in rows.items():
                low, high = min(xs + [column]), max(xs + [column])
                self.box("m2", low - 0.16, y - TRACK_WIDTH / 2, high + 0.16, y + TRACK_WIDTH / 2)
                self.via2(column, y)


def member_width(units, member):
    return RING_WIDTH + 2 * TAP_SPACE - UNIT_GAP if member[0] == "tap" else units[member[0]].width


def row_width(units, row):
    return sum(member_width(units, member) + UNIT_GAP for member in ROWS[row][0]) - UNIT_GAP


def draw_row(drawing, units, row, x0, x1, y_bottom):
    """Place a row of units between x0 and x1 from y_bottom, with its vias, gate stubs and implants."""
    members, offsets, right = ROWS[row]
    devices = [member for member in members if member[0] != "tap"]
    half = max(units[member[0]].height for member in devices) / 2
    centre = snap(y_bottom + half)
    drawing.centres[row] = centre
    widths = [member_width(units, member) for member in members]
    pitch = [width + UNIT_GAP for width in widths]

    # place units from the left, the last `right` of them against the right end
    xs, x = [], x0
    for k, width in enumerate(widths):
        if k == len(members) - right:
            x = x1 - sum(pitch[k:]) + UNIT_GAP
        xs.append(snap(x + width / 2))
        x += pitch[k]
    if x > x1 + UNIT_GAP + 1e-6:
        sys.exit(f"row {row} does not fit between {x0} and {x1}")

    runs, run = [], []
    for member, xc, width in zip(members, xs, widths):
        if member[0] == "tap":
            drawing.taps.append(xc)
            runs.append(run)
            run = []
            continue
        run.append((xc, width))
        name, gate, source, drain, side = member
        unit = units[name]
        drawing.place(unit.cell, xc, centre)
        left, right_x = xc + unit.source_x, xc + unit.drain_x
        top_strip = centre + unit.gate_top.center().y
        bottom_strip = centre + unit.gate_bottom.center().y

        # tie a dummy's gate to both strips over the top
        if gate == source == drain:
            drawing.box("m1", left - 0.115, centre + unit.strip_top - 0.3, right_x + 0.115,
                        centre + unit.gate_top.top)
            drawing.track(source, left, centre + offsets[source])
            continue

        # tie a diode's drain to its gate over the top
        if gate == drain:
            drawing.box("m1", right_x - 1.0, centre + unit.strip_top - 0.3, right_x + 0.115,
                        centre + unit.gate_top.top)
        else:
            drawing.track(drain, right_x, centre + offsets[drain])
        drawing.track(source, left, centre + offsets[source])

        # run the gate out on met1 to the track above or below the row
        strip, track = ((top_strip, centre + half + GATE_TRACK) if side == "top"
                        else (bottom_strip, centre - half - GATE_TRACK))
        drawing.box("m1", xc - 0.15, strip, xc + 0.15, track)
        drawing.track(gate, xc, track)
    runs.append(run)

    # cover each run of units between taps with its implants
    kind = UNITS[devices[0][0]][0]
    for run in filter(None, runs):
        first, last = run[0][0] - run[0][1] / 2, run[-1][0] + run[-1][1] / 2
        drawing.box("nsdm" if kind == "nfet" else "psdm", first - 0.125, centre - half - 0.125,
                    last + 0.125, centre + half + 0.125)
        if kind == "nfet":
            drawing.box("hvntm", first - 0.185, centre - half - 0.185, last + 0.185, centre + half + 0.185)
    return centre + half


def draw_region(drawing, units, rows, row_right, ring_right, y0, implant):
    """Rows stacked from y0 inside a tap ring from (0, y0) to ring_right, with the rows' tap strips."""
    drawing.taps = []
    y = y0 + RING_WIDTH + RING_SPACE_Y
    for row in rows:
        y = draw_row(drawing, units, row, RING_WIDTH + RING_SPACE_X, row_right, y)
        y += ROW_GAP
    top = y - ROW_GAP + RING_SPACE_Y + RING_WIDTH
    drawing.tap_ring(0.0, y0, ring_right, top, implant)

    # run tap strips from the ring's lower side to its upper side
    for x in set(drawing.taps):
        a, b, c, d = x - RING_WIDTH / 2, y0 + RING_WIDTH, x + RING_WIDTH / 2, top - RING_WIDTH
        drawing.box("tap", a, b, c, d)
        drawing.box("li", a, b, c, d)
        drawing.box(implant, a - 0.125, b, c + 0.125, d)
        drawing.cuts("licon", a + 0.165, b + 0.2, c - 0.165, d - 0.2, 0.17, 0.5)
    return top


def draw_mim(drawing, path, x, y):
    """Place the MIM array centred at (x, y); join the top plates below it and the bottom plates above."""
    source = db.Layout()
    source.read(path)
    top = source.cell("mim")
    device = source.cell(next(iter(top.each_child_cell())))
    cell = drawing.layout.create_cell(device.name)
    cell.copy_tree(device)
    drawing.place(cell, x, y)

    # The generator joins each column of units on met4, the top plates through one strip and the
    # bottom plates through another, and leaves the columns apart.
    m4 = source.layer(*LAYERS["m4"])
    box = device.dbbox()
    shapes = [shape.dbbox() for shape in device.shapes(m4).each()]
    bottoms = [one for one in shapes if one.height() > box.height() - 0.01 and one.width() < 1.0]
    columns = sorted({round(one.center().x, 3) for one in shapes if one.width() > 10})
    if len(columns) != MIM_ARRAY or len(bottoms) != MIM_ARRAY:
        sys.exit(f"{path}: found {len(columns)} plate columns and {len(bottoms)} bottom strips")
    links = [one for one in shapes if one.width() < 1.0 and one.top > box.top - 0.01 and one.height() < 2.0]
    if len(links) != MIM_ARRAY:
        sys.exit(f"{path}: found {len(links)} top plate links at the upper edge")

    low, high = y + box.bottom, y + box.top
    for link in links:
        drawing.box("m4", x + link.left, low - 0.5, x + link.right, low + 0.1)
    drawing.box("m4", x + min(link.left for link in links), low - 1.0, x + max(link.right for link in links),
                low - 0.5)
    for strip in bottoms:
        drawing.box("m4", x + strip.left, high - 0.1, x + strip.right, high + 0.5)
    drawing.box("m4", x + min(strip.left for strip in bottoms), high + 0.5, x + box.right + 1.2, high + 1.0)
    return (low - 0.75, (x + min(link.left for link in links), x + max(link.right for link in links))), \
        (x + box.right + 1.0, high + 0.75), box


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/sisbar_opamp.gds"
    folder = os.path.join(os.path.dirname(output) or ".", "sisbar_opamp_devices")
    paths = generate(folder)
    drawing = Drawing()
    units = {name: Unit(drawing.layout, paths[name], name) for name in UNITS}
    print("sisbar_opamp: units " + ", ".join(f"{name} {unit.width:.2f} x {unit.height:.2f}"
                                             for name, unit in units.items()))
    print(f"generated cells under {folder}")

    # size the NMOS and PMOS regions by their long rows
    inner = max(row_width(units, row) for row in ("sinks", "load"))
    rows_right = RING_WIDTH + RING_SPACE_X + inner
    out_x, vc_x = rows_right + 1.5, rows_right + 2.5
    drawing.columns.update({"OUT": out_x, "VC": vc_x})
    drawing.columns.update({net: -2.0 - k * COLUMN for k, net in enumerate(CHANNEL)})

    # draw the NMOS region in a substrate ring
    nmos_x1 = vc_x + RING_SPACE_X + RING_WIDTH
    nmos_top = draw_region(drawing, units, ["sinks", "cascodes_n"], rows_right, nmos_x1, 2.0, "psdm")

    # place the MIM beside the pair's region, and size the PMOS region to reach under it
    pair_x1 = 2 * (RING_WIDTH + RING_SPACE_X) + row_width(units, "pair_low")
    mim_box = db.Layout()
    mim_box.read(paths["mim"])
    mim_size = mim_box.cell("mim").dbbox()
    mim_x = snap(pair_x1 + WELL_MARGIN + WELL_GAP + WELL_MARGIN + 1.5 + mim_size.width() / 2)

    # draw the PMOS region in an n-well ring on VDD
    well_y = nmos_top + WELL_GAP
    pmos_y = well_y + WELL_MARGIN
    pmos_x1 = mim_x + mim_size.width() / 2 + 3.0
    pmos_top = draw_region(drawing, units, ["cascodes_p", "load"], rows_right, pmos_x1, pmos_y, "nsdm")

    # draw the pair above it in its own n-well ring on ITAIL
    pair_y = pmos_top + WELL_MARGIN + WELL_GAP + WELL_MARGIN
    pair_top = draw_region(drawing, units, ["pair_low", "pair_high"], pair_x1 - RING_WIDTH - RING_SPACE_X,
                           pair_x1, pair_y, "nsdm")

    # draw the MIM over the VDD well
    mim_y = snap(pmos_top + 2.0 + mim_size.height() / 2)
    (out_y, out_span), vdd_point, mim_cell_box = draw_mim(drawing, paths["mim"], mim_x, mim_y)
    if not out_span[0] < out_x < out_span[1]:
        sys.exit(f"OUT column at {out_x:.2f} misses the MIM's top plate bar {out_span}")
    print(f"MIM at {mim_x:.2f} {mim_y:.2f}, pair region to {pair_x1:.2f}, PMOS region to {pmos_x1:.2f}")

    # lay the VDD well under the PMOS region, the MIM and OUT, and the ITAIL well under the pair
    well_top = mim_y + mim_cell_box.top + 2.0
    drawing.box("nwell", -WELL_MARGIN, well_y, pmos_x1 + WELL_MARGIN, pmos_top + WELL_MARGIN)
    drawing.box("nwell", mim_x + mim_cell_box.left - 2.0, pmos_top, pmos_x1 + WELL_MARGIN, well_top)
    drawing.box("nwell", -WELL_MARGIN, pair_y - WELL_MARGIN, pair_x1 + WELL_MARGIN, pair_top + WELL_MARGIN)

    # The MIM's well gets a ring of its own on the PMOS ring's upper side, because Magic wants a
    # tap in every part of so large a well (nwell.4).
    drawing.tap_ring(mim_x + mim_cell_box.left - 2.0 + WELL_MARGIN, pmos_top - RING_WIDTH, pmos_x1,
                     well_top - WELL_MARGIN, "nsdm", open_bottom=True)

    # run OUT from the NMOS cascode up to the MIM's top plates
    drawing.box("m3", out_x - 0.2, min(drawing.tracks["OUT"]) - 0.2, out_x + 0.2, out_y + 0.2)
    drawing.via3(out_x, out_y)
    drawing.label("OUT", out_x, snap((nmos_top + pmos_y) / 2))

    # label VC on a short column from the PMOS cascode gates
    vc_top = max(drawing.tracks["VC"]) + 2.0
    drawing.box("m3", vc_x - 0.2, min(drawing.tracks["VC"]) - 0.2, vc_x + 0.2, vc_top + 0.2)
    drawing.label("VC", vc_x, vc_top)

    # take the MIM's bottom plates down its right side to the VDD ring
    ring_y = pmos_top - RING_WIDTH / 2
    vdd_x, vdd_y = vdd_point
    drawing.via3(vdd_x, vdd_y)
    drawing.box("m3", vdd_x - 0.2, ring_y - 0.2, vdd_x + 0.2, vdd_y + 0.2)
    drawing.via2(vdd_x, ring_y)
    drawing.box("mcon", vdd_x - 0.085, ring_y - 0.085, vdd_x + 0.085, ring_y + 0.085)
    drawing.via1(vdd_x, ring_y)

    # tie each ring to the track that crosses its left side
    for net, row in (("VSS", "sinks"), ("VDD", "load"), ("ITAIL", "pair_low")):
        y = snap(drawing.centres[row] + ROWS[row][1][net])
        drawing.box("mcon", RING_WIDTH / 2 - 0.085, y - 0.085, RING_WIDTH / 2 + 0.085, y + 0.085)
        drawing.track(net, RING_WIDTH / 2, y)

    # draw the tracks, then run the channel's columns down to the port labels
    drawing.draw_tracks()
    label_y = 0.8
    for net in CHANNEL:
        x = drawing.columns[net]
        drawing.box("m3", x - 0.2, label_y - 0.2, x + 0.2, max(drawing.tracks[net]) + 0.2)
        drawing.label(net, x, label_y)

    # mark everything as high voltage
    area = drawing.top.dbbox()
    drawing.box("hvi", area.left - 0.5, area.bottom - 0.5, area.right + 0.5, area.top + 0.5)
    drawing.box("boundary", area.left - 0.5, area.bottom - 0.5, area.right + 0.5, area.top + 0.5)
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    drawing.layout.write(output)
    area = drawing.top.dbbox()
    print(f"wrote {output}: {area.width():.2f} x {area.height():.2f} um")


if __name__ == "__main__":
    main()
