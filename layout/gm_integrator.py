import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "met2_label": (69, 5), "via2": (69, 44), "met3": (70, 20),
    "met3_label": (70, 5), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}

GRID = 0.005
REGION = 0.6
STRIP_GAP = 0.5
DEVICE_WIDTH = 3.7
PAD_X = DEVICE_WIDTH + 0.4
TRACK_X = PAD_X + 0.73
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.26
TAP_LEFT = -1.0
TAP_RIGHT = -0.5
IMPLANT_SPLIT = -0.25
BUS_PITCH = 0.9
BUS_WIDTH = 0.4
CAP_SIDE = 31.5
STRIPES = [3.75, 11.75, 19.75, 27.75]

# strips from the bottom up: kind, finger width, gate length, diffusion
# regions and gates between them
NMOS_STRIPS = [
    ("ptap", DEVICE_WIDTH, 0, ["vss"], []),
    ("nmos", 0.42, 0.15, ["vbn", "tailg", "vss", "casg"], ["en", "enb", "enb"]),
    ("nmos", 0.42, 0.15, ["tail", "vss", "enb"], ["enb", "en"]),
    ("nmos", 3.7, 2.0, ["vss", "tail"], ["tailg"]),
    ("nmos", 0.42, 1.25, ["dn", "tail", "dp", "tail", "dn"], ["inp", "inn", "inn", "inp"]),
    ("nmos", 1.0, 1.0, ["dn", "outn"], ["casg"]),
    ("nmos", 1.0, 1.0, ["dp", "outp"], ["casg"]),
    ("nmos", 0.42, 0.15, ["vbp", "loadg"], ["en"]),
    ("nmos", 0.42, 0.15, ["vcmfb", "ctlg"], ["en"]),
]
PMOS_STRIPS = [
    ("pmos", 0.42, 0.15, ["loadg", "vdd", "ctlg"], ["en", "en"]),
    ("pmos", 0.42, 0.15, ["enb", "vdd"], ["en"]),
    ("pmos", 0.42, 0.15, ["vbcas", "casg"], ["enb"]),
    ("pmos", 1.0, 2.0, ["outp", "vdd", "outn", "vdd", "outp"], ["ctlg"] * 4),
    ("pmos", 2.0, 8.0, ["outp", "vdd", "outn", "vdd", "outp"], ["loadg"] * 4),
    ("ntap", DEVICE_WIDTH, 0, ["vdd"], []),
]

# bias, input and tune buses on metal 2 between the nmos and pmos rows
BUSES = ["inp", "vss", "inn", "vbn", "vcmfb", "vbp", "tune0", "tune1", "tune2", "tune3", "vdd", "vbcas"]

# units 0 to 3 always on, switched ones interleaved, dummy columns at the ends
SLOTS = ["dummy", 0, 4, 1, 5, 6, 2, 7, 3, "dummy"]
ENABLES = {0: "vdd", 1: "vdd", 2: "vdd", 3: "vdd", 4: "tune0", 5: "tune1", 6: "tune2", 7: "tune3"}


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, cell, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        cell.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def square(self, cell, layer, x, y, side):
        self.box(cell, layer, snap(x - side / 2), snap(y - side / 2),
                 snap(x - side / 2) + side, snap(y - side / 2) + side)

    def label(self, cell, layer, text, x, y):
        cell.shapes(self.index[layer]).insert(db.DText(text, snap(x), snap(y)))


def contact_row(width):
    count = max(1, int((width - 0.12 + 0.17) / 0.34))
    start = (width - (count * 0.34 - 0.17)) / 2 + 0.085
    return [start + 0.34 * i for i in range(count)]


def strip_height(strip):
    _, _, length, regions, gates = strip
    return len(regions) * REGION + len(gates) * length


def draw_strip(drawing, cell, strip, y0, pins):
    kind, width, length, regions, gates = strip
    height = strip_height(strip)
    base = "tap" if kind in ("ptap", "ntap") else "diff"
    drawing.box(cell, base, TAP_LEFT if base == "tap" else 0, y0, width, y0 + height)

    # source and drain contacts
    y = y0
    for index, net in enumerate(regions):
        centre = y + REGION / 2
        columns = contact_row(width)
        for x in columns:
            drawing.square(cell, "licon", x, centre, 0.17)
        start = TAP_LEFT + 0.165 if base == "tap" else columns[0] - 0.165
        drawing.box(cell, "li", start, centre - 0.085, TRACK_X, centre + 0.085)
        pins.append((net, centre))
        y += REGION
        if index < len(gates):

            # gate with its contact beyond the diffusion
            drawing.box(cell, "poly", -0.13, y, PAD_X + 0.33, y + length)
            centre = y + length / 2
            drawing.box(cell, "poly", PAD_X, centre - 0.135, PAD_X + 0.33, centre + 0.135)
            drawing.square(cell, "licon", PAD_X + 0.165, centre, 0.17)
            drawing.box(cell, "li", PAD_X, centre - 0.085, TRACK_X, centre + 0.085)
            pins.append((gates[index], centre))
            y += length
    return y0 + height


