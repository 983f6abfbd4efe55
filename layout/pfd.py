import os

import pya

# DEVICES
# name, kind, w, l, drain, gate, source, in row order. Nets inside the two flops and the two
# drivers carry the prefix of their half (u_ for up, d_ for down).
def half(side, clk, q, qb):
    pa, pre, nb = f"{side}_pa", f"{side}_pre", f"{side}_nb"
    pmos = [
        (f"{side}pr1", "pmos", 2, 0.13, pa, "rst", "vdd"),
        (f"{side}pc1", "pmos", 2, 0.13, pre, clk, pa),
        (f"{side}kpp", "pmos", 0.15, 0.4, pre, nb, "vdd"),
        (f"{side}pnb", "pmos", 0.3, 0.13, nb, pre, "vdd"),
        (f"{side}pa2", "pmos", 2.5, 0.13, qb, pre, "vdd"),
        (f"{side}kqp", "pmos", 0.15, 0.4, qb, q, "vdd"),
        (f"{side}iqp", "pmos", 2, 0.13, q, qb, "vdd"),
    ]
    nmos = [
        (f"{side}nr1", "nmos", 2, 0.13, pre, "rst", "vss"),
        (f"{side}npa", "nmos", 0.3, 0.13, pa, "rst", pre),
        (f"{side}kpn", "nmos", 0.15, 0.4, pre, nb, "vss"),
        (f"{side}na2", "nmos", 1.5, 0.13, nb, pre, "vss"),
        (f"{side}nc2", "nmos", 1.5, 0.13, qb, clk, nb),
        (f"{side}kqn", "nmos", 0.15, 0.4, qb, q, "vss"),
        (f"{side}iqn", "nmos", 2, 0.13, q, qb, "vss"),
    ]
    return pmos, nmos


def drive(side, source, out, outb):
    mid, pas = f"{side}_mid", f"{side}_pass"
    pmos = [
        (f"{side}i1p", "pmos", 1, 0.13, mid, source, "vdd"),
        (f"{side}i2p", "pmos", 3, 0.13, out, mid, "vdd"),
        (f"{side}tgp", "pmos", 0.7, 0.13, pas, "vss", source),
        (f"{side}i3p", "pmos", 3, 0.13, outb, pas, "vdd"),
    ]
    nmos = [
        (f"{side}i1n", "nmos", 0.5, 0.13, mid, source, "vss"),
        (f"{side}i2n", "nmos", 1.5, 0.13, out, mid, "vss"),
        (f"{side}tgn", "nmos", 0.35, 0.13, pas, "vdd", source),
        (f"{side}i3n", "nmos", 1.5, 0.13, outb, pas, "vss"),
    ]
    return pmos, nmos


up_half = half("u", "refclk", "qup", "qupb")
dn_half = half("d", "fbclk", "qdn", "qdnb")
up_drive = drive("u", "qupb", "upb", "up")
dn_drive = drive("d", "qdnb", "dnb", "dn")
inputs = (
    [("rin_p", "pmos", 1, 0.13, "refb", "ref", "vdd"), ("fin_p", "pmos", 1, 0.13, "fbb", "fb", "vdd")],
    [("rin_n", "nmos", 0.5, 0.13, "refb", "ref", "vss"), ("fin_n", "nmos", 0.5, 0.13, "fbb", "fb", "vss")],
)
left = [up_drive, up_half, ([inputs[0][0]], [inputs[1][0]])]
# the down side mirrors the up side device by device, so both see the same wiring
right = [dn_drive, dn_half, ([inputs[0][1]], [inputs[1][1]])]
LEFT_P = [device for group in left for device in group[0]]
LEFT_N = [device for group in left for device in group[1]]
RIGHT_P = [device for group in right for device in group[0]][::-1]
RIGHT_N = [device for group in right for device in group[1]][::-1]

