import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from geometry import Drawing  # noqa: E402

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
    ("XMDEP", "pmos", 3, 0.13, "vctrl", "enb", "c1"),
    ("XMDTP", "pmos", 3, 0.13, "vrep", "vss", "d1"),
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
    ("XMUEN", "nmos", 3, 0.13, "vctrl", "en", "a1"),
    ("XMUTN", "nmos", 3, 0.13, "vrep", "vdd", "b1"),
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
draw = Drawing(layout, top)
rect, square, via_stack = draw.rect, draw.square, draw.via_stack

x_start = 3.0
pitch = 0.45
channel_top = len(TRACKS) * pitch + 0.6
track_y = {net: channel_top - 0.6 - number * pitch for number, net in enumerate(TRACKS)}

p_taps, p_end, p_height = draw.place_row(PMOS, x_start, channel_top, False)
n_taps, n_end, n_height = draw.place_row(NMOS, x_start, 0.0, True)
x_end = max(p_end, n_end)

# WELLS AND TAPS
# One NWell and one pSD over the whole PMOS row, so that no gaps between devices remain.
ntap_y = channel_top + p_height + 1.0
ptap_y = -n_height - 2.0
ntap = layout.create_cell("ntap1", "SG13_dev", {"w": f"{round(x_end - x_start + 1.0, 2)}u", "l": "1u"})
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{round(x_end - x_start + 1.0, 2)}u", "l": "1u"})
draw.insert(ntap, x_start - 1.5, ntap_y)
draw.insert(ptap, x_start - 1.5, ptap_y)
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
draw.insert(cap, cap_x, cap_y)
stack_top = layout.create_cell("via_stack", "SG13_dev", {"b_layer": "Metal3", "t_layer": "TopMetal1",
                                                         "vn_columns": 1, "vn_rows": 1,
                                                         "vt1_columns": 1, "vt1_rows": 1})
stack_m5 = layout.create_cell("via_stack", "SG13_dev", {"b_layer": "Metal3", "t_layer": "Metal5",
                                                        "vn_columns": 1, "vn_rows": 1})
vrep_x = cap_x - 3.0
draw.insert(stack_top, vrep_x, track_y["vrep"])
rect("topm1", vrep_x - 1.0, track_y["vrep"] - 1.0, cap_x + 1.0, track_y["vrep"] + 1.0)
vss_x = cap_x + 3.0
draw.insert(stack_m5, vss_x, track_y["vss"])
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
    draw.label("m3pin", net, 0.2, track_y[net])
    draw.label("m3text", net, 0.2, track_y[net])

top.flatten(True)
layout.write(out)
