import pya

# DEVICES
# name, kind, w, l, drain, gate, source, in row order. Mirror units of one net are
# interleaved so that each group has its centroid in the middle of the group.
# The switches and control inverters sit at the port end of the rows, so up, upb, dn and dnb
# stay short. Load on those lines skews the switch edges, and 16 to 29 fF of it left 2 fC a cycle.
PMOS = [
    ("XMUP", "pmos", 3, 0.13, "a1", "upb", "sp"),
    ("XMUPD", "pmos", 1.5, 0.13, "a1", "up", "a1"),
    ("XMUE", "pmos", 3, 0.13, "vctrl", "enb", "a1"),
    ("XMUA", "pmos", 3, 0.13, "b1", "en", "a1"),
    ("XMUR", "pmos", 3, 0.13, "b1", "up", "sp"),
    ("XMUT", "pmos", 3, 0.13, "vrep", "vss", "b1"),
    ("XMGP", "pmos", 4, 0.13, "vctrl", "presetb", "vpre"),
    ("XMIP1", "pmos", 1, 0.13, "enb", "en", "vdd"),
    ("XMIP2", "pmos", 1, 0.13, "presetb", "preset", "vdd"),
    ("XMPS1", "pmos", 8, 2, "sp", "gp", "vdd"),
    ("XMPN1", "pmos", 8, 2, "pq", "gp", "vdd"),
    ("XMPD1", "pmos", 8, 2, "gp", "gp", "vdd"),
    ("XMPS2", "pmos", 8, 2, "sp", "gp", "vdd"),
    ("XMPN2", "pmos", 8, 2, "pq", "gp", "vdd"),
    ("XMPD2", "pmos", 8, 2, "gp", "gp", "vdd"),
    ("XMPB", "pmos", 8, 2, "vcas", "gp", "vdd"),
    ("XMPN3", "pmos", 8, 2, "pq", "gp", "vdd"),
    ("XMPS3", "pmos", 8, 2, "sp", "gp", "vdd"),
    ("XMPD3", "pmos", 8, 2, "gp", "gp", "vdd"),
    ("XMPN4", "pmos", 8, 2, "pq", "gp", "vdd"),
    ("XMPS4", "pmos", 8, 2, "sp", "gp", "vdd"),
    ("XMPQ1", "pmos", 8, 0.5, "gn", "gn", "pq"),
    ("XMPQ2", "pmos", 8, 0.5, "gn", "gn", "pq"),
    ("XMPQ3", "pmos", 8, 0.5, "gn", "gn", "pq"),
    ("XMPQ4", "pmos", 8, 0.5, "gn", "gn", "pq"),
    ("XMTP", "pmos", 2, 1, "tp", "ipp", "vdd"),
    ("XMB1", "pmos", 4, 0.5, "lb", "vctrl", "tp"),
    ("XMB2", "pmos", 4, 0.5, "vrep", "vrep", "tp"),
    ("XMA3", "pmos", 2, 1, "la", "la", "vdd"),
    ("XMA4", "pmos", 2, 1, "vrep", "la", "vdd"),
]

