import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from geometry import Drawing  # noqa: E402


# DEVICES
# name, kind, w, l, drain, gate, source and fingers, from the outer end of a half towards the
# reset logic. The drivers sit at the outer end and the clock buffer and the clocked devices
# next to the reset logic, so the clocks stay short. Nets inside a half carry its prefix (u_ for
# up, d_ for down). sizes are the driver widths i1n, i1p, i2n, i2p, i3n, i3p of the half.
def half(side, clock, input_net, inverted, q, qb, out, outb, sizes):
    i1n, i1p, i2n, i2p, i3n, i3p = sizes
    pa, pre, nb, kq = f"{side}_pa", f"{side}_pre", f"{side}_nb", f"{side}_kq"
    mid, pas = f"{side}_mid", f"{side}_pass"
    pmos = [
        (f"{side}i3p", "pmos", i3p, 0.13, outb, pas, "vdd", 2),
        (f"{side}tgp", "pmos", 0.7, 0.13, pas, "vss", qb),
        (f"{side}i2p", "pmos", i2p, 0.13, out, mid, "vdd", 2),
        (f"{side}i1p", "pmos", i1p, 0.13, mid, qb, "vdd"),
        (f"{side}iqp", "pmos", 2, 0.13, q, qb, "vdd"),
        (f"{side}kq", "pmos", 0.4, 0.13, kq, q, "vdd"),
        (f"{side}kc", "pmos", 0.4, 0.13, qb, clock, kq),
        (f"{side}pa2", "pmos", 5, 0.13, qb, pre, "vdd", 2),
        (f"{side}pnb", "pmos", 0.3, 0.13, nb, pre, "vdd"),
        (f"{side}kpp", "pmos", 0.15, 0.4, pre, nb, "vdd"),
        (f"{side}pr1", "pmos", 1.5, 0.13, pa, "rst", "vdd"),
        (f"{side}pc1", "pmos", 1.5, 0.13, pre, clock, pa),
        (f"{side}ckp", "pmos", 3, 0.13, clock, inverted, "vdd", 2),
        (f"{side}inp", "pmos", 1, 0.13, inverted, input_net, "vdd"),
    ]
    nmos = [
        (f"{side}i3n", "nmos", i3n, 0.13, outb, pas, "vss"),
        (f"{side}tgn", "nmos", 0.35, 0.13, pas, "vdd", qb),
        (f"{side}i2n", "nmos", i2n, 0.13, out, mid, "vss"),
        (f"{side}i1n", "nmos", i1n, 0.13, mid, qb, "vss"),
        (f"{side}iqn", "nmos", 1, 0.13, q, qb, "vss"),
        (f"{side}kqn", "nmos", 0.3, 0.13, qb, q, "vss"),
        (f"{side}nc2", "nmos", 1.5, 0.13, qb, clock, nb),
        (f"{side}na2", "nmos", 1.5, 0.13, nb, pre, "vss"),
        (f"{side}kpn", "nmos", 0.15, 0.4, pre, nb, "vss"),
        (f"{side}nr1", "nmos", 3, 0.13, pre, "rst", "vss", 2),
        (f"{side}npa", "nmos", 0.3, 0.13, pa, "rst", pre),
        (f"{side}ckn", "nmos", 1.5, 0.13, clock, inverted, "vss"),
        (f"{side}inn", "nmos", 0.5, 0.13, inverted, input_net, "vss"),
    ]
    return pmos, nmos


UP_P, UP_N = half("u", "refclk", "ref", "refb", "qup", "qupb", "upb", "up", (0.62, 1, 0.9, 1.8, 1.5, 3))
DN_P, DN_N = half("d", "fbclk", "fb", "fbb", "qdn", "qdnb", "dnb", "dn", (0.65, 1.4, 1.3, 2.6, 1.5, 3.4))

