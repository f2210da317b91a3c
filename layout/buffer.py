# Buffer layout

import pya

LIBRARY = "SG13_dev"

# name the kit's GDS layers
ACTIV, GATPOLY, CONT, METAL1, PSD = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0)
VIA1, METAL2, VIA2, METAL3, NWELL = (19, 0), (10, 0), (29, 0), (30, 0), (31, 0)
THICKOX, VIA3, METAL4, VIA4, METAL5 = (44, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, METAL3_TEXT = (125, 0), (126, 0), (30, 25)

VIA = 0.19
WIRE = 0.3
TRACK_PITCH = 1.0
RISER_PITCH = 1.0
DEVICE_GAP = 1.6
GROUP_GAP = 4.0
RING_CLEARANCE = 1.2
CHANNEL_MARGIN = 1.2

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("buffer")
layers = {}


def box(layer, x0, y0, x1, y1):
    if layer not in layers:
        layers[layer] = layout.layer(*layer)
    top.shapes(layers[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, **params):
    cell = layout.create_cell(name, LIBRARY, {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"{LIBRARY} has no PCell {name}")
    return cell


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))


def shapes_of(cell, layer):
    index = layout.find_layer(*layer)
    found = []
    if index is None:
        return found
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if not shape.is_text():
            found.append(shape.dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return found


def via_m1_m3(x, y):
    """Via1 and Via2 stacked on Metal1, with landing pads."""
    square(METAL1, x, y, 0.31)
    square(VIA1, x, y, VIA)
    square(METAL2, x, y, 0.4)
    square(VIA2, x, y, VIA)
    square(METAL3, x, y, WIRE)


class Pin:
    def __init__(self, net, x, y, side):
        self.net, self.x, self.y, self.side = net, x, y, side


class Mos:
    """One kit transistor with its source, drain and gate brought to Metal2 and Metal3 pins."""

    def __init__(self, name, kind, w, l, ng, drain, gate, source):
        self.name, self.kind, self.ng = name, kind, ng
        self.nets = {"d": drain, "g": gate, "s": source}
        self.side = None
        self.finger = round(w / ng, 4)
        self.cell = pcell("pmosHV" if kind == "p" else "nmosHV", w=f"{w}u", l=f"{l}u", ng=ng)
        self.strips = sorted((b.left, b.right) for b in shapes_of(self.cell, METAL1))
        self.gates = sorted((b.left, b.right) for b in shapes_of(self.cell, GATPOLY))
        right = max(self.cell.dbbox().right, self.gates[-1][1] + 0.3)
        self.left, self.right = -1.0, right
        self.bottom, self.top = -0.7, self.finger + 0.9

    def draw(self, x, y):
        place(self.cell, x, y)
        finger = self.finger
        pins = []

        # join the sources and the drains on Metal2
        if self.ng == 1:
            levels = {"s": finger / 2, "d": finger / 2}
        else:
            levels = {"s": 0.25, "d": finger - 0.25}
        for terminal, parity in (("s", 0), ("d", 1)):
            strips = self.strips[parity::2]
            level = y + levels[terminal]
            for left, right in strips:
                centre = x + (left + right) / 2
                square(METAL1, centre, level, 0.31)
                square(VIA1, centre, level, VIA)
            first = x + (strips[0][0] + strips[0][1]) / 2
            last = x + (strips[-1][0] + strips[-1][1]) / 2
            box(METAL2, first - 0.2, level - 0.2, last + 0.2, level + 0.2)
            square(VIA2, first, level, VIA)
            square(METAL3, first, level, WIRE)
            pins.append(Pin(self.nets[terminal], first, level, self.side))

        # tie the gate fingers with a poly bar
        poly_left, poly_right = x + self.gates[0][0], x + self.gates[-1][1]
        box(GATPOLY, poly_left, y + finger + 0.12, poly_right, y + finger + 0.62)
        for left, right in self.gates:
            centre = x + (left + right) / 2
            box(CONT, centre - 0.08, y + finger + 0.29, centre + 0.08, y + finger + 0.45)
        box(METAL1, x - 0.95, y + finger + 0.24, poly_right, y + finger + 0.50)
        gate_x, gate_y = x - 0.75, y + finger + 0.37
        square(VIA1, gate_x, gate_y, VIA)
        square(METAL2, gate_x, gate_y, 0.4)
        square(VIA2, gate_x, gate_y, VIA)
        box(METAL3, gate_x - 0.15, gate_y - 0.2, gate_x + 0.15, gate_y + 0.2)
        pins.append(Pin(self.nets["g"], gate_x, gate_y, self.side))

        # cover the gate bar with the p implant
        if self.kind == "p":
            box(PSD, poly_left - 0.3, y + finger, poly_right + 0.3, y + finger + 0.8)
        return pins


def dummy(kind, w, l, ng, rail):
    return Mos("dummy", kind, w, l, ng, rail, rail, rail)


class Resistor:
    """One straight rppd with a pin at each head."""

    def __init__(self, name, w, l, low, high):
        self.name, self.w, self.l = name, w, l
        self.nets = (low, high)
        self.side = None
        self.cell = pcell("rppd", w=f"{w}u", l=f"{l}u", b=0)
        self.left, self.right = -0.2, w + 0.2
        self.bottom, self.top = -0.65, l + 0.65

    def draw(self, x, y):
        place(self.cell, x, y)
        centre = x + self.w / 2
        via_m1_m3(centre, y - 0.28)
        via_m1_m3(centre, y + self.l + 0.28)
        return [Pin(self.nets[0], centre, y - 0.28, "down"), Pin(self.nets[1], centre, y + self.l + 0.28, "up")]


class Capacitor:
    """One cmim whose two plates each reach a Metal3 pin below it."""

    def __init__(self, name, size, top_plate, bottom_plate):
        self.name, self.size = name, size
        self.nets = (top_plate, bottom_plate)
        self.side = "down"
        self.cell = pcell("cmim", w=f"{size}u", l=f"{size}u")
        self.left, self.right = -0.6, size + 0.6
        self.bottom, self.top = -6.0, size + 0.6

    def draw(self, x, y):
        place(self.cell, x, y)

        # bring the bottom plate out on a Metal5 tab
        tab_x = x + self.size * 0.7
        box(METAL5, tab_x - 1.0, y - 3.0, tab_x + 1.0, y - 0.6)
        square(VIA4, tab_x, y - 2.0, VIA)
        square(METAL4, tab_x, y - 2.0, 0.4)
        square(VIA3, tab_x, y - 2.0, VIA)
        square(METAL3, tab_x, y - 2.0, 0.4)

        # bring the top plate down onto a Metal5 island
        plate_x = x + self.size * 0.3
        box(TOPMETAL1, plate_x - 1.0, y - 5.5, plate_x + 1.0, y + 2.0)
        box(METAL5, plate_x - 1.0, y - 5.5, plate_x + 1.0, y - 3.5)
        square(TOPVIA1, plate_x, y - 4.5, 0.42)
        square(VIA4, plate_x, y - 5.1, VIA)
        square(METAL4, plate_x, y - 5.1, 0.4)
        square(VIA3, plate_x, y - 5.1, VIA)
        square(METAL3, plate_x, y - 5.1, 0.4)
        return [Pin(self.nets[0], plate_x, y - 5.1, "down"), Pin(self.nets[1], tab_x, y - 2.0, "down")]


class Group:
    """Devices in a line, inside one guard ring (ptap, or ntap in its own NWell)."""

    def __init__(self, devices, ring=None, ring_net=None, thick=True):
        self.devices, self.ring, self.ring_net, self.thick = devices, ring, ring_net, thick
        cursor = 0.0
        self.offsets = []
        for device in devices:
            self.offsets.append(cursor - device.left)
            cursor += device.right - device.left + DEVICE_GAP
        self.inner_width = cursor - DEVICE_GAP
        self.inner_bottom = min(device.bottom for device in devices)
        self.inner_top = max(device.top for device in devices)
        margin = (RING_CLEARANCE + 1.0) if ring else 0.0
        self.width = self.inner_width + 2 * margin
        self.height = self.inner_top - self.inner_bottom + 2 * margin
        self.margin = margin

    def draw(self, x, y, side):
        pins = []
        origin_x = x + self.margin
        origin_y = y + self.margin - self.inner_bottom
        for device, offset in zip(self.devices, self.offsets):
            for pin in device.draw(origin_x + offset, origin_y):
                pin.side = pin.side or device.side or side
                pins.append(pin)
        if self.ring:
            pins += self.draw_ring(x, y, x + self.width, y + self.height, side)
        if self.thick:
            box(THICKOX, x - 1.2, y - 1.2, x + self.width + 1.2, y + self.height + 1.2)
        if self.ring == "ntap":
            box(NWELL, x - 0.62, y - 0.62, x + self.width + 0.62, y + self.height + 0.62)
        return pins

    def draw_ring(self, x0, y0, x1, y1, side):
        name = "ptap1" if self.ring == "ptap" else "ntap1"
        length = round(x1 - x0, 3)
        height = round(y1 - y0 - 2.0, 3)
        place(pcell(name, w=f"{length}u", l="1u"), x0, y0)
        place(pcell(name, w=f"{length}u", l="1u"), x0, y1 - 1.0)
        # Leave 0.4 um between the bars, because their contact grids would clash at the corners.
        place(pcell(name, w="1u", l=f"{round(height - 0.8, 3)}u"), x0, y0 + 1.4)
        place(pcell(name, w="1u", l=f"{round(height - 0.8, 3)}u"), x1 - 1.0, y0 + 1.4)

        # join the bars' Metal1 at the corners
        for corner_x in (x0, x1 - 1.0):
            box(METAL1, corner_x + 0.08, y0 + 0.08, corner_x + 0.92, y0 + 1.92)
            box(METAL1, corner_x + 0.08, y1 - 1.92, corner_x + 0.92, y1 - 0.08)
        pin_y = y1 - 0.5 if side == "up" else y0 + 0.5
        via_m1_m3(x0 + 0.5, pin_y)
        return [Pin(self.ring_net, x0 + 0.5, pin_y, side)]


class Row:
    def __init__(self, side, *groups):
        self.side, self.groups = side, groups
        self.height = max(group.height for group in groups)
        self.width = sum(group.width for group in groups) + GROUP_GAP * (len(groups) - 1)

    def draw(self, x, y):
        pins = []
        for group in self.groups:
            pins += group.draw(x, y + (self.height - group.height) / 2, self.side)
            x += group.width + GROUP_GAP
        return pins


def nmos(name, w, l, ng, drain, gate, source):
    return Mos(name, "n", w, l, ng, drain, gate, source)


def pmos(name, w, l, ng, drain, gate, source):
    return Mos(name, "p", w, l, ng, drain, gate, source)


def abba(kind, w, l, ng, a, b, dummy_w, dummy_ng, rail):
    """Two units each of devices a and b (name, drain, gate, source) in ABBA, a dummy at each end."""
    def unit(device, number):
        name, drain, gate, source = device
        return Mos(f"{name}_{number}", kind, w, l, ng, drain, gate, source)
    return [dummy(kind, dummy_w, l, dummy_ng, rail), unit(a, 1), unit(b, 1), unit(b, 2), unit(a, 2),
            dummy(kind, dummy_w, l, dummy_ng, rail)]


# place the NMOS input pair in ABBA between dummies
pair_n = Row("up", Group([
    *abba("n", 45, 2.85, 10, ("XMN1", "fold_top_left", "inn", "tail_n"),
          ("XMN2", "fold_top_right", "inp", "tail_n"), 9, 2, "VSS"),
], "ptap", "VSS"))

# place the summing sinks in ABBA, then the other NMOS
sinks_n = Row("up", Group([
    *abba("n", 5.4, 1.25, 2, ("XMB1", "fold_bot_left", "bot_ref", "bot_left_s"),
          ("XMB2", "fold_bot_right", "bot_ref", "bot_right_s"), 2.7, 1, "VSS"),
    nmos("XMBREF", 4.32, 1.25, 2, "bot_ref", "bot_ref", "bot_ref_s"),
    nmos("XMCN1", 20, 0.5, 2, "float_n", "cas_n", "fold_bot_left"),
    nmos("XMCN2", 20, 0.5, 2, "gate_n", "cas_n", "fold_bot_right"),
    nmos("XMCASN", 4, 0.5, 2, "cas_n", "cas_n", "cas_n_s"),
    nmos("XMFN", 8, 0.5, 1, "float_p", "ab_n", "float_n"),
    nmos("XMABN", 4, 0.5, 1, "gate_p", "ab_n", "gate_n"),
    nmos("XMD2N", 2, 0.5, 1, "ab_n", "ab_n", "stack_n"),
    nmos("XMD1N", 1, 0.45, 1, "stack_n", "stack_n", "VSS"),
    nmos("XMPARK", 2, 0.45, 1, "inp", "park", "VSS"),
    nmos("XMOFFREFN", 1, 0.45, 1, "ibp", "en_b", "VSS"),
    nmos("XMOFFABN", 1, 0.45, 1, "ab_n", "en_b", "VSS"),
    nmos("XMNREF", 4, 3, 2, "ibp", "ibp", "VSS"),
    nmos("XMNSTACK", 2, 3, 1, "ab_p", "ibp", "VSS"),
    nmos("XMNCASP", 2, 3, 1, "cas_p", "ibp", "VSS"),
    nmos("XMSWREF", 0.5, 2.5, 1, "switch_ref", "switch_ref", "VSS"),
    nmos("XMSWD", 16, 4, 2, "switch", "switch", "switch_deg"),
    nmos("XMNTAIL", 3.1, 4, 2, "tail_n", "switch", "VSS"),
], "ptap", "VSS"))

# place the resistors, the matched ones between dummies
resistors = Row("up", Group([
    Resistor("dummy", 4, 49.2, "VSS", "VSS"),
    Resistor("XRB1", 4, 49.2, "bot_left_s", "VSS"),
    Resistor("XRB2", 4, 49.2, "bot_right_s", "VSS"),
    Resistor("dummy", 4, 49.2, "VSS", "VSS"),
    Resistor("dummy", 4, 36, "VSS", "VSS"),
    Resistor("XRT1", 4, 36, "top_left_s", "VDDA"),
    Resistor("XRT2", 4, 36, "top_right_s", "VDDA"),
    Resistor("dummy", 4, 36, "VSS", "VSS"),
    Resistor("XRBREF", 1, 31, "bot_ref_s", "VSS"),
    Resistor("XRSW", 0.5, 30, "switch_s", "tail_p"),
    Resistor("XRSWD", 0.5, 24, "switch_deg", "VSS"),
    Resistor("XRZ1", 1, 10, "zero_p", "gate_p"),
    Resistor("XRZ2", 1, 10, "zero_n", "gate_n"),
    Resistor("XRCASN_1", 0.5, 41.665, "cas_n_s", "cas_n_r1"),
    Resistor("XRCASN_2", 0.5, 41.665, "cas_n_r2", "cas_n_r1"),
    Resistor("XRCASN_3", 0.5, 41.665, "cas_n_r2", "VSS"),
    Resistor("XRCASP_1", 0.5, 38.835, "cas_p_r1", "VDDA"),
    Resistor("XRCASP_2", 0.5, 38.835, "cas_p_r1", "cas_p_r2"),
    Resistor("XRCASP_3", 0.5, 38.835, "cas_p_s", "cas_p_r2"),
], "ptap", "VSS", thick=False))

# place the summing mirror in ABBA, then the other PMOS on VDDA
mirror_p = Row("down", Group([
    *abba("p", 18.8, 1.25, 4, ("XMT1", "fold_top_left", "float_p", "top_left_s"),
          ("XMT2", "fold_top_right", "float_p", "top_right_s"), 4.7, 1, "VDDA"),
    pmos("XMCP1", 40, 0.5, 2, "float_p", "cas_p", "fold_top_left"),
    pmos("XMCP2", 40, 0.5, 2, "gate_p", "cas_p", "fold_top_right"),
    pmos("XMCASP", 8, 0.5, 2, "cas_p", "cas_p", "cas_p_s"),
    pmos("XMABP", 10, 0.5, 1, "gate_n", "ab_p", "gate_p"),
    pmos("XMD2P", 5, 0.5, 1, "ab_p", "ab_p", "stack_p"),
    pmos("XMD1P", 3.2, 0.4, 1, "stack_p", "stack_p", "VDDA"),
    pmos("XMPO", 46.8, 0.4, 10, "out", "gate_p", "VDDA"),
    pmos("XMOFFGP", 1, 0.4, 1, "gate_p", "en", "VDDA"),
    pmos("XMOFFABP", 1, 0.4, 1, "ab_p", "en", "VDDA"),
    pmos("XMOFFMIR", 1, 0.4, 1, "float_p", "en", "VDDA"),
    pmos("XMOFFREFP", 1, 0.4, 1, "ibn", "en", "VDDA"),
    pmos("XMPREF", 10, 2, 2, "ibn", "ibn", "VDDA"),
    pmos("XMPTAIL", 20, 2, 4, "tail_p", "ibn", "VDDA"),
    pmos("XMPSTACK", 5, 2, 1, "ab_n", "ibn", "VDDA"),
    pmos("XMPCASN", 5, 2, 1, "cas_n", "ibn", "VDDA"),
    pmos("XMPSW", 5, 2, 1, "switch_ref", "ibn", "VDDA"),
    pmos("XMPBOT", 10, 2, 2, "bot_ref", "ibn", "VDDA"),
    pmos("XMKEEP", 0.3, 10, 1, "switch", "ibn", "VDDA"),
], "ntap", "VDDA"))

# place the PMOS input pair in its own well, and the current switch in another
pair_p = Row("down", Group([
    *abba("p", 51.7, 1.65, 11, ("XMP1", "fold_bot_left", "inn", "tail_p"),
          ("XMP2", "fold_bot_right", "inp", "tail_p"), 9.4, 2, "tail_p"),
], "ntap", "tail_p"), Group([
    pmos("XMSW", 10, 1, 1, "switch", "switch_ref", "switch_s"),
], "ntap", "switch_s"))

# place the Miller capacitors side by side, and the output NMOS beside them
output_row = Row("down", Group([
    Capacitor("XCM1", 31, "zero_p", "out"),
    Capacitor("XCM2", 31, "zero_n", "out"),
], thick=False), Group([
    nmos("XMNO", 14.8, 0.45, 4, "out", "gate_n", "VSS"),
    nmos("XMOFFGN", 1, 0.45, 1, "gate_n", "en_b", "VSS"),
], "ptap", "VSS"))

ROWS = [pair_n, sinks_n, resistors, mirror_p, pair_p, output_row]
MATCHED = [("fold_top_left", "fold_top_right"), ("fold_bot_left", "fold_bot_right"), ("inn", "inp"),
           ("bot_left_s", "bot_right_s"), ("top_left_s", "top_right_s")]
PORTS = ["inp", "inn", "out", "en", "en_b", "park", "ibn", "ibp", "VDDA", "VSS"]


def pin_sides(row):
    """Net and side of every pin of a row, before it is placed."""
    found = []
    for group in row.groups:
        for device in group.devices:
            if isinstance(device, Mos):
                found += [(net, row.side) for net in device.nets.values()]
            elif isinstance(device, Resistor):
                found += [(device.nets[0], "down"), (device.nets[1], "up")]
            else:
                found += [(net, "down") for net in device.nets]
        if group.ring:
            found.append((group.ring_net, row.side))
    return found


def channel_of(row_index, side):
    return row_index if side == "up" else row_index - 1


# sort each channel's nets by the rows they come from
channels = [dict() for _ in ROWS[:-1]]
for index, row in enumerate(ROWS):
    for net, side in pin_sides(row):
        entry = channels[channel_of(index, side)].setdefault(net, set())
        entry.add("below" if side == "up" else "above")


def track_order(nets):
    rank = {frozenset(["below"]): 0, frozenset(["below", "above"]): 1, frozenset(["above"]): 2}
    return sorted(nets, key=lambda net: (rank[frozenset(nets[net])], net))


tracks = [track_order(nets) for nets in channels]

# stack the rows with their channels between them
row_y, channel_y = [], []
y = 0.0
for index, row in enumerate(ROWS):
    row_y.append(y)
    y += row.height
    if index < len(tracks):
        channel_y.append(y)
        y += 2 * CHANNEL_MARGIN + TRACK_PITCH * max(len(tracks[index]) - 1, 0)

pins = []
for index, row in enumerate(ROWS):
    for pin in row.draw(0.0, row_y[index]):
        pin.channel = channel_of(index, pin.side)
        pins.append(pin)


def track_y(channel, net):
    return channel_y[channel] + CHANNEL_MARGIN + TRACK_PITCH * tracks[channel].index(net)


# run a stub from every pin to its track
metal3 = []
spans = {}
for pin in pins:
    level = track_y(pin.channel, pin.net)
    reach = 0.15 if level > pin.y else -0.15
    box(METAL3, pin.x - 0.15, pin.y, pin.x + 0.15, level + reach)
    square(VIA3, pin.x, level, VIA)
    metal3.append((pin.net, pin.x - 0.15, min(pin.y, level) - 0.15, pin.x + 0.15, max(pin.y, level) + 0.15))
    spans.setdefault((pin.channel, pin.net), []).append(pin.x)

# Route both halves of a matched pair alike, with their risers side by side and their
# tracks of equal extent, so that each half carries the same wiring.
width = max(row.width for row in ROWS)
middle = width / 2
crossing = {}
for channel, net in spans:
    crossing.setdefault(net, []).append(channel)
partner = {}
for first, second in MATCHED:
    partner[first], partner[second] = second, first
order = []
for net in sorted(crossing):
    if net not in order:
        order += [net] + ([partner[net]] if partner.get(net) in crossing else [])

# join a net's channels with a riser in the margin
left_count = right_count = 0
side_of = {}
for net in order:
    used = sorted(crossing[net])
    if len(used) < 2:
        continue
    if partner.get(net) in side_of:
        side = side_of[partner[net]]
    else:
        xs = [x for channel in used for x in spans[(channel, net)]]
        side = "left" if sum(xs) / len(xs) < middle else "right"
    side_of[net] = side
    if side == "left":
        left_count += 1
        riser_x = -1.5 - RISER_PITCH * left_count
    else:
        right_count += 1
        riser_x = width + 1.5 + RISER_PITCH * right_count
    low, high = track_y(used[0], net), track_y(used[-1], net)
    box(METAL3, riser_x - 0.15, low - 0.15, riser_x + 0.15, high + 0.15)
    metal3.append((net, riser_x - 0.15, low - 0.15, riser_x + 0.15, high + 0.15))
    for channel in used:
        square(VIA3, riser_x, track_y(channel, net), VIA)
        spans[(channel, net)].append(riser_x)

# draw the tracks
for (channel, net), xs in spans.items():
    if (channel, partner.get(net)) in spans:
        xs = xs + spans[(channel, partner[net])]
    level = track_y(channel, net)
    box(METAL4, min(xs) - 0.15, level - 0.15, max(max(xs) + 0.15, min(xs) + 0.45), level + 0.15)

# check the Metal3 spacing between nets
clashes = []
for index, (net, x0, y0, x1, y1) in enumerate(metal3):
    for other, u0, v0, u1, v1 in metal3[index + 1:]:
        if net != other and x0 < u1 + 0.21 and u0 < x1 + 0.21 and y0 < v1 + 0.21 and v0 < y1 + 0.21:
            clashes.append(f"{net} and {other} near ({x0:.2f}, {y0:.2f})")
if clashes:
    raise RuntimeError("Metal3 clash: " + "; ".join(clashes[:20]))

# label the ports on Metal3
for net in PORTS:
    pin = next((pin for pin in pins if pin.net == net), None)
    if pin is None:
        raise RuntimeError(f"port {net} has no pin")
    top.shapes(layout.layer(*METAL3_TEXT)).insert(pya.DText(net, pya.DTrans(pya.DVector(pin.x, pin.y))))

# report and write
for index, names in enumerate(tracks):
    print(f"channel {index}: {len(names)} tracks")
print(f"buffer: {len(pins)} pins, {left_count + right_count} risers, "
      f"{top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
layout.write(output)