# kit cells in three clusters, left to right: name, cell, pin nets. The reset gates sit between
# the two halves, and the retimer and its dummy at the two ends.
RETIMER = [("ret", "sg13g2_dfrbp_1", {"CLK": "refclk", "D": "en", "RESET_B": "en", "Q": "enr", "Q_N": "enrb"})]
MIDDLE = [
    ("rck", "sg13g2_inv_2", {"A": "refb", "Y": "refclk"}),
    ("rnor", "sg13g2_nor2_2", {"A": "rsd1", "B": "enrb", "Y": "rstb"}),
    ("rnand", "sg13g2_nand2_2", {"A": "qup", "B": "qdn", "Y": "rsta"}),
    ("rd1", "sg13g2_inv_1", {"A": "rsta", "Y": "rsd1"}),
    ("rdrv", "sg13g2_inv_4", {"A": "rstb", "Y": "rst"}),
    ("fck", "sg13g2_inv_2", {"A": "fbb", "Y": "fbclk"}),
]
# nor2's Y pin sits straight above its B pin, so its line steps right on Metal2 first
JOGS = {("rnor", "Y"): 0.65}
DUMMY = [("dum", "sg13g2_dfrbp_1", {"CLK": "fbclk", "D": "vss", "RESET_B": "vss"})]

PORTS = ["ref", "fb", "en", "up", "upb", "dn", "dnb", "vdd", "vss"]

if "out" not in globals():
    out = "build/layout/pfd.gds"

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("pfd")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m1pin": (8, 2), "m1text": (8, 25),
    "psd": (14, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "nwell": (31, 0), "m3pin": (30, 2), "m3text": (30, 25),
}
index = {key: layout.layer(*value) for key, value in LAYERS.items()}


def um(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2):
    canvas.shapes(index[layer]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)),
                                            um(max(x1, x2)), um(max(y1, y2))))