# RESET GATES
# Between the halves: qup enters at the left end, qdn at the right.
RESET_P = [
    ("rap", "pmos", 2, 0.13, "rsta", "qup", "vdd"),
    ("rdp", "pmos", 6, 0.13, "rst", "rsta", "vdd", 3),
    ("rep", "pmos", 1, 0.13, "rst", "enr", "vdd"),
    ("rbp", "pmos", 2, 0.13, "rsta", "qdn", "vdd"),
]
RESET_N = [
    ("ran", "nmos", 3, 0.13, "rsta", "qup", "rx", 2),
    ("rdn", "nmos", 3, 0.13, "rst", "rsta", "ry", 2),
    ("ren", "nmos", 3, 0.13, "ry", "enr", "vss", 2),
    ("rbn", "nmos", 3, 0.13, "rx", "qdn", "vss", 2),
]

# KIT CELLS
# The retimer and its dummy flank the reset gates, each next to the clock of its own half.
RETIMER = [("ret", "sg13g2_dfrbp_1", {"CLK": "refclk", "D": "en", "RESET_B": "en", "Q": "enr"})]
DUMMY = [("dum", "sg13g2_dfrbp_1", {"CLK": "fbclk", "D": "vss", "RESET_B": "vss"})]

PORTS = ["ref", "fb", "en", "up", "upb", "dn", "dnb", "vdd", "vss"]

# TRACKS
# Channel tracks, top to bottom, each with its pieces from left to right: a net of the up half,
# a net of the reset logic, and the twin of the first in the down half at the mirror place.
# Clocks have tracks of their own between vdd and vss, so no clock runs beside a stored net.
# Nets of the upper row alone run high, those of the drivers low.
TRACKS = [
    ("vdd",),
    ("ref", "fb"),
    ("refb", "fbb"),
    ("refclk", "fbclk"),
    ("vss",),
    ("u_kq", "en", "d_kq"),
    ("u_pa", "enr", "d_pa"),
    ("u_pre", "d_pre"),
    ("qup", "qdn"),
    ("u_nb", "rx", "d_nb"),
    ("qupb", "ry", "qdnb"),
    ("rst",),
    ("u_mid", "rsta", "d_mid"),
    ("u_pass", "d_pass"),
    ("upb", "dnb"),
    ("up", "dn"),
    ("vss",),
]

if "out" not in globals():
    out = "build/layout/pfd.gds"

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("pfd")
draw = Drawing(layout, top)


# WELLS AND TAPS
# One NWell and one pSD over each PMOS group, so that no gaps between devices remain.
def wells(x_start, x_end, height):
    ntap = layout.create_cell("ntap1", "SG13_dev", {"w": f"{round(x_end - x_start + 1.0, 2)}u", "l": "1u"})
    draw.insert(ntap, x_start - 1.5, height + 1.0)
    draw.rect("nwell", x_start - 1.8, -0.4, x_end + 0.6, height + 2.3)
    draw.rect("psd", x_start - 0.3, -0.3, x_end + 0.3, height + 0.3)
    draw.via_stack(x_start - 1.0, height + 1.5, "m2")
    return [(x_start - 1.0, height + 1.5, "vdd")]


# UPPER ROW
# The PMOS rows and the kit cells are drawn into their own cell from y = 0 and moved above the
# channel once its height is known. The down half is the mirror image of the up half.
upper = layout.create_cell("upper")
draw.cell = upper
left_x = 0.0
p_taps, left_end, left_height = draw.place_row(UP_P, left_x, 0.0, False, grow=0.16)
p_taps += wells(left_x, left_end, left_height)
taps, x = draw.place_cells(RETIMER, left_end + 2.5)
p_taps += taps
middle_x = x + 4.0
taps, middle_end, middle_height = draw.place_row(RESET_P, middle_x, 0.0, False, grow=0.16)
p_taps += taps + wells(middle_x, middle_end, middle_height)
taps, x = draw.place_cells(DUMMY, middle_end + 2.5)
p_taps += taps
right_x = x + 4.0
taps, right_end, right_height = draw.place_row(DN_P[::-1], right_x, 0.0, False, grow=0.16, mirror=True)
p_taps += taps + wells(right_x, right_end, right_height)

