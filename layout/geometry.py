import os

import pya

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m1pin": (8, 2), "m1text": (8, 25),
    "psd": (14, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "nwell": (31, 0), "m5": (67, 0), "topm1": (126, 0), "m3pin": (30, 2), "m3text": (30, 25),
}


def um(value):
    return int(round(value * 1000))


class Drawing:
    """Shapes, transistors and kit cells drawn into one cell of a layout."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {key: layout.layer(*value) for key, value in LAYERS.items()}
        self.library = None
        self.copies = {}

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)),
                                                           um(max(x1, x2)), um(max(y1, y2))))

    def square(self, layer, x, y, half):
        self.rect(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(pya.Text(text, um(x), um(y)))

    def insert(self, cell, x, y, mirror=False):
        trans = pya.Trans(pya.Trans.M0 if mirror else pya.Trans.R0, um(x), um(y))
        self.cell.insert(pya.CellInstArray(cell.cell_index(), trans))

    def via_stack(self, x, y, upper, reach=0.0, grow=0.0):
        # Via1 and the pads above it, up to Metal2 or Metal4. The lone Metal2 and Metal3 pads of a
        # stack to Metal4 need 0.144 um2, so they run along the strip by reach, or else are square.
        # grow lengthens the Metal1 pad towards the channel, which a narrow device needs for 0.09 um2.
        self.rect("m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        if grow:
            edge = y + 0.145 if grow > 0 else y - 0.145
            self.rect("m1", x - 0.105, edge, x + 0.105, edge + grow)
        self.square("via1", x, y, 0.095)
        self.rect("m2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)
        if upper == "m4":
            for layer in ("m2", "m3"):
                if reach:
                    self.rect(layer, x - 0.1, y + 0.145, x + 0.1, y + 0.145 + reach)
                else:
                    self.square(layer, x, y, 0.195)
            self.square("via2", x, y, 0.095)
            self.square("via3", x, y, 0.095)
            self.rect("m4", x - 0.1, y - 0.145, x + 0.1, y + 0.145)

    def boxes(self, cell, layer):
        found = set()
        for shape in cell.each_shape(self.layout.layer(*LAYERS[layer])):
            box = shape.box
            found.add((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
        return sorted(found)

    # ROWS
    # PMOS sit above a channel and reach it on Metal2, NMOS sit below it, mirrored, and reach it
    # on Metal4, so that lines of the two rows never meet where they cross the channel. Each
    # device is name, kind, w, l, drain, gate, source and optionally its number of fingers, which
    # keeps a wide device low so its gate line stays short; each tap is x, y and net.
    def place_row(self, devices, x0, base, flip, grow=0.0, mirror=False):
        sign = -1 if flip else 1
        upper = "m4" if flip else "m2"
        taps = []
        height = 0
        x = x0
        for name, kind, w, l, drain, gate, source, *fingers in devices:
            ng = str(fingers[0]) if fingers else "1"
            cell = self.layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": ng})
            activ = max(self.boxes(cell, "activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
            width, finger = activ[2], activ[3]
            strips = sorted({(b[0] + b[2]) / 2 for b in self.boxes(cell, "m1")})
            gates = [b for b in self.boxes(cell, "poly") if b[3] - b[1] > finger]

            # gate contact on a poly bar above the finger, beside the device for short or narrow gates
            if strips[1] - strips[0] >= 0.8 and finger >= 0.5:
                head = (gates[0][0] + gates[0][2]) / 2
                right = width
            else:
                head = width + 0.45
                right = head + 0.45

            # A mirrored device is drawn as the mirror image of the plain one about its own span,
            # with its gate contact on the left.
            def at(u):
                return x + right - u if mirror else x + u

            if mirror:
                trans = pya.Trans(pya.Trans.R180 if flip else pya.Trans.M90, um(x + right), um(base))
                self.cell.insert(pya.CellInstArray(cell.cell_index(), trans))
            else:
                self.insert(cell, x, base, flip)

            for number, strip in enumerate(strips):
                net = source if number % 2 == 0 else drain
                self.via_stack(at(strip), base + sign * 0.145, upper, -0.74, -sign * grow)
                taps.append((at(strip), base + sign * 0.29, net))

            centre = max(finger, 0.3) + 0.25
            left_edge = min(gates[0][0], head - 0.15)
            right_edge = max(gates[-1][2], head + 0.15)
            self.rect("poly", at(left_edge), base + sign * (centre - 0.15), at(right_edge), base + sign * (centre + 0.15))
            self.square("cont", at(head), base + sign * centre, 0.08)
            self.via_stack(at(head), base + sign * centre, upper)
            self.rect("m1", at(head) - 0.16, base + sign * centre - 0.15, at(head) + 0.16, base + sign * centre + 0.15)
            taps.append((at(head), base + sign * (centre + 0.145), gate))

            height = max(height, centre + 0.15)
            x += right + 0.7
        return taps, x - 0.7, height

    # KIT CELLS
    # An abutted cluster above a channel, VSS rail towards it, supply drops at its left end. Each
    # pin takes a Via1 at the middle of its pin shape and a Metal2 line down to its track; jogs
    # step a pin's line right on Metal2 where another pin sits straight below it.
    def pins(self, cell):
        shapes = [shape.box for shape in cell.shapes(self.library.layer(8, 2)).each()]
        found = {}
        for text in cell.shapes(self.library.layer(8, 25)).each():
            point = pya.Point(text.text.x, text.text.y)
            for box in shapes:
                if box.contains(point):
                    found[text.text.string] = ((box.left + box.right) / 2000, (box.bottom + box.top) / 2000)
        return found

    def place_cells(self, cells, x0, row_y=0.8, jogs=None, rail=3.78):
        if self.library is None:
            self.library = pya.Layout()
            self.library.read(os.path.join(os.environ["PDK_ROOT"],
                                           "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
        jogs = jogs or {}
        taps = []
        x = x0 + 1.4
        start = x
        for name, kind, nets in cells:
            if kind not in self.copies:
                self.copies[kind] = self.layout.create_cell(kind)
                self.copies[kind].copy_tree(self.library.cell(kind))
                # The kit's pin labels would name nets inside the flattened block, so they go.
                self.copies[kind].shapes(self.index["m1text"]).clear()
                self.copies[kind].shapes(self.index["m1pin"]).clear()
            source = self.library.cell(kind)
            self.insert(self.copies[kind], x, row_y)
            where = self.pins(source)
            for pin, net in nets.items():
                px, py = (round(value * 200) / 200 for value in where[pin])
                self.square("via1", x + px, row_y + py, 0.095)
                jog = jogs.get((name, pin), 0.0)
                self.rect("m2", x + px - 0.1, row_y + py - 0.145, x + px + jog + 0.1, row_y + py + 0.145)
                taps.append((x + px + jog, row_y + py - 0.145, net))
            x += source.bbox().right / 1000 - 0.24
        stripes = sorted(tap[0] for tap in taps)
        assert all(b - a >= 0.42 for a, b in zip(stripes, stripes[1:])), stripes

        self.rect("m1", start - 1.4, row_y - 0.22, start, row_y + 0.22)
        self.rect("m1", start - 1.4, row_y + rail - 0.22, start, row_y + rail + 0.22)
        self.via_stack(start - 0.5, row_y, "m2")
        taps.append((start - 0.5, row_y - 0.145, "vss"))
        self.via_stack(start - 1.0, row_y + rail, "m2")
        taps.append((start - 1.0, row_y + rail - 0.145, "vdd"))
        return taps, x