def square(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


def via_stack(x, y, upper, reach=0.0, grow=0.0):
    # Via1 and the pads above it, up to Metal2 or Metal4. The lone Metal2 and Metal3 pads of a
    # stack to Metal4 need 0.144 um2, so they run along the strip by reach, or else are square.
    # grow lengthens the Metal1 pad towards the channel, which a narrow device needs for 0.09 um2.
    rect("m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    if grow:
        edge = y + 0.145 if grow > 0 else y - 0.145
        rect("m1", x - 0.105, edge, x + 0.105, edge + grow)
    square("via1", x, y, 0.095)
    rect("m2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)
    if upper == "m4":
        for layer in ("m2", "m3"):
            if reach:
                rect(layer, x - 0.1, y + 0.145, x + 0.1, y + 0.145 + reach)
            else:
                square(layer, x, y, 0.195)
        square("via2", x, y, 0.095)
        square("via3", x, y, 0.095)
        rect("m4", x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def boxes(cell, layer):
    found = set()
    for shape in cell.each_shape(layout.layer(*LAYERS[layer])):
        box = shape.box
        found.add((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
    return sorted(found)


# ROWS
# PMOS sit above the channel and reach it on Metal2, NMOS sit below it, mirrored, and reach
# it on Metal4, so that lines of the two rows never meet where they cross the channel.
def place_row(devices, x0, base, flip):
    sign = -1 if flip else 1
    upper = "m4" if flip else "m2"
    taps = []
    height = 0
    x = x0
    for name, kind, w, l, drain, gate, source in devices:
        cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": "1"})
        activ = max(boxes(cell, "activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        width, finger = activ[2], activ[3]
        strips = sorted({(b[0] + b[2]) / 2 for b in boxes(cell, "m1")})
        gates = [b for b in boxes(cell, "poly") if b[3] - b[1] > finger]
        trans = pya.Trans(pya.Trans.M0 if flip else pya.Trans.R0, um(x), um(base))
        canvas.insert(pya.CellInstArray(cell.cell_index(), trans))

        for number, strip in enumerate(strips):
            net = source if number % 2 == 0 else drain
            via_stack(x + strip, base + sign * 0.145, upper, -0.74, -sign * 0.16)
            taps.append((x + strip, base + sign * 0.29, net))

        # gate contact on a poly bar above the finger, beside the device for short or narrow gates
        if strips[1] - strips[0] >= 0.8 and finger >= 1.0:
            head = (gates[0][0] + gates[0][2]) / 2
            right = width
        else:
            head = width + 0.45
            right = head + 0.45
        centre = max(finger, 0.3) + 0.25
        left_edge = min(gates[0][0], head - 0.15)
        right_edge = max(gates[-1][2], head + 0.15)
        rect("poly", x + left_edge, base + sign * (centre - 0.15), x + right_edge, base + sign * (centre + 0.15))
        square("cont", x + head, base + sign * centre, 0.08)
        via_stack(x + head, base + sign * centre, upper)
        rect("m1", x + head - 0.16, base + sign * centre - 0.15, x + head + 0.16, base + sign * centre + 0.15)
        taps.append((x + head, base + sign * (centre + 0.145), gate))

        height = max(height, centre + 0.15)
        x += right + 0.7
    return taps, x - 0.7, height


pitch = 0.45
library = pya.Layout()
library.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
rail = 3.78
copies = {}


def pins(cell):
    shapes = [shape.box for shape in cell.shapes(library.layer(8, 2)).each()]
    found = {}
    for text in cell.shapes(library.layer(8, 25)).each():
        point = pya.Point(text.text.x, text.text.y)
        for box in shapes:
            if box.contains(point):
                found[text.text.string] = ((box.left + box.right) / 2000, (box.bottom + box.top) / 2000)
    return found


# KIT CELLS
# An abutted cluster above the channel, VSS rail towards it, supply drops at its left end. Each
# pin takes a Via1 at the middle of its pin shape and a Metal2 line down to its track.
def place_cells(cells, x0, row_y=0.8):
    taps = []
    x = x0 + 1.4
    start = x
    for name, kind, nets in cells:
        if kind not in copies:
            copies[kind] = layout.create_cell(kind)
            copies[kind].copy_tree(library.cell(kind))
            # The kit's pin labels would name nets inside the flattened block, so they go.
            copies[kind].shapes(index["m1text"]).clear()
            copies[kind].shapes(index["m1pin"]).clear()
        source = library.cell(kind)
        canvas.insert(pya.CellInstArray(copies[kind].cell_index(), pya.Trans(um(x), um(row_y))))
        where = pins(source)
        for pin, net in nets.items():
            px, py = (round(value * 200) / 200 for value in where[pin])
            square("via1", x + px, row_y + py, 0.095)
            jog = JOGS.get((name, pin), 0.0)
            rect("m2", x + px - 0.1, row_y + py - 0.145, x + px + jog + 0.1, row_y + py + 0.145)
            taps.append((x + px + jog, row_y + py - 0.145, net))
        x += source.bbox().right / 1000 - 0.24
    stripes = sorted(tap[0] for tap in taps)
    assert all(b - a >= 0.42 for a, b in zip(stripes, stripes[1:])), stripes

    rect("m1", start - 1.4, row_y - 0.22, start, row_y + 0.22)
    rect("m1", start - 1.4, row_y + rail - 0.22, start, row_y + rail + 0.22)
    via_stack(start - 0.5, row_y, "m2")
    taps.append((start - 0.5, row_y - 0.145, "vss"))
    via_stack(start - 1.0, row_y + rail, "m2")
    taps.append((start - 1.0, row_y + rail - 0.145, "vdd"))
    return taps, x


# WELLS AND TAPS
# One NWell and one pSD over each PMOS group, so that no gaps between devices remain.
def wells(x_start, x_end, height):
    ntap = layout.create_cell("ntap1", "SG13_dev", {"w": f"{round(x_end - x_start + 1.0, 2)}u", "l": "1u"})
    canvas.insert(pya.CellInstArray(ntap.cell_index(), pya.Trans(um(x_start - 1.5), um(height + 1.0))))
    rect("nwell", x_start - 1.8, -0.4, x_end + 0.6, height + 2.3)
    rect("psd", x_start - 0.3, -0.3, x_end + 0.3, height + 0.3)
    via_stack(x_start - 1.0, height + 1.5, "m2")
    return [(x_start - 1.0, height + 1.5, "vdd")]


# The PMOS rows and the kit cells are drawn into their own cell from y = 0 and moved above the
# channel once its height is known.
upper = layout.create_cell("upper")
canvas = upper
p_taps, x = place_cells(RETIMER, 0.0)
left_x = x + 4.0
taps, left_end, left_height = place_row(LEFT_P, left_x, 0.0, False)
p_taps += taps + wells(left_x, left_end, left_height)
taps, x = place_cells(MIDDLE, left_end + 2.5)
p_taps += taps
right_x = x + 4.0
taps, right_end, right_height = place_row(RIGHT_P, right_x, 0.0, False)
p_taps += taps + wells(right_x, right_end, right_height)
taps, x_end = place_cells(DUMMY, right_end + 2.5)
p_taps += taps

canvas = top
n_taps, _, left_depth = place_row(LEFT_N, left_x, 0.0, True)
taps, _, right_depth = place_row(RIGHT_N, right_x, 0.0, True)
n_taps += taps
x_start = left_x
ptap_y = -max(left_depth, right_depth) - 2.0
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{round(right_end - left_x + 1.0, 2)}u", "l": "1u"})

# LOWER SUPPLY AND TRACKS
top.insert(pya.CellInstArray(ptap.cell_index(), pya.Trans(um(x_start - 1.5), um(ptap_y))))
via_stack(x_start - 1.0, ptap_y + 0.5, "m4")
n_taps.append((x_start - 1.0, ptap_y + 0.5, "vss"))

# Nets whose spans do not overlap share a track, first fit from the left, so the channel and
# the lines that cross it stay short. vdd runs along the top and vss along the bottom.
span = {}
for x, y, net in p_taps + n_taps:
    low, high = span.get(net, (x, x))
    span[net] = (min(low, x), max(high, x, min(low, x) + 0.6))
rows = [[]]
ends = []
for net in sorted((net for net in span if net not in ("vdd", "vss")), key=lambda net: span[net][0]):
    for number, end in enumerate(ends):
        if span[net][0] - end >= 0.6:
            rows[number + 1].append(net)
            ends[number] = span[net][1]
            break
    else:
        rows.append([net])
        ends.append(span[net][1])
rows[0] = ["vdd"]
rows.append(["vss"])
channel_top = len(rows) * pitch + 0.6
track_y = {net: channel_top - 0.6 - number * pitch for number, row in enumerate(rows) for net in row}

top.insert(pya.CellInstArray(upper.cell_index(), pya.Trans(0, um(channel_top))))
p_taps = [(x, y + channel_top, net) for x, y, net in p_taps]

# CHANNEL
reach = {}
for taps, line, via in ((p_taps, "m2", "via2"), (n_taps, "m4", "via3")):
    for x, y, net in taps:
        y_track = track_y[net]
        rect(line, x - 0.1, y, x + 0.1, y_track - 0.145 if y > y_track else y_track + 0.145)
        square(via, x, y_track, 0.095)
        low, high = reach.get(net, (x, x))
        reach[net] = (min(low, x), max(high, x))

# TRACKS AND PORTS
for net, (low, high) in reach.items():
    high = max(high, low + 0.6)
    rect("m3", low - 0.15, track_y[net] - 0.1, high + 0.15, track_y[net] + 0.1)
for net in PORTS:
    low = reach[net][0]
    rect("m3pin", low - 0.15, track_y[net] - 0.1, low + 0.25, track_y[net] + 0.1)
    top.shapes(index["m3pin"]).insert(pya.Text(net, um(low + 0.05), um(track_y[net])))
    top.shapes(index["m3text"]).insert(pya.Text(net, um(low + 0.05), um(track_y[net])))

top.flatten(True)
layout.write(out)
