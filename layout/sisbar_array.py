#!/usr/bin/env python3
"""sisbar_array layout"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import gen_array as plan  # noqa: E402

LAYERS = {
    "nwell": (64, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "polyres": (66, 13),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "m3pin": (70, 16), "m3label": (70, 5), "rpm": (86, 20),
    "psdm": (94, 20), "npc": (95, 20), "boundary": (235, 4),
}
PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
PNP_PITCH = 6.7

# resistor field geometry (um)
HEAD = 2.08
SLOT = 2.0
TRACK = 0.6
TRACK_WIDTH = 0.3
CHANNEL = 3.6
COLUMN = 0.8
RING_GAP = 1.55
RING_WIDTH = 0.5


def chain_plan():
    """Series paths as (name, first net, last net, items, taps); an item is a count of parallel units."""
    chains = [(f"R1_{string}", "VB", "E2", [1] * plan.R1_STRING_UNITS, {})
              for string in range(plan.R1_STRINGS)]
    for branch, top in (("A", "VA"), ("B", "VB")):
        items, taps = [1] * plan.R3_BASE_UNITS, {}
        for bit in reversed(range(plan.TRIM_BITS)):
            series, parallel = plan.TRIM_SEGMENTS[bit]
            if series > 1 and parallel > 1:
                sys.exit(f"trim segment {bit} is both series and parallel, which the layout cannot draw")
            taps[len(items)] = plan.tap(branch, bit)
            items += [parallel] * series
        chains.append((f"R3{branch}", top, "VSS", items, taps))
    chains += [("R2A", "RP", "RM", [1] * plan.R2A_UNITS, {}), ("R2B", "RN", "RM", [1] * plan.R2B_UNITS, {})]
    return chains


CHAINS = chain_plan()

# port columns from the pnp field toward the resistors; VA and E2 come first so that their
# met3 runs from the pnp cross no other column
PORT_ORDER = ["VA", "E2", "VB", "RP", "RN", "RM", "VSS"]


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("sisbar_array")
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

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

    def label(self, name, x, y):
        self.box("m3pin", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        for layer in ("m3pin", "m3label"):
            self.top.shapes(self.index[layer]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    def tap_ring(self, x1, y1, x2, y2):
        width = RING_WIDTH
        for (a, b, c, d) in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                             (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)):
            self.box("tap", a, b, c, d)
            self.box("li", a, b, c, d)
            self.box("psdm", a - 0.125, b - 0.125, c + 0.125, d + 0.125)

        # contacts along each side, clear of the corners
        inset = (width - 0.17) / 2
        for (a, b, c, d) in ((x1 + width, y1, x2 - width, y1 + width),
                             (x1 + width, y2 - width, x2 - width, y2)):
            self.cuts("licon", a + 0.1, b + inset, c - 0.1, d - inset, 0.17, 0.5)
        for (a, b, c, d) in ((x1, y1 + width, x1 + width, y2 - width),
                             (x2 - width, y1 + width, x2, y2 - width)):
            self.cuts("licon", a + inset, b + 0.1, c - inset, d - 0.1, 0.17, 0.5)


def snap(value, grid=0.005):
    return round(value / grid) * grid


def resistor(drawing, x, y):
    """One res_high_po unit, poly origin at (x, y), heads at both ends."""
    width, length = plan.UNIT_W, plan.UNIT_L
    top = y + length + 2 * HEAD
    drawing.box("poly", x, y, x + width, top)
    drawing.box("polyres", x, y + HEAD, x + width, y + HEAD + length)

    # contact slots, 0.19 x 2.0 um, as many as the width takes
    slots = max(1, int((width - 0.51 + 0.52) / 0.71 + 1e-6))
    start = x + snap((width - slots * 0.19 - (slots - 1) * 0.52) / 2)
    for i in range(slots):
        left = start + i * 0.71
        drawing.box("licon", left, y + 0.08, left + 0.19, y + HEAD)
        drawing.box("licon", left, top - HEAD, left + 0.19, top - 0.08)

    # head landing on li1 and met1
    for (bottom, upper) in ((y, y + 2.16), (top - 2.16, top)):
        drawing.box("li", x, bottom, x + width, upper)
        pad = (x + 0.05, bottom + 0.03, x + width - 0.05, upper - 0.025)
        drawing.box("m1", *pad)
        drawing.cuts("mcon", pad[0] + 0.03, pad[1] + 0.06, pad[2] - 0.03, pad[3] - 0.06, 0.17, 0.36)


def row_plan():
    """Interleave the chains along one serpentine path, then cut it into rows between items."""
    if plan.RES_ROWS % 2:
        sys.exit("RES_ROWS must be even, so that every chain ends at the port side of the field")
    sizes = [sum(chain[3]) for chain in CHAINS]
    total = sum(sizes)
    queues = [list(enumerate(chain[3])) for chain in CHAINS]
    placed, sequence = [0] * len(CHAINS), []
    while any(queues):
        best = max((k for k in range(len(CHAINS)) if queues[k]),
                   key=lambda k: (sizes[k] * (sum(placed) + 1) / total - placed[k], -k))
        item, width = queues[best].pop(0)
        sequence.append((best, item, width))
        placed[best] += width

    # Cut at the item boundary nearest each row's share, never inside a parallel group. A trim item
    # of R3A is always followed by its twin in R3B, and no cut falls between them, so that both
    # branches' segments are drawn alike.
    rows, row, filled = [], [], 0
    for k, item, width in sequence:
        goal = round(total * (len(rows) + 1) / plan.RES_ROWS)
        twin = row and CHAINS[row[-1][0]][0] == "R3A" and row[-1][1] >= plan.R3_BASE_UNITS
        if row and not twin and len(rows) < plan.RES_ROWS - 1 and filled + width / 2 > goal:
            rows.append(row)
            row = []
        row.append((k, item, width))
        filled += width
    rows.append(row)
    for r, row in enumerate(rows):
        units, chains = sum(entry[2] for entry in row), len({entry[0] for entry in row})
        if units > plan.ROW_SLOTS - 2 or chains < len(CHAINS):
            sys.exit(f"row {r} holds {units} units of {chains} chains: change RES_ROWS or ROW_SLOTS")
    return rows


def draw_resistors(drawing, x0, y0):
    """Rows of units with met2 jumper tracks above and below; row ends meet on met3 columns."""
    rows = row_plan()
    slots = plan.ROW_SLOTS
    width = plan.UNIT_W
    body = plan.UNIT_L + 2 * HEAD
    row_height = 2 * CHANNEL + 2 * 0.5 + body
    row_pitch = row_height + 0.6
    field_right = x0 + slots * SLOT
    left_column = x0 - 2.4
    right_column = field_right + 1.8
    dummies = 0
    nodes = {}
    taps = []

    def track_y(r, side, k):
        base = y0 + r * row_pitch
        if side == 0:
            return base + CHANNEL - TRACK / 2 - k * TRACK
        return base + row_height - CHANNEL + TRACK / 2 + k * TRACK

    for r, row in enumerate(rows):
        base = y0 + r * row_pitch
        poly_y = base + CHANNEL + 0.5
        direction = 1 if r % 2 == 0 else -1

        # Place the items in path order; every chain enters a row on its lower track and each item
        # turns it to the other side, so one track a chain on each side of the row is enough.
        slot = 1 if direction > 0 else slots - 2
        used = set()
        side = [0] * len(CHAINS)
        for k, item, count in row:
            xs = []
            for _ in range(count):
                used.add(slot)
                xs.append(x0 + slot * SLOT + width / 2)
                slot += direction
            for node, node_side in ((item, side[k]), (item + 1, 1 - side[k])):
                nodes.setdefault((k, node), {}).setdefault(r, (node_side, []))[1].extend(xs)

            # A tap sits on its node's track 1.5 um back from the unit, which keeps the taps of
            # adjacent rows at least 1 um apart, so that their met3 can run past each other.
            if item in CHAINS[k][4]:
                taps.append((CHAINS[k][4][item], xs[0] - direction * 1.5, track_y(r, side[k], k)))
            side[k] = 1 - side[k]

            # both heads of every unit down to the chain's tracks
            for xc in xs:
                for head_side in (0, 1):
                    y = track_y(r, head_side, k)
                    head = poly_y if head_side == 0 else poly_y + body
                    drawing.box("m1", xc - 0.16, y - 0.16, xc + 0.16, head + (0.5 if head_side == 0 else -0.5))
                    drawing.via1(xc, y)

        for s in range(slots):
            x = x0 + s * SLOT
            resistor(drawing, x, poly_y)
            if s not in used:
                dummies += 1

                # tie both heads of a dummy to the field's tap ring
                edge = x0 - RING_GAP if s < slots / 2 else field_right + RING_GAP - RING_WIDTH
                for (bottom, upper) in ((poly_y, poly_y + 2.16), (poly_y + body - 2.16, poly_y + body)):
                    drawing.box("li", min(x, edge), bottom + 0.5, max(x + width, edge + 0.5), upper - 0.5)

        # implants over the whole row
        for layer, margin in (("rpm", 0.2), ("psdm", 0.11), ("npc", 0.095)):
            drawing.box(layer, x0 - margin, poly_y - margin, field_right - SLOT + width + margin,
                        poly_y + body + margin)

    if dummies != plan.DUMMY_UNITS:
        sys.exit(f"drew {dummies} dummy resistors, the schematic lists {plan.DUMMY_UNITS}")

    # join each node along its track, and across a row end on met3 at alternate edges
    ports = []
    for (k, node), spans in nodes.items():
        for r, (side, xs) in spans.items():
            y = track_y(r, side, k)
            drawing.box("m2", min(xs) - 0.16, y - TRACK_WIDTH / 2, max(xs) + 0.16, y + TRACK_WIDTH / 2)
        if len(spans) == 2:
            r = min(spans)
            right = r % 2 == 0
            x = right_column + k * COLUMN if right else left_column - k * COLUMN
            ends = [(spans[row][1], track_y(row, spans[row][0], k)) for row in (r, r + 1)]
            for xs, y in ends:
                drawing.box("m2", max(xs) if right else min(xs), y - TRACK_WIDTH / 2, x, y + TRACK_WIDTH / 2)
                drawing.via2(x, y)
            drawing.box("m3", x - 0.2, ends[0][1] - 0.2, x + 0.2, ends[1][1] + 0.2)

        # chain ends leave the field at its left edge, in the first and the last row
        if node in (0, len(CHAINS[k][3])):
            (r, (side, xs)), = spans.items()
            ports.append((CHAINS[k][1 if node == 0 else 2], min(xs), track_y(r, side, k)))

    top = y0 + (plan.RES_ROWS - 1) * row_pitch + row_height
    return ports, taps, field_right, top


def draw_taps(drawing, taps, top):
    """Trim taps straight up on met3 over the field, each to its own label above the field."""
    for name, x, y in taps:
        if any(other[2] > y and abs(other[1] - x) < 1.0 for other in taps):
            sys.exit(f"tap {name} has another tap above it in its met3 run")
        drawing.via2(x, y)
        drawing.box("m3", x - 0.2, y - 0.2, x + 0.2, top + 0.2)
        drawing.label(name, x, top)


def draw_pnp(drawing, kit, x0, y0):
    """5 x 5 pnp field: Q1 centre, Q2 around it, a ring of dummies."""
    source = db.Layout()
    source.read(kit)
    if source.cell(PNP_CELL) is None:
        sys.exit(f"{kit} holds no cell {PNP_CELL}")
    pnp = drawing.layout.create_cell(PNP_CELL)
    pnp.copy_tree(source.cell(PNP_CELL))
    for i in range(5):
        for j in range(5):
            x, y = x0 + i * PNP_PITCH, y0 + j * PNP_PITCH
            drawing.top.insert(db.DCellInstArray(pnp.cell_index(), db.DTrans(db.DVector(x, y))))
            ring = max(abs(i - 2), abs(j - 2))

            # base to collector on li1; for a dummy the strap reaches on to the emitter
            reach = 1.8 if ring == 2 else 1.2
            drawing.box("li", x + 0.4, y + 3.0, x + reach, y + 3.7)
            if ring < 2:
                cx, cy = x + PNP_PITCH / 2, y + PNP_PITCH / 2
                for dx in (-0.3, 0.3):
                    for dy in (-0.3, 0.3):
                        drawing.via1(cx + dx, cy + dy)
                drawing.box("m2", cx - 0.5, cy - 0.5, cx + 0.5, cy + 0.5)

    # close the gaps between abutted collector rings
    size = 5 * PNP_PITCH
    for k in range(1, 5):
        edge = k * PNP_PITCH
        for layer in ("tap", "li"):
            drawing.box(layer, x0 + edge - 0.2, y0 + 0.13, x0 + edge + 0.2, y0 + size - 0.13)
            drawing.box(layer, x0 + 0.13, y0 + edge - 0.2, x0 + size - 0.13, y0 + edge + 0.2)

    # Q2 emitters in a met2 loop, Q1 out on met3 across it
    low, high = x0 + 1.5 * PNP_PITCH, x0 + 3.5 * PNP_PITCH
    ylow, yhigh = y0 + 1.5 * PNP_PITCH, y0 + 3.5 * PNP_PITCH
    for (a, b, c, d) in ((low, ylow, high, ylow), (low, yhigh, high, yhigh),
                         (low, ylow, low, yhigh), (high, ylow, high, yhigh)):
        drawing.box("m2", a - 0.25, b - 0.25, c + 0.25, d + 0.25)
    centre = (x0 + 2.5 * PNP_PITCH, y0 + 2.5 * PNP_PITCH)
    drawing.via2(*centre)
    drawing.via2(high, yhigh)
    return centre, (high, yhigh), x0 + size


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/sisbar_array.gds"
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_pr",
                       "gds", "sky130_fd_pr.gds")
    drawing = Drawing()

    # resistor field to the right of the pnp and the port columns
    columns_width = (len(CHAINS) + len(PORT_ORDER)) * COLUMN
    field_x = 5 * PNP_PITCH + columns_width + 6.0
    print(f"sisbar_array: {plan.RES_ROWS} rows of {plan.ROW_SLOTS} resistor slots, "
          f"{plan.DUMMY_UNITS} dummies")
    ports, taps, field_right, field_top = draw_resistors(drawing, field_x, 0.0)
    drawing.tap_ring(field_x - RING_GAP, -1.2, field_right + RING_GAP, field_top + 1.2)
    draw_taps(drawing, taps, field_top + 3.0)
    print("trim taps at " + ", ".join(f"{name} ({x:.2f}, {y:.2f})" for name, x, y in sorted(taps)))

    # pnp field, centred on the resistor field's height
    pnp_y = snap((field_top - 5 * PNP_PITCH) / 2)
    q1, q2, pnp_right = draw_pnp(drawing, kit, 0.0, pnp_y)
    print(f"pnp field at y {pnp_y:.3f}, Q1 emitter at {q1[0]:.3f} {q1[1]:.3f}")

    # port columns between the pnp and the resistor field
    port_x = {net: field_x - 2.4 - (len(CHAINS) + i) * COLUMN for i, net in enumerate(reversed(PORT_ORDER))}
    pads = {"VA": q1[1], "E2": q2[1], "VB": -3.0, "RP": -4.2, "RN": -5.4, "RM": field_top + 3.0,
            "VSS": field_top + 4.2}
    reach = {net: [pads[net]] for net in PORT_ORDER}
    for net, x, y in ports:
        drawing.box("m2", port_x[net], y - TRACK_WIDTH / 2, x, y + TRACK_WIDTH / 2)
        drawing.via2(port_x[net], y)
        reach[net].append(y)
    for net, ys in reach.items():
        x = port_x[net]
        drawing.box("m3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
    for net, (x, y) in (("VA", q1), ("E2", q2)):
        drawing.box("m3", x - 0.2, y - 0.2, port_x[net] + 0.2, y + 0.2)
    for net in PORT_ORDER:
        drawing.label(net, port_x[net], pads[net])

    # VSS column onto the ring, and the pnp collectors tied to the ring on li1
    x = port_x["VSS"]
    ring_top = field_top + 1.2 - RING_WIDTH / 2
    drawing.box("m2", x - 0.2, ring_top - 0.15, field_x + 2.0, ring_top + 0.15)
    drawing.via2(x, ring_top)
    drawing.via1(field_x + 1.5, ring_top)
    drawing.box("mcon", field_x + 1.415, ring_top - 0.085, field_x + 1.585, ring_top + 0.085)
    drawing.box("li", pnp_right - 0.6, pnp_y + 16.0, field_x - RING_GAP + RING_WIDTH / 2, pnp_y + 17.5)

    drawing.box("boundary", -0.5, -6.0, field_right + 2.4 + len(CHAINS) * COLUMN, field_top + 5.0)
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    drawing.layout.write(output)
    area = drawing.top.dbbox()
    print(f"wrote {output}: {area.width():.2f} x {area.height():.2f} um")


if __name__ == "__main__":
    main()
