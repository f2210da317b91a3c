# bias layout

import pya

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("bias")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1.pin": (8, 2), "Metal1.text": (8, 25), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}
layer = {name: layout.layer(number, datatype) for name, (number, datatype) in LAYERS.items()}

PITCH = 0.64      # M2 track and M3 column pitch
WIRE = 0.30       # M1 strip, M2 track and M3 column width
VIA = 0.19
GAP = 0.60        # diffusion gap between neighbouring devices
MARGIN = 1.0      # devices to guard ring
TALLEST = 4.0     # widest finger, which sets the S/D tracks' place below a row


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via(name, x, y):
    box(name, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def pcell(name, params, x, y, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    trans = pya.DCplxTrans(1.0, rotation, False, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def shapes_of(cell, trans, name):
    region = pya.Region(cell.begin_shapes_rec(layer[name]))
    boxes = [poly.bbox() for poly in region.merged().each()]
    return sorted((shape.to_dtype(layout.dbu).transformed(trans) for shape in boxes), key=lambda b: b.left)


class Row:
    """Devices in a row with aligned diffusion tops, S/D tracks below and gate tracks above."""

    def __init__(self, kind, floor, band, gates):
        self.kind, self.x = kind, 0.0
        self.top_y = floor + 0.15 + (len(band) - 1) * PITCH + 0.5 + TALLEST
        self.band, self.gates = band, gates
        self.devices = []
        self.terminals = {}

    def track_y(self, net):
        return self.top_y - TALLEST - 0.5 - self.band.index(net) * PITCH

    def gate_y(self, net):
        return self.top_y + 0.38 + self.gates.index(net) * PITCH

    def add(self, w, l, ng, strips, gate):
        """Place one device, its strips' nets left to right and its gate's net (None for a dummy)."""
        cell, trans = pcell(self.kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng}, self.x, self.top_y - w / ng)
        active = shapes_of(cell, trans, "Activ")
        metal = shapes_of(cell, trans, "Metal1")
        poly = shapes_of(cell, trans, "GatPoly")
        left, right = active[0].left, active[-1].right
        self.devices.append((left, right, self.top_y - w / ng))
        self.x = right + GAP

        # contact every gate above the diffusion
        for gate_box in poly:
            box("GatPoly", gate_box.left, self.top_y, gate_box.right, self.top_y + 0.53)
            count = int((gate_box.width() - 0.14 + 0.18) / 0.34)
            start = gate_box.center().x - (count * 0.34 - 0.18) / 2
            for index in range(count):
                x0 = start + index * 0.34
                box("Cont", x0, self.top_y + 0.30, x0 + 0.16, self.top_y + 0.46)
            box("Metal1", gate_box.left, self.top_y + 0.25, gate_box.right, self.top_y + 0.51)

        # short a dummy to its own rail in Metal1
        if gate is None:
            box("Metal1", left, self.top_y - w / ng, right, self.top_y + 0.51)
        else:
            for gate_box in poly:
                self.terminals.setdefault(("gate", gate), []).append(gate_box.center().x)

        # take every strip down to its net's track
        for strip, net in zip(metal, strips):
            x = strip.center().x
            box("Metal1", x - WIRE / 2, self.track_y(net) - 0.15, x + WIRE / 2, self.top_y)
            via("Via1", x, self.track_y(net))
            self.terminals.setdefault(("band", net), []).append(x)
        return poly

    def gate_bar(self, first, last):
        """Join the gate contacts from one device's first gate to another's last in Metal1."""
        box("Metal1", first[0].left, self.top_y + 0.25, last[-1].right, self.top_y + 0.51)

    def finish(self):
        """Draw the gate risers and the tracks, and return each net's track ends."""
        ends = {}
        for (where, net), xs in self.terminals.items():
            if where == "gate":
                y = self.gate_y(net)
                for x in xs:
                    if y > self.top_y + 0.5:
                        box("Metal1", x - WIRE / 2, self.top_y + 0.4, x + WIRE / 2, y + 0.15)
                    via("Via1", x, y)
            else:
                y = self.track_y(net)
            ends.setdefault((net, y), []).extend(xs)
        return {key: (min(xs) - 0.2, max(xs) + 0.2) for key, xs in ends.items()}

    def extent(self):
        left = min(d[0] for d in self.devices)
        right = max(d[1] for d in self.devices)
        bottom = self.track_y(self.band[-1]) - 0.15
        top_y = self.gate_y(self.gates[-1]) + 0.15
        return left, bottom, right, top_y


def row_cover(row, name, grow_x, grow_y):
    left = min(d[0] for d in row.devices) - grow_x
    right = max(d[1] for d in row.devices) + grow_x
    bottom = min(d[2] for d in row.devices) - grow_y
    box(name, left, bottom, right, row.top_y + 0.53 + grow_y)


def ring(kind, width, inner):
    """Four tap bars around inner (x0, y0, x1, y1); returns the centre lines of the side bars."""
    x0, y0, x1, y1 = inner
    size = f"{width}u"
    pcell(kind, {"w": f"{x1 - x0 + 2 * width:.2f}u", "l": size}, x0 - width, y0 - width)
    pcell(kind, {"w": f"{x1 - x0 + 2 * width:.2f}u", "l": size}, x0 - width, y1)
    pcell(kind, {"w": size, "l": f"{y1 - y0:.2f}u"}, x0 - width, y0)
    pcell(kind, {"w": size, "l": f"{y1 - y0:.2f}u"}, x1, y0)

    # cover the whole ring in Metal1, because the bars' own Metal1 leaves notches at the corners
    box("Metal1", x0 - width, y0 - width, x1 + width, y0)
    box("Metal1", x0 - width, y1, x1 + width, y1 + width)
    box("Metal1", x0 - width, y0, x0, y1)
    box("Metal1", x1, y0, x1 + width, y1)
    return x0 - width / 2, x1 + width / 2


# place the resistor as four series bars under the matched row
SEGMENT = 21.5
resistor_y = 2.0
resistor_x = 0.43
bars = []
for index in range(4):
    y = resistor_y + (3 - index) * 2.0
    pcell("rppd", {"w": "1u", "l": f"{SEGMENT}u", "b": 0}, resistor_x + SEGMENT, y, rotation=90)
    bars.append(y)
head_left = (resistor_x - 0.43, resistor_x - 0.13)
head_right = (resistor_x + SEGMENT + 0.13, resistor_x + SEGMENT + 0.43)

# link the bars into one meander
box("Metal1", head_left[0], bars[1] + 0.02, head_left[1], bars[0] + 0.98)
box("Metal1", head_right[0], bars[2] + 0.02, head_right[1], bars[1] + 0.98)
box("Metal1", head_left[0], bars[3] + 0.02, head_left[1], bars[2] + 0.98)

# place XM2's units around XM1, with a dummy at each end
matched = Row("nmosHV", bars[0] + 1.0 + 0.65, ["VSS", "ngate", "pgate", "source"], ["ngate"])
matched.add(4, 2, 1, ["VSS", "VSS"], None)
units = [matched.add(4, 2, 1, strips, "ngate")
         for strips in (["source", "pgate"], ["source", "pgate"], ["VSS", "ngate"], ["pgate", "source"], ["pgate", "source"])]
matched.add(4, 2, 1, ["VSS", "VSS"], None)
matched.gate_bar(units[0], units[-1])

# join the resistor's top end to the XM2 sources
source_y = matched.track_y("source")
box("Metal1", head_right[0], bars[0] + 0.5, head_right[1], source_y + 0.15)
via("Via1", sum(head_right) / 2, source_y)
matched.terminals[("band", "source")].append(sum(head_right) / 2)

# place the output mirror, the start-up devices and the NMOS clamp
mirror = Row("nmosHV", matched.extent()[3] + 0.4, ["VSS", "ibn", "kick", "ngate", "pgate", "tail"],
             ["ngate", "en_b", "kick", "en"])
mirror.add(4, 2, 1, ["VSS", "VSS"], None)
xm5 = mirror.add(8, 2, 2, ["VSS", "ibn", "VSS"], "ngate")
xm12 = mirror.add(4, 2, 1, ["VSS", "kick"], "ngate")
mirror.add(4, 2, 1, ["VSS", "VSS"], None)
mirror.add(1, 0.5, 1, ["VSS", "ngate"], "en_b")
mirror.add(0.5, 4, 1, ["tail", "pgate"], "kick")
mirror.add(1, 0.5, 1, ["VSS", "tail"], "en")
mirror.gate_bar(xm5, xm12)

# draw the NMOS guard ring
left = min(matched.extent()[0], mirror.extent()[0], head_left[0] - 0.6) - MARGIN
right = max(matched.extent()[2], mirror.extent()[2], head_right[1] + 0.6) + MARGIN
bottom = resistor_y - 0.6 - MARGIN
nmos_top = mirror.extent()[3] + MARGIN
ptap_left, ptap_right = ring("ptap1", 0.78, (left, bottom, right, nmos_top))
nmos_ring_top = nmos_top + 0.78

# tie the resistor's bottom end to the ring
box("Metal1", head_right[0], bars[3] + 0.02, ptap_right + 0.25, bars[3] + 0.98)

# place XM3, XM6 and XM4 between dummies, then the PMOS clamp and the kick charger
nwell_bottom = nmos_ring_top + 1.5
ntap_bottom = nwell_bottom + 0.62 + 1.0
pmos = Row("pmosHV", ntap_bottom + MARGIN, ["VDDA", "pgate", "ngate", "ibp", "kick"], ["pgate", "en"])
pmos.add(4, 2, 1, ["VDDA", "VDDA"], None)
xm3 = pmos.add(4, 2, 1, ["VDDA", "pgate"], "pgate")
pmos.add(8, 2, 2, ["VDDA", "ibp", "VDDA"], "pgate")
xm4 = pmos.add(4, 2, 1, ["ngate", "VDDA"], "pgate")
pmos.add(4, 2, 1, ["VDDA", "VDDA"], None)
xm7 = pmos.add(1, 0.5, 1, ["VDDA", "pgate"], "en")
xm9 = pmos.add(1, 0.5, 1, ["VDDA", "kick"], "en")
pmos.gate_bar(xm3, xm4)
pmos.gate_bar(xm7, xm9)

# draw the PMOS guard ring in one well
pmos_left = pmos.extent()[0] - MARGIN - 0.2
pmos_right = max(pmos.extent()[2] + MARGIN + 0.2, right)
pmos_top = pmos.extent()[3] + MARGIN + 0.2
ntap_left, ntap_right = ring("ntap1", 1.0, (pmos_left, ntap_bottom, pmos_right, pmos_top))
box("NWell", pmos_left - 1.0 - 0.62, nwell_bottom, pmos_right + 1.0 + 0.62, pmos_top + 1.0 + 0.62)

# cover each row in one thick-oxide area and the PMOS row in one pSD area, because the
# devices' own shapes leave gaps below the minimum space between neighbours
for row in (matched, mirror, pmos):
    row_cover(row, "ThickGateOx", 0.62 if row is pmos else 0.27, 0.62 if row is pmos else 0.52)
row_cover(pmos, "pSD", 0.18, 0.4)
print("bias: devices and guard rings placed")

# run the supply tracks across their ring and the signal tracks out to the columns
rails = {"VSS": (ptap_left, ptap_right), "VDDA": (ntap_left, ntap_right)}
column_nets = ["ngate", "pgate", "kick", "en", "en_b", "ibn", "ibp"]
column_x0 = max(ptap_right, ntap_right) + 1.5
columns = {net: column_x0 + index * PITCH for index, net in enumerate(column_nets)}
spans = {}
for row in (matched, mirror, pmos):
    for (net, y), (x0, x1) in row.finish().items():
        if net in rails:
            x0, x1 = rails[net][0] - 0.2, rails[net][1] + 0.2
            via("Via1", rails[net][0], y)
            via("Via1", rails[net][1], y)
        elif net in columns:
            x1 = columns[net] + 0.2
            via("Via2", columns[net], y)
            spans.setdefault(net, []).append(y)
        box("Metal2", x0, y - WIRE / 2, x1, y + WIRE / 2)

# draw the columns and label the ports at their tops
for net, ys in spans.items():
    x = columns[net]
    box("Metal3", x - WIRE / 2, min(ys) - 0.2, x + WIRE / 2, max(ys + [min(ys) + 0.4]) + 0.2)
    if net in ("en", "en_b", "ibn", "ibp"):
        box("Metal3.pin", x - WIRE / 2, max(ys) - 0.15, x + WIRE / 2, max(ys) + 0.15)
        top.shapes(layer["Metal3.text"]).insert(pya.DText(net, x, max(ys)))

# label the supplies on the rings
top.shapes(layer["Metal1.text"]).insert(pya.DText("VSS", ptap_left, bottom + 1.0))
top.shapes(layer["Metal1.text"]).insert(pya.DText("VDDA", ntap_left, ntap_bottom + 1.0))

layout.write(output)
print(f"bias: wrote {output}")