NMOS = [
    ("XMDN", "nmos", 3, 0.13, "c1", "dn", "sn"),
    ("XMDND", "nmos", 1.5, 0.13, "c1", "dnb", "c1"),
    ("XMDE", "nmos", 3, 0.13, "vctrl", "en", "c1"),
    ("XMDA", "nmos", 3, 0.13, "d1", "enb", "c1"),
    ("XMDR", "nmos", 3, 0.13, "d1", "dnb", "sn"),
    ("XMDT", "nmos", 3, 0.13, "vrep", "vdd", "d1"),
    ("XMGN", "nmos", 2, 0.13, "vctrl", "preset", "vpre"),
    ("XMIN1", "nmos", 0.5, 0.13, "enb", "en", "vss"),
    ("XMIN2", "nmos", 0.5, 0.13, "presetb", "preset", "vss"),
    ("XMN1", "nmos", 1, 1, "gp", "ipn", "vss"),
    ("XMNS1", "nmos", 8, 4, "xs", "gn", "vss"),
    ("XMND1", "nmos", 8, 4, "xr", "gn", "vss"),
    ("XMTN", "nmos", 8, 4, "tn", "gn", "vss"),
    ("XMNS2", "nmos", 8, 4, "xs", "gn", "vss"),
    ("XMND2", "nmos", 8, 4, "xr", "gn", "vss"),
    ("XMND3", "nmos", 8, 4, "xr", "gn", "vss"),
    ("XMNS3", "nmos", 8, 4, "xs", "gn", "vss"),
    ("XMTN2", "nmos", 8, 4, "tn", "gn", "vss"),
    ("XMND4", "nmos", 8, 4, "xr", "gn", "vss"),
    ("XMNS4", "nmos", 8, 4, "xs", "gn", "vss"),
    ("XMNK1", "nmos", 2, 0.5, "sn", "vcas", "xs"),
    ("XMNC1", "nmos", 2, 0.5, "gn", "vcas", "xr"),
    ("XMNK2", "nmos", 2, 0.5, "sn", "vcas", "xs"),
    ("XMNC2", "nmos", 2, 0.5, "gn", "vcas", "xr"),
    ("XMNC3", "nmos", 2, 0.5, "gn", "vcas", "xr"),
    ("XMNK3", "nmos", 2, 0.5, "sn", "vcas", "xs"),
    ("XMNC4", "nmos", 2, 0.5, "gn", "vcas", "xr"),
    ("XMNK4", "nmos", 2, 0.5, "sn", "vcas", "xs"),
    ("XMNB", "nmos", 0.5, 2, "vcas", "vcas", "vss"),
    ("XMA1", "nmos", 2, 0.5, "la", "vctrl", "tn"),
    ("XMA2", "nmos", 2, 0.5, "vrep", "vrep", "tn"),
    ("XMB3", "nmos", 1, 1, "lb", "lb", "vss"),
    ("XMB4", "nmos", 1, 1, "vrep", "lb", "vss"),
]

PORTS = ["up", "upb", "dn", "dnb", "en", "vctrl", "preset", "vpre", "ipn", "ipp", "vdd", "vss"]

# Track order in the channel, top to bottom. Supplies sit at the rows they feed.
# vctrl runs between vdd and the quiet gp and away from vpre, which slews while any pump on it
# presets.
TRACKS = ["vdd", "vctrl", "gp", "sp", "pq", "a1", "b1", "vcas", "tp", "la", "lb", "vrep", "upb",
          "up", "en", "enb", "preset", "presetb", "vpre", "ipp", "ipn", "dn", "dnb", "c1", "d1",
          "tn", "gn", "xr", "xs", "sn", "vss"]

if "out" not in globals():
    out = "build/layout/cp.gds"

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("cp")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "nwell": (31, 0), "m5": (67, 0), "topm1": (126, 0),
    "m3pin": (30, 2), "m3text": (30, 25),
}
index = {key: layout.layer(*value) for key, value in LAYERS.items()}


def um(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)),
                                            um(max(x1, x2)), um(max(y1, y2))))


