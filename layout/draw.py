import os
import sys

import klayout.db as db

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # registers the kit's PCells as SG13_dev

LAYERS = {
    "activ": (1, 0),
    "psd": (14, 0),
    "poly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal1.pin": (8, 2),
    "via1": (19, 0),
    "metal2": (10, 0),
    "metal2.pin": (10, 2),
    "via2": (29, 0),
    "metal3": (30, 0),
    "metal3.pin": (30, 2),
    "nwell": (31, 0),
}


# shared helpers, sizes in um

def rect(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*LAYERS[layer])
    cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))


def cuts(cell, layer, x1, y1, x2, y2, size, space):
    columns = max(1, int((x2 - x1 - size) / (size + space) + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / (size + space) + 1e-6) + 1)
    x0 = round((x1 + x2 - columns * size - (columns - 1) * space) / 2, 3)
    y0 = round((y1 + y2 - rows * size - (rows - 1) * space) / 2, 3)
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * (size + space)
            y = y0 + row * (size + space)
            rect(cell, layer, x, y, x + size, y + size)


def via1(cell, x1, y1, x2, y2):
    cuts(cell, "via1", x1, y1, x2, y2, 0.19, 0.22)


def via2(cell, x1, y1, x2, y2):
    cuts(cell, "via2", x1, y1, x2, y2, 0.19, 0.22)


def port(cell, metal, name, x1, y1, x2, y2):
    rect(cell, metal + ".pin", x1, y1, x2, y2)
    index = cell.layout().layer(*LAYERS[metal + ".pin"])
    cell.shapes(index).insert(db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


# p+ in the substrate, or n+ in a well with psd=False
def tap_ring(cell, x1, y1, x2, y2, width, psd=True):
    sides = [
        (x1, y1, x2, y1 + width),
        (x1, y2 - width, x2, y2),
        (x1, y1 + width, x1 + width, y2 - width),
        (x2 - width, y1 + width, x2, y2 - width),
    ]
    for left, bottom, right, top in sides:
        rect(cell, "activ", left, bottom, right, top)
        rect(cell, "metal1", left, bottom, right, top)
        if psd:
            rect(cell, "psd", left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)
    inset = (width - 0.16) / 2
    for left, bottom, right, top in sides[:2]:
        cuts(cell, "cont", left + inset, bottom + inset, right - inset, top - inset, 0.16, 0.18)
    for left, bottom, right, top in sides[2:]:
        cuts(cell, "cont", left + inset, bottom + 0.07, right - inset, top - 0.07, 0.16, 0.18)


def nmos(layout, w, l, ng):
    return layout.create_cell("nmos", "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": ng})


def pmos(layout, w, l, ng):
    return layout.create_cell("pmos", "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": ng})


# islands of one pcell variant side by side, centred on x = 0, with metal1
# widened on every source and drain column so that via1 fits. gives each
# island's column and gate centres.
def mos_row(cell, device, l, w, islands, gap, y):
    pitch = l + 0.38
    widths = [0.3 + ng * pitch for ng in islands]
    x = round(-(sum(widths) + gap * (len(islands) - 1)) / 2, 3)
    placed = []
    for ng, width in zip(islands, widths):
        cell.insert(db.DCellInstArray(device(ng).cell_index(), db.DTrans(x, y)))
        columns = [round(x + 0.15 + k * pitch, 3) for k in range(ng + 1)]
        gates = [round(x + 0.34 + l / 2 + j * pitch, 3) for j in range(ng)]
        for column in columns:
            rect(cell, "metal1", column - 0.145, y, column + 0.145, y + w)
        placed.append((columns, gates))
        x = round(x + width + gap, 3)
    return placed


# from near to far past a row's edge, upwards or downwards
def outward(edge, up, near, far):
    return (edge + near, edge + far) if up else (edge - far, edge - near)