# LOWER ROW
draw.cell = top
n_taps, _, left_depth = draw.place_row(UP_N, left_x, 0.0, True, grow=0.16)
taps, _, middle_depth = draw.place_row(RESET_N, middle_x, 0.0, True, grow=0.16)
n_taps += taps
# The up half's rows start together, so the down half's rows end together: the lower one is
# measured in a scratch cell first.
scratch = layout.create_cell("scratch")
draw.cell = scratch
_, n_end, _ = draw.place_row(DN_N[::-1], right_x, 0.0, True, grow=0.16, mirror=True)
layout.delete_cell(scratch.cell_index())
draw.cell = top
taps, _, right_depth = draw.place_row(DN_N[::-1], right_end - (n_end - right_x), 0.0, True, grow=0.16, mirror=True)
n_taps += taps
ptap_y = -max(left_depth, middle_depth, right_depth) - 2.0
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{round(right_end - left_x + 1.0, 2)}u", "l": "1u"})
draw.insert(ptap, left_x - 1.5, ptap_y)
draw.via_stack(left_x - 1.0, ptap_y + 0.5, "m4")
n_taps.append((left_x - 1.0, ptap_y + 0.5, "vss"))

# CHANNEL
pitch = 0.45
channel_top = len(TRACKS) * pitch + 0.6
track_y = [channel_top - 0.6 - number * pitch for number in range(len(TRACKS))]
draw.insert(upper, 0.0, channel_top)
p_taps = [(x, y + channel_top, net) for x, y, net in p_taps]


# A tap takes the nearest track of its net from its own row: the upper row from the top, the
# lower row from the bottom.
def track_of(net, from_top):
    numbers = [number for number, pieces in enumerate(TRACKS) if net in pieces]
    assert numbers, net
    return min(numbers) if from_top else max(numbers)


reach = {}
for taps, line, via, from_top in ((p_taps, "m2", "via2", True), (n_taps, "m4", "via3", False)):
    for x, y, net in taps:
        number = track_of(net, from_top)
        y_track = track_y[number]
        draw.rect(line, x - 0.1, y, x + 0.1, y_track - 0.145 if y > y_track else y_track + 0.145)
        draw.square(via, x, y_track, 0.095)
        low, high = reach.get((net, number), (x, x))
        reach[(net, number)] = (min(low, x), max(high, x))

# SUPPLY STRAPS
# Metal2 straps beyond the rows join the tracks of one supply: vdd at the left end, vss at the right.
for net, x in (("vdd", left_x - 3.0), ("vss", right_end + 2.0)):
    numbers = [number for number, pieces in enumerate(TRACKS) if net in pieces]
    if len(numbers) < 2:
        continue
    for number in numbers:
        draw.square("via2", x, track_y[number], 0.095)
        draw.rect("m2", x - 0.1, track_y[number] - 0.145, x + 0.1, track_y[number] + 0.145)
        low, high = reach.get((net, number), (x, x))
        reach[(net, number)] = (min(low, x), max(high, x))
    draw.rect("m2", x - 0.1, track_y[max(numbers)], x + 0.1, track_y[min(numbers)])

# TRACKS AND PORTS
spans = {}
for (net, number), (low, high) in reach.items():
    high = max(high, low + 0.6)
    draw.rect("m3", low - 0.15, track_y[number] - 0.1, high + 0.15, track_y[number] + 0.1)
    spans.setdefault(number, []).append((low - 0.15, high + 0.15, net))
for number, pieces in spans.items():
    pieces.sort()
    for (_, end, net), (start, _, other) in zip(pieces, pieces[1:]):
        assert start - end >= 0.3, (net, other)
for net in PORTS:
    number = track_of(net, True)
    low = reach[(net, number)][0]
    draw.rect("m3pin", low - 0.15, track_y[number] - 0.1, low + 0.25, track_y[number] + 0.1)
    draw.label("m3pin", net, low + 0.05, track_y[number])
    draw.label("m3text", net, low + 0.05, track_y[number])

# WIRING ESTIMATE
# Signal track and drop lengths at 0.19 fF/um, the ratio that extraction of this channel gives,
# printed so a change of the table shows its cost before extraction.
length = sum(high - low + 0.3 for (net, _), (low, high) in reach.items() if net not in ("vdd", "vss"))
for taps in (p_taps, n_taps):
    for x, y, net in taps:
        if net not in ("vdd", "vss"):
            length += abs(y - track_y[track_of(net, taps is p_taps)])
print(f"pfd wiring: {length:.0f} um of signal track and drop, about {0.19 * length:.0f} fF")

top.flatten(True)
layout.write(out)