def square(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


def via_stack(x, y, upper, reach=0.0):
    # Via1 and the pads above it, up to Metal2 or Metal4. The lone Metal2 and Metal3 pads of a
    # stack to Metal4 need 0.144 um2, so they run along the strip by reach, or else are square.
    rect("m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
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
        top.insert(pya.CellInstArray(cell.cell_index(), trans))

        for number, strip in enumerate(strips):
            net = source if number % 2 == 0 else drain
            via_stack(x + strip, base + sign * 0.145, upper, -0.74)
            taps.append((x + strip, base + sign * 0.29, net))

        # gate contact on a poly bar above the finger, beside the device for short gates
        if strips[1] - strips[0] >= 0.8:
            head = (gates[0][0] + gates[0][2]) / 2
            right = width
        else:
            head = width + 0.45
            right = head + 0.45
        centre = finger + 0.25
        left_edge = min(gates[0][0], head - 0.15)
        right_edge = max(gates[-1][2], head + 0.15)
        rect("poly", x + left_edge, base + sign * (finger + 0.1), x + right_edge, base + sign * (finger + 0.4))
        square("cont", x + head, base + sign * centre, 0.08)
        via_stack(x + head, base + sign * centre, upper)
        rect("m1", x + head - 0.16, base + sign * centre - 0.15, x + head + 0.16, base + sign * centre + 0.15)
        taps.append((x + head, base + sign * (centre + 0.145), gate))

        height = max(height, finger + 0.4)
        x += right + 0.7
    return taps, x - 0.7, height


x_start = 3.0
pitch = 0.45
channel_top = len(TRACKS) * pitch + 0.6
track_y = {net: channel_top - 0.6 - number * pitch for number, net in enumerate(TRACKS)}

p_taps, p_end, p_height = place_row(PMOS, x_start, channel_top, False)
n_taps, n_end, n_height = place_row(NMOS, x_start, 0.0, True)
x_end = max(p_end, n_end)

# WELLS AND TAPS
# One NWell and one pSD over the whole PMOS row, so that no gaps between devices remain.
ntap_y = channel_top + p_height + 1.0
ptap_y = -n_height - 2.0
ntap = layout.create_cell("ntap1", "SG13_dev", {"w": f"{round(x_end - x_start + 1.0, 2)}u", "l": "1u"})
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{round(x_end - x_start + 1.0, 2)}u", "l": "1u"})
top.insert(pya.CellInstArray(ntap.cell_index(), pya.Trans(um(x_start - 1.5), um(ntap_y))))
top.insert(pya.CellInstArray(ptap.cell_index(), pya.Trans(um(x_start - 1.5), um(ptap_y))))
rect("nwell", x_start - 1.8, channel_top - 0.4, x_end + 0.6, ntap_y + 1.3)
rect("psd", x_start - 0.3, channel_top - 0.3, x_end + 0.3, channel_top + p_height + 0.3)

# the wells' supply drops run down beside the rows
via_stack(x_start - 1.0, ntap_y + 0.5, "m2")
p_taps.append((x_start - 1.0, ntap_y + 0.5, "vdd"))
via_stack(x_start - 1.0, ptap_y + 0.5, "m4")
n_taps.append((x_start - 1.0, ptap_y + 0.5, "vss"))

# CHANNEL
reach = {}
for taps, line, via in ((p_taps, "m2", "via2"), (n_taps, "m4", "via3")):
    for x, y, net in taps:
        y_track = track_y[net]
        rect(line, x - 0.1, y, x + 0.1, y_track - 0.145 if y > y_track else y_track + 0.145)
        square(via, x, y_track, 0.095)
        low, high = reach.get(net, (x, x))
        reach[net] = (min(low, x), max(high, x))

# MIM CAPACITOR
# XCR holds vrep. Its top plate reaches vrep through a stack to Metal3, and its Metal5 bottom
# plate is tied to vss by a stack under a Metal5 tongue below the plate.
cap_x = x_end + 4.0
cap_y = track_y["vss"] + 2.0
cap = layout.create_cell("cmim", "SG13_dev", {"w": "11.5u", "l": "11.5u"})
top.insert(pya.CellInstArray(cap.cell_index(), pya.Trans(um(cap_x), um(cap_y))))
stack_top = layout.create_cell("via_stack", "SG13_dev", {"b_layer": "Metal3", "t_layer": "TopMetal1",
                                                         "vn_columns": 1, "vn_rows": 1,
                                                         "vt1_columns": 1, "vt1_rows": 1})
stack_m5 = layout.create_cell("via_stack", "SG13_dev", {"b_layer": "Metal3", "t_layer": "Metal5",
                                                        "vn_columns": 1, "vn_rows": 1})
vrep_x = cap_x - 3.0
top.insert(pya.CellInstArray(stack_top.cell_index(), pya.Trans(um(vrep_x), um(track_y["vrep"]))))
rect("topm1", vrep_x - 1.0, track_y["vrep"] - 1.0, cap_x + 1.0, track_y["vrep"] + 1.0)
vss_x = cap_x + 3.0
top.insert(pya.CellInstArray(stack_m5.cell_index(), pya.Trans(um(vss_x), um(track_y["vss"]))))
square("m4", vrep_x, track_y["vrep"], 0.2)
square("m4", vss_x, track_y["vss"], 0.2)
rect("m5", vss_x - 0.5, track_y["vss"] - 0.5, vss_x + 0.5, cap_y)
reach["vrep"] = (reach["vrep"][0], vrep_x)
reach["vss"] = (reach["vss"][0], vss_x)

# TRACKS AND PORTS
for net, (low, high) in reach.items():
    if net in PORTS:
        low = 0.0
    rect("m3", low - 0.15, track_y[net] - 0.1, high + 0.15, track_y[net] + 0.1)
for net in PORTS:
    rect("m3pin", 0.0, track_y[net] - 0.1, 0.4, track_y[net] + 0.1)
    top.shapes(index["m3pin"]).insert(pya.Text(net, um(0.2), um(track_y[net])))
    top.shapes(index["m3text"]).insert(pya.Text(net, um(0.2), um(track_y[net])))

top.flatten(True)
layout.write(out)
