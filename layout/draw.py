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


def port(cell, metal, name, x1, y1, x2, y2):
    rect(cell, metal + ".pin", x1, y1, x2, y2)
    index = cell.layout().layer(*LAYERS[metal + ".pin"])
    cell.shapes(index).insert(db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


def ptap_ring(cell, x1, y1, x2, y2, width):
    sides = [
        (x1, y1, x2, y1 + width),
        (x1, y2 - width, x2, y2),
        (x1, y1 + width, x1 + width, y2 - width),
        (x2 - width, y1 + width, x2, y2 - width),
    ]
    for left, bottom, right, top in sides:
        rect(cell, "activ", left, bottom, right, top)
        rect(cell, "metal1", left, bottom, right, top)
        rect(cell, "psd", left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)
    inset = (width - 0.16) / 2
    for left, bottom, right, top in sides[:2]:
        cuts(cell, "cont", left + inset, bottom + inset, right - inset, top - inset, 0.16, 0.18)
    for left, bottom, right, top in sides[2:]:
        cuts(cell, "cont", left + inset, bottom + 0.07, right - inset, top - 0.07, 0.16, 0.18)


def nmos(layout, w, l, ng):
    return layout.create_cell("nmos", "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": ng})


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
    ptap_ring(cell, *ring, 0.6)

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


CELLS = {"almos_squarers": draw_squarers}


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
                layout.rename_cell(cell.cell_index(), f"{name}_{cell.name}")
        layout.write(os.path.join(folder, f"{name}.gds"), options)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