# gate poly taken past the edge to one row of contacts
def poly_contact(cell, x, width, edge, up, near):
    bottom, top = outward(edge, up, 0, near + 0.23)
    rect(cell, "poly", x - width / 2, bottom, x + width / 2, top)
    bottom, top = outward(edge, up, near, near + 0.16)
    cuts(cell, "cont", x - width / 2 + 0.07, bottom, x + width / 2 - 0.07, top, 0.16, 0.18)


def column_via(cell, x, bus):
    via1(cell, x - 0.145, bus[0] + 0.05, x + 0.145, bus[1] - 0.05)


# almos_squarers

# one row of eighteen fingers on a common diffusion, a dummy at each end and
# sixteen unit fingers between them, two to each drain. each gate net has four
# fingers with their centroid at the middle of the row, half of them on either
# side of their drains.
SQUARER_FINGERS = ["GA", "GB", "OUTP", "OUTN", "OUTN", "OUTP", "GB", "GA"] * 2
SQUARER_DRAINS = ["FOLDI", "FOLDR", "FOLDR", "FOLDI"] * 2


def draw_squarers(layout):
    cell = layout.create_cell("almos_squarers")
    fingers = len(SQUARER_FINGERS) + 2
    device = nmos(layout, 5.0 * fingers, 0.9, fingers)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))

    pitch = 1.28
    width = 0.3 + fingers * pitch
    height = 5.0

    def column(k):
        return 0.15 + k * pitch

    def gate(j):
        return 0.79 + j * pitch

    # above the row when up, else its mirror image below the row
    def side(layer, x1, y1, x2, y2, up):
        if up:
            rect(cell, layer, x1, y1, x2, y2)
        else:
            rect(cell, layer, x1, height - y2, x2, height - y1)

    ring = (-1.1, -3.6, width + 1.1, height + 3.6)
    tap_ring(cell, *ring, 0.6)

    # source bars, with grounded metal2 over them and over the ring's long
    # sides, so that both gate tracks of a side have the same neighbours
    for bottom, top in [(height + 0.18, height + 0.7), (-0.7, -0.18), (ring[3] - 0.6, ring[3]), (ring[1], ring[1] + 0.6)]:
        rect(cell, "metal1", ring[0], bottom, ring[2], top)
        rect(cell, "metal2", ring[0], bottom, ring[2], top)
        via1(cell, ring[0] + 0.05, bottom + 0.05, ring[2] - 0.05, top - 0.05)

    # sources, drains and the dummies' outer columns
    drains = {2 * index + 2: net for index, net in enumerate(SQUARER_DRAINS)}
    for k in range(fingers + 1):
        x = column(k)
        if k in drains:
            rect(cell, "metal1", x - 0.145, 0, x + 0.145, height)
        else:
            rect(cell, "metal1", x - 0.145, -0.7, x + 0.145, height + 0.7)

    # drain buses, mirror images of each other
    buses = {"FOLDI": (2.7, 3.5), "FOLDR": (1.5, 2.3)}
    for net, (bottom, top) in buses.items():
        rect(cell, "metal2", column(2) - 0.145, bottom, ring[2], top)
        port(cell, "metal2", net, ring[2] - 0.6, bottom, ring[2], top)
    for k, net in drains.items():
        bottom, top = buses[net]
        via1(cell, column(k) - 0.145, bottom + 0.05, column(k) + 0.145, top - 0.05)

    # dummy gates into the source bars
    for j in (0, fingers - 1):
        x = gate(j)
        for up in (True, False):
            side("poly", x - 0.45, height, x + 0.45, height + 0.46, up)
            side("cont", x - 0.25, height + 0.23, x - 0.09, height + 0.39, up)
            side("cont", x + 0.09, height + 0.23, x + 0.25, height + 0.39, up)

    # input gates are contacted above the row and reference gates below it.
    # every riser runs to the outer track of its side, whichever track it
    # joins, so GA and GB get equal wiring, as do OUTP and OUTN.
    tracks = {"GA": 6.4, "GB": 7.3, "OUTP": 6.4, "OUTN": 7.3}
    end = gate(fingers - 2) + 0.32
    for net, y in tracks.items():
        up = net in ("GA", "GB")
        side("metal2", ring[0], y - 0.2, end, y + 0.2, up)
        y = y if up else height - y
        port(cell, "metal2", net, ring[0], y - 0.2, ring[0] + 0.6, y + 0.2)
    for j, net in enumerate(SQUARER_FINGERS, start=1):
        x = gate(j)
        y = tracks[net]
        up = net in ("GA", "GB")
        side("poly", x - 0.45, height, x + 0.45, height + 1.18, up)
        side("cont", x - 0.25, height + 0.95, x - 0.09, height + 1.11, up)
        side("cont", x + 0.09, height + 0.95, x + 0.25, height + 1.11, up)
        side("metal1", x - 0.32, height + 0.88, x + 0.32, height + 1.18, up)
        side("metal1", x - 0.145, height + 0.88, x + 0.145, 7.5, up)
        side("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095, up)

    port(cell, "metal1", "VSS", ring[0], ring[1], ring[0] + 0.6, ring[1] + 0.6)
    return cell


# almos_fold

# each pair has an I side (FOLDI, INTN, SSI) and an R side (FOLDR, INTP,
# SSR), and every group runs I R R I or R I I R, so both sides have their
# centroid at the middle of the group. the fixed and steered sources share
# their diffusion, two fingers to each drain column. the cascodes and sinks
# have both terminals on their own side, so each of their two-finger
# islands stands on its own diffusion. rows are listed from the top.
SIDES = {
    "I": {"fold": "FOLDI", "int": "INTN", "sink": "SSI"},
    "R": {"fold": "FOLDR", "int": "INTP", "sink": "SSR"},
}
FIXED_DRAINS = ["IRRI" * 3, "RIIR" * 3]
STEERED_DRAINS = "IRRI"
CASCODES = "IRRI"
SINKS = ["IRRI", "RIIR", "RIIR", "IRRI"]

# metal2 buses over the diffusion, from its lower edge. the two sides are
# mirror images about the middle of the row.
SOURCE_BUSES = {"FOLDR": (2.5, 4.0), "FOLDI": (6.0, 7.5)}
CASCODE_BUSES = {"FOLDR": (0.3, 1.1), "INTP": (1.5, 2.3), "INTN": (2.7, 3.5), "FOLDI": (3.9, 4.7)}
SINK_BUSES = {"SSR": (1.4, 2.6), "INTP": (3.4, 4.6), "INTN": (5.4, 6.6), "SSI": (7.4, 8.6)}

# metal3 spines, each the mirror image of its partner about x = 0
SPINES = {
    "FOLDI": (-1.5, -0.5), "FOLDR": (0.5, 1.5),
    "INTN": (-3.3, -2.3), "INTP": (2.3, 3.3),
    "SSI": (-5.1, -4.1), "SSR": (4.1, 5.1),
}


def draw_fold(layout):
    cell = layout.create_cell("almos_fold")
    buses = []

    def fixed(ng):
        return pmos(layout, 10.0 * ng, 2.0, ng)

    def steered(ng):
        return pmos(layout, 10.0 * ng, 1.0, ng)

    def cascode(ng):
        return pmos(layout, 5.0 * ng, 0.5, ng)

    def sink(ng):
        return nmos(layout, 10.0 * ng, 4.0, ng)

    def bus_set(offsets, y, x1, x2):
        placed = {net: (y + bottom, y + top) for net, (bottom, top) in offsets.items()}
        for net, (bottom, top) in placed.items():
            rect(cell, "metal2", x1, bottom, x2, top)
            buses.append((net, x1, bottom, x2, top))
        return placed

    # a gate strap on metal1, led out on metal2 to the cell's left edge
    def strap(net, x1, x2, bottom, top, edge, label=True):
        start = x1 - 1.2
        rect(cell, "metal1", start, bottom, x2, top)
        via1(cell, start + 0.05, bottom + 0.05, start + 0.65, top - 0.05)
        rect(cell, "metal2", edge, bottom, start + 0.7, top)
        if label:
            port(cell, "metal2", net, edge, bottom, edge + 0.6, top)

    # one diffusion with a dummy at each end, sources into a bar on the side
    # away from the gates
    def source_row(device, l, pattern, y, up):
        fingers = 2 * len(pattern) + 2
        [(columns, gates)] = mos_row(cell, device, l, 10.0, [fingers], 0, y)
        gate_edge, bar_edge = (y + 10.0, y) if up else (y, y + 10.0)
        drains = {2 + 2 * index: side for index, side in enumerate(pattern)}
        placed = bus_set(SOURCE_BUSES, y, columns[2] - 0.145, columns[-3] + 0.145)
        for k, x in enumerate(columns):
            if k in drains:
                column_via(cell, x, placed[SIDES[drains[k]]["fold"]])
            else:
                bottom, top = outward(bar_edge, not up, 0, 0.7)
                rect(cell, "metal1", x - 0.145, bottom, x + 0.145, top)
        for j, x in enumerate(gates):
            if j in (0, fingers - 1):
                poly_contact(cell, x, l, bar_edge, not up, 0.23)
            else:
                poly_contact(cell, x, l, gate_edge, up, 0.47)
        return gates[1] - l / 2, gates[-2] + l / 2

    # two-finger islands, source, drain, source, between one-finger dummies
    # whose plates run to the rail
    def island_row(device, l, w, pattern, y, up, offsets, source, drain, rail):
        islands = mos_row(cell, device, l, w, [1] + [2] * len(pattern) + [1], 1.0, y)
        gate_edge, plate_edge = (y + w, y) if up else (y, y + w)
        active = islands[1:-1]
        placed = bus_set(offsets, y, active[0][0][0] - 0.145, active[-1][0][-1] + 0.145)
        for side, (columns, gates) in zip(pattern, active):
            for k, x in enumerate(columns):
                column_via(cell, x, placed[SIDES[side][drain if k == 1 else source]])
            for x in gates:
                poly_contact(cell, x, l, gate_edge, up, 0.47)
        for columns, gates in (islands[0], islands[-1]):
            poly_contact(cell, gates[0], l, plate_edge, not up, 0.47)
            rect(cell, "metal1", columns[0] - 0.145, min(rail, y), columns[-1] + 0.145, max(rail, y + w))
        return active[0][1][0] - l / 2, active[-1][1][-1] + l / 2

    # sinks, four rows in pairs that face a shared VBS strap, with a VSS bar
    # between the pairs
    sink_ring = (-26.9, 0.0, 26.9, 48.0)
    tap_ring(cell, *sink_ring, 0.6)
    low, high = sink_ring[1] + 0.6, sink_ring[3] - 0.6
    rows = [(1.6, True, low), (13.2, False, 23.5), (24.8, True, 24.5), (36.4, False, high)]
    for (y, up, rail), pattern in zip(rows, reversed(SINKS)):
        span = island_row(sink, 4.0, 10.0, pattern, y, up, SINK_BUSES, "sink", "int", rail)
    rect(cell, "metal1", sink_ring[0], 23.5, sink_ring[2], 24.5)

    # the middle of the sink rows lies more than 20 um from the ring (LU.b),
    # so a strip of p+ ties runs under the VSS bar, clear of the dummies' plates
    rect(cell, "activ", span[0], 23.7, span[1], 24.3)
    rect(cell, "psd", span[0] - 0.03, 23.67, span[1] + 0.03, 24.33)
    cuts(cell, "cont", span[0] + 0.07, 23.92, span[1] - 0.07, 24.08, 0.16, 0.18)
    for bottom, label in [(11.9, False), (35.1, True)]:
        strap("VBS", *span, bottom, bottom + 1.0, sink_ring[0], label)
    rect(cell, "metal2", sink_ring[0], 11.9, sink_ring[0] + 0.6, 36.1)

    # n-well with its ring of n+ ties
    well_ring = (-32.89, 50.0, 32.89, 94.7)
    rect(cell, "nwell", well_ring[0] - 0.5, well_ring[1] - 0.5, well_ring[2] + 0.5, well_ring[3] + 0.5)
    tap_ring(cell, *well_ring, 0.6, psd=False)

    # cascodes, gates up to their strap
    y = well_ring[1] + 2.0
    span = island_row(cascode, 0.5, 5.0, CASCODES, y, True, CASCODE_BUSES, "fold", "int", well_ring[1] + 0.6)
    strap("VBCP", *span, y + 5.3, y + 5.8, well_ring[0])

    # steered sources, gates down to their strap, sources up into a bar
    # shared with the lower row of fixed sources
    y += 7.0
    span = source_row(steered, 1.0, STEERED_DRAINS, y, False)
    strap("VGP", *span, y - 0.8, y - 0.3, well_ring[0])

    # the middle of the fixed rows lies more than 20 um from the ring (LU.a),
    # so a strip of n+ ties runs under the bar between them and the steered row
    bar = (y + 10.18, y + 11.82)
    rect(cell, "activ", well_ring[0], y + 10.7, well_ring[2], y + 11.3)
    cuts(cell, "cont", well_ring[0] + 0.67, y + 10.92, well_ring[2] - 0.67, y + 11.08, 0.16, 0.18)

    # fixed sources, two rows facing a shared VGF strap
    y += 12.0
    span = source_row(fixed, 2.0, FIXED_DRAINS[1], y, True)
    source_row(fixed, 2.0, FIXED_DRAINS[0], y + 11.6, False)
    strap("VGF", *span, y + 10.3, y + 11.3, well_ring[0])
    for bottom, top in [bar, (y + 21.78, y + 22.3)]:
        rect(cell, "metal1", well_ring[0], bottom, well_ring[2], top)

    # spines, each pair over the same height, out at the top or bottom edge
    for pair, top_edge in [(("FOLDI", "FOLDR"), True), (("INTN", "INTP"), False), (("SSI", "SSR"), False)]:
        own = [bus for bus in buses if bus[0] in pair]
        if top_edge:
            bottom, top = min(bus[2] for bus in own), well_ring[3]
        else:
            bottom, top = sink_ring[1], max(bus[4] for bus in own)
        for net in pair:
            x1, x2 = SPINES[net]
            rect(cell, "metal3", x1, bottom, x2, top)
            for _, _, y1, _, y2 in (bus for bus in own if bus[0] == net):
                via2(cell, x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
            end = top - 0.6 if top_edge else bottom
            port(cell, "metal3", net, x1, end, x2, end + 0.6)

    port(cell, "metal1", "VDD", well_ring[0], well_ring[1], well_ring[0] + 0.6, well_ring[1] + 0.6)
    port(cell, "metal1", "VSS", sink_ring[0], sink_ring[1], sink_ring[0] + 0.6, sink_ring[1] + 0.6)
    return cell


CELLS = {"almos_squarers": draw_squarers, "almos_fold": draw_fold}


def main(folder):
    os.makedirs(folder, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    for name, draw in CELLS.items():
        layout = db.Layout()
        layout.dbu = 0.001
        top = draw(layout)

        # pcell variants are named after the pcell alone, so each takes its
        # cell's name to keep apart from the others' in one layout
        for cell in layout.each_cell():
            if cell.cell_index() != top.cell_index():
                layout.rename_cell(cell.cell_index(), f"{name}_{cell.name}".replace("$", "_"))
        layout.write(os.path.join(folder, f"{name}.gds"), options)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