def draw_tap_stripe(drawing, cell, y0, y1):
    drawing.box(cell, "tap", TAP_LEFT, y0, TAP_RIGHT, y1)
    centre = (TAP_LEFT + TAP_RIGHT) / 2
    drawing.box(cell, "li", centre - 0.085, y0 + 0.1, centre + 0.085, y1 - 0.1)
    y = y0 + 0.3
    while y + 0.3 <= y1:
        drawing.square(cell, "licon", centre, y, 0.17)
        y += 0.5


def assign_tracks(spans):
    tracks = []
    position = {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(tracks):
            if end + TRACK_PITCH < low:
                tracks[index] = high
                position[net] = index
                break
        else:
            tracks.append(high)
            position[net] = len(tracks) - 1
    return position, len(tracks)


def column_geometry():
    y = 0
    for strip in NMOS_STRIPS:
        y += strip_height(strip) + STRIP_GAP
    nmos_top = y - STRIP_GAP
    band_bottom = nmos_top + 1.2
    bus_y = {net: band_bottom + BUS_PITCH * index for index, net in enumerate(BUSES)}
    pmos_bottom = bus_y[BUSES[-1]] + 1.2
    y = pmos_bottom
    for strip in PMOS_STRIPS:
        y += strip_height(strip) + STRIP_GAP
    pmos_top = y - STRIP_GAP
    output_y = {"outp": pmos_top + 1.0, "outn": pmos_top + 2.0}
    return nmos_top, pmos_bottom, pmos_top, bus_y, output_y


def draw_column(drawing, name, rename, geometry):
    nmos_top, pmos_bottom, pmos_top, bus_y, output_y = geometry
    cell = drawing.layout.create_cell(name)
    pins = []
    y = 0
    for strip in NMOS_STRIPS:
        strip = strip[:3] + ([rename(n, "vss") for n in strip[3]], [rename(n, "vss") for n in strip[4]])
        y = draw_strip(drawing, cell, strip, y, pins) + STRIP_GAP
    y = pmos_bottom
    for strip in PMOS_STRIPS:
        strip = strip[:3] + ([rename(n, "vdd") for n in strip[3]], [rename(n, "vdd") for n in strip[4]])
        y = draw_strip(drawing, cell, strip, y, pins) + STRIP_GAP

    # body ties along the left edge, for latch-up distance
    draw_tap_stripe(drawing, cell, 0, nmos_top)
    draw_tap_stripe(drawing, cell, pmos_bottom, pmos_top)

    # one metal 1 track per net, shared where spans do not overlap
    spans = {}
    for net, y in pins:
        low, high = spans.get(net, (y, y))
        spans[net] = (min(low, y), max(high, y))
    for net in spans:
        reach = [bus_y.get(net), output_y.get(net)]
        if net == "en":
            reach += [bus_y["tune0"], bus_y["vdd"]]
        low, high = spans[net]
        for y in reach:
            if y is not None:
                low, high = min(low, y), max(high, y)
        spans[net] = (low - 0.3, high + 0.3)
    position, count = assign_tracks(spans)
    track = {net: TRACK_X + 0.13 + TRACK_PITCH * index for net, index in position.items()}
    for net, (low, high) in spans.items():
        x = track[net]
        drawing.box(cell, "met1", x - TRACK_WIDTH / 2, low, x + TRACK_WIDTH / 2, high)
    for net, y in pins:
        drawing.box(cell, "li", TRACK_X, y - 0.085, track[net] + 0.165, y + 0.085)
        drawing.square(cell, "mcon", track[net], y, 0.17)

    # drops to the buses
    for net, x in track.items():
        if net in bus_y:
            drawing.square(cell, "via1", x, bus_y[net], 0.15)
        if net in output_y:
            y = output_y[net]
            drawing.square(cell, "via1", x, y, 0.15)
            drawing.square(cell, "met2", x, y, 0.4)
            drawing.square(cell, "via2", x, y, 0.2)
    return cell, track, count


def draw_capacitor(drawing, cell, x0, y0):
    drawing.box(cell, "capm", x0, y0, x0 + CAP_SIDE, y0 + CAP_SIDE)
    drawing.box(cell, "met3", x0 - 0.5, y0 - 0.5, x0 + CAP_SIDE + 0.5, y0 + CAP_SIDE + 0.5)

    # top plate contacts on metal 4 stripes, not a full sheet, so metal 4 adds
    # little plate area over the bottom plate
    for x in STRIPES:
        drawing.box(cell, "met4", x0 + x - 0.5, y0 + 0.5, x0 + x + 0.5, y0 + CAP_SIDE - 0.5)
        y = y0 + 1.0
        while y <= y0 + CAP_SIDE - 1.0:
            drawing.square(cell, "via3", x0 + x, y, 0.2)
            y += 1.0


def via3_array(drawing, cell, x0, y0, x1, y1):
    x = x0 + 0.3
    while x + 0.3 <= x1:
        y = y0 + 0.3
        while y + 0.3 <= y1:
            drawing.square(cell, "via3", x, y, 0.2)
            y += 0.5
        x += 0.5


def main(path):
    drawing = Drawing()
    geometry = column_geometry()
    nmos_top, pmos_bottom, pmos_top, bus_y, output_y = geometry
    unit, track, count = draw_column(drawing, "gm_unit", lambda net, rail: net, geometry)

    # every dummy terminal sits on its rail, so the match drops the dummies
    dummy, _, _ = draw_column(drawing, "gm_dummy", lambda net, rail: rail, geometry)
    pitch = snap(TRACK_X + TRACK_PITCH * count + 1.3)
    width = pitch * len(SLOTS)
    top = drawing.layout.create_cell("gm_integrator")

    # unit row
    for slot, entry in enumerate(SLOTS):
        x = pitch * slot
        column = dummy if entry == "dummy" else unit
        top.insert(db.DCellInstArray(column.cell_index(), db.DTrans(db.DVector(x, 0))))
        if entry != "dummy":
            drawing.square(top, "via1", x + track["en"], bus_y[ENABLES[entry]], 0.15)

    # wells and implants, body-tie stripe of each column in the opposite implant
    tap_top = REGION + STRIP_GAP / 2
    ntap_bottom = pmos_top - REGION - STRIP_GAP / 2
    drawing.box(top, "nwell", TAP_LEFT - 0.5, pmos_bottom - 1.0, width, pmos_top + 0.5)
    for slot in range(len(SLOTS)):
        x = pitch * slot
        split = x + IMPLANT_SPLIT
        end = x + pitch + TAP_LEFT - 0.25
        drawing.box(top, "psdm", x + TAP_LEFT - 0.25, -0.5, split, nmos_top + 0.5)
        drawing.box(top, "psdm", split, -0.5, end, tap_top)
        drawing.box(top, "nsdm", split, tap_top, end, nmos_top + 0.5)
        drawing.box(top, "nsdm", x + TAP_LEFT - 0.25, pmos_bottom - 0.5, split, pmos_top + 0.5)
        drawing.box(top, "psdm", split, pmos_bottom - 0.5, end, ntap_bottom)
        drawing.box(top, "nsdm", split, ntap_bottom, end, pmos_top + 0.5)
        drawing.box(top, "npc", x + PAD_X - 0.05, -0.5, x + PAD_X + 0.4, pmos_top + 0.5)

    # buses, metal 2 for bias and tune, metal 3 for the outputs
    for net, y in bus_y.items():
        drawing.box(top, "met2", -0.5, y - BUS_WIDTH / 2, width, y + BUS_WIDTH / 2)
        drawing.label(top, "met2_label", net, 0, y)
    for net, y in output_y.items():
        drawing.box(top, "met3", -0.5, y - 0.3, width, y + 0.3)
        drawing.label(top, "met3_label", net, 0, y)

    # capacitor halves above the row, xcp top plate on outp, xcn top plate on outn
    centre = snap(width / 2)
    cap_y = output_y["outn"] + 6.0
    left = centre - 1.5 - CAP_SIDE
    right = centre + 1.5
    draw_capacitor(drawing, top, left, cap_y)
    draw_capacitor(drawing, top, right, cap_y)

    # outn, metal 3 up to the xcp plate and metal 4 over the top to the xcn top plate
    north = cap_y + CAP_SIDE
    drawing.box(top, "met3", left - 0.5, output_y["outn"] - 0.3, left + 2.5, cap_y)
    drawing.box(top, "met3", left + CAP_SIDE - 6.0, north, left + CAP_SIDE - 1.0, north + 3.0)
    via3_array(drawing, top, left + CAP_SIDE - 6.0, north + 1.1, left + CAP_SIDE - 1.0, north + 2.7)
    drawing.box(top, "met4", left + CAP_SIDE - 6.0, north + 1.1, right + 6.0, north + 2.7)
    drawing.box(top, "met4", right + STRIPES[0] - 0.5, north - 1.0, right + STRIPES[-1] + 0.5, north + 1.1)

    # outp, metal 4 from its bus under both halves to the xcp top plate and the xcn plate
    run = cap_y - 3.0
    drawing.box(top, "met4", centre - 1.0, output_y["outp"] - 0.3, centre + 1.0, run + 2.0)
    via3_array(drawing, top, centre - 1.0, output_y["outp"] - 0.3, centre + 1.0, output_y["outp"] + 0.3)
    drawing.box(top, "met4", left + 8.0, run, right + 20.0, run + 2.0)
    drawing.box(top, "met4", left + STRIPES[0] - 0.5, run, left + STRIPES[-1] + 0.5, cap_y + 1.0)
    drawing.box(top, "met3", right + 14.0, run, right + 20.0, cap_y)
    via3_array(drawing, top, right + 14.0, run, right + 20.0, run + 2.0)

    top.flatten(True)
    drawing.layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/gm_integrator.gds")
