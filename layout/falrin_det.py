# Falrin detector layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import gdstk

import draw

CHANNEL_PITCH = 0.6
PAD = 0.145
GAP = 0.7
SEGMENTS = 8
SEGMENT_LENGTH = "18.75u"
SEGMENT_PITCH = 1.4

# NMOS, resistors and taps under the channel, left to right, as (name, pcell, w, l, terminals)
# The input pair is split into two fingers each, placed as dummy A B B A dummy about one centre.
# The 400 kOhm gate resistor is drawn as straight segments in series, which LVS merges.
BELOW = [
    ("tap1", "ptap1", None, None, {"tap": "vss"}),
    ("XMD", "nmos", "4u", "1u", {"d": "vbd", "g": "vbd", "s": "vss"}),
    ("XRDC", "rhigh", "0.5u", "17u", {"top": "vb", "bottom": "vbd"}),
    ("XRTH", "rppd", "0.5u", "8.5u", {"top": "vbtop", "bottom": "vb"}),
    ("XRG", "segments", "0.5u", SEGMENT_LENGTH, {"first": "vb", "last": "dg"}),
    ("XMFS", "nmos", "4u", "1u", {"d": "pk", "g": "nbias", "s": "vss"}),
    ("XMF", "nmos", "4u", "0.5u", {"d": "vdd", "g": "dg", "s": "pk"}),
    ("XMR", "nmos", "4u", "0.5u", {"d": "vdd", "g": "vbtop", "s": "rf"}),
    ("XMRS", "nmos", "4u", "1u", {"d": "rf", "g": "nbias", "s": "vss"}),
    ("tap2", "ptap1", None, None, {"tap": "vss"}),
    ("dummy1", "nmos", "4u", "0.5u", {"d": "vss", "g": "vss", "s": "vss"}),
    ("XMA_1", "nmos", "4u", "0.5u", {"d": "da", "g": "pk", "s": "ct"}),
    ("XMB_1", "nmos", "4u", "0.5u", {"d": "cmp", "g": "rf", "s": "ct"}),
    ("XMB_2", "nmos", "4u", "0.5u", {"d": "cmp", "g": "rf", "s": "ct"}),
    ("XMA_2", "nmos", "4u", "0.5u", {"d": "da", "g": "pk", "s": "ct"}),
    ("dummy2", "nmos", "4u", "0.5u", {"d": "vss", "g": "vss", "s": "vss"}),
    ("XMT", "nmos", "4u", "1u", {"d": "ct", "g": "nbias", "s": "vss"}),
    ("tap3", "ptap1", None, None, {"tap": "vss"}),
    ("XMEI", "nmos", "0.5u", "0.13u", {"d": "enl", "g": "en", "s": "vss"}),
    ("XMEPN", "nmos", "0.5u", "0.13u", {"d": "enp", "g": "enl", "s": "vss"}),
    ("XMI1N", "nmos", "0.5u", "0.13u", {"d": "cmpb", "g": "cmp", "s": "vss"}),
    ("XMN1", "nmos", "1u", "0.13u", {"d": "amp_ok", "g": "cmpb", "s": "vss"}),
    ("XMN2", "nmos", "1u", "0.13u", {"d": "amp_ok", "g": "rdyb", "s": "vss"}),
    ("XMN3", "nmos", "1u", "0.13u", {"d": "amp_ok", "g": "enl", "s": "vss"}),
    ("XMI2N", "nmos", "0.5u", "0.5u", {"d": "rdyb", "g": "rcd", "s": "vss"}),
    ("XMDIS", "nmos", "2u", "0.13u", {"d": "rcd", "g": "enl", "s": "vss"}),
    ("tap4", "ptap1", None, None, {"tap": "vss"}),
]

# Groups above the channel, each placed from the x of a device below it
# A PMOS group sits in one well with its own tap. MIMs are (name, "cmim", side, top plate net, bottom plate net).
ABOVE = [
    ("XMD", "well", [
        ("tap5", "ntap1", None, None, {"tap": "vdd"}),
        ("XMP0", "pmos", "8u", "1u", {"d": "vbtop", "g": "pbias", "s": "vdd"}),
    ]),
    ("XRG", "mims", [("XCC", "cmim", "6u", "res", "dg")]),
    ("XMFS", "mims", [("XCH", "cmim", "8u", "pk", "vss"), ("XCR", "cmim", "8u", "rf", "vss")]),
    ("dummy1", "well", [
        ("tap6", "ntap1", None, None, {"tap": "vdd"}),
        ("XMLA", "pmos", "4u", "0.5u", {"d": "da", "g": "da", "s": "vdd"}),
        ("XMLB", "pmos", "4u", "0.5u", {"d": "cmp", "g": "da", "s": "vdd"}),
        ("XMPK", "pmos", "0.5u", "0.13u", {"d": "cmp", "g": "enp", "s": "vdd"}),
        ("XMEIP", "pmos", "1u", "0.13u", {"d": "enl", "g": "en", "s": "vdd"}),
        ("XMEPP", "pmos", "1u", "0.13u", {"d": "enp", "g": "enl", "s": "vdd"}),
        ("tap8", "ntap1", None, None, {"tap": "vdd"}),
        ("XMI1P", "pmos", "1u", "0.13u", {"d": "cmpb", "g": "cmp", "s": "vdd"}),
        ("XMP1", "pmos", "4u", "0.13u", {"d": "nor1", "g": "cmpb", "s": "vdd"}),
        ("XMP2", "pmos", "4u", "0.13u", {"d": "nor2", "g": "rdyb", "s": "nor1"}),
        ("XMP3", "pmos", "4u", "0.13u", {"d": "amp_ok", "g": "enl", "s": "nor2"}),
        ("XMI2P", "pmos", "1u", "0.5u", {"d": "rdyb", "g": "rcd", "s": "vdd"}),
        ("XMDC", "pmos", "0.8u", "4u", {"d": "rcd", "g": "pbias", "s": "vdd"}),
        ("tap7", "ntap1", None, None, {"tap": "vdd"}),
    ]),
    ("XMI2N", "mims", [("XCD", "cmim", "13u", "rcd", "vss")]),
]

PORTS = ["vdd", "vss", "res", "nbias", "pbias", "en", "amp_ok"]

# Channel tracks from the bottom up; the high-impedance follower nodes sit between quiet lines.
TRACKS = ["res", "dg", "vb", "vbd", "vss", "pk", "nbias", "rf", "vbtop", "vdd", "pbias", "ct", "da", "cmp",
          "cmpb", "rcd", "rdyb", "nor1", "nor2", "amp_ok", "enl", "enp", "en"]
TRACK_Y = {net: 0.6 + index * CHANNEL_PITCH for index, net in enumerate(TRACKS)}
CHANNEL = 0.6 + len(TRACKS) * CHANNEL_PITCH + 0.4


def um(text):
    return float(text.rstrip("u"))


def specs():
    """PCell requests for every device and via."""
    found = [
        {"name": "segment", "pcell": "rhigh", "params": {"w": "0.5u", "l": SEGMENT_LENGTH, "b": "0"}},
        {"name": "via_m4_m5", "pcell": "via_stack",
         "params": {"b_layer": "Metal4", "t_layer": "Metal5", "vn_columns": 1, "vn_rows": 1}},
        {"name": "via_m5_tm1", "pcell": "via_stack",
         "params": {"b_layer": "Metal5", "t_layer": "TopMetal1", "vn_columns": 1, "vn_rows": 1}},
    ]
    devices = BELOW + [device for _, _, group in ABOVE for device in group]
    for name, pcell, width, length, _ in devices:
        if pcell == "segments":
            continue
        if pcell in ("ptap1", "ntap1"):
            params = {"w": "1u", "l": "1u"}
        elif pcell in ("rppd", "rhigh"):
            params = {"w": width, "l": length, "b": "0"}
        elif pcell == "cmim":
            params = {"w": width, "l": width}
        else:
            params = {"w": width, "l": length, "ng": "1"}
        found.append({"name": name, "pcell": pcell, "params": params})
    return found


def shapes(cell, layer, ox=0.0, oy=0.0):
    """Bounding boxes of a device's shapes on one layer, datatype 0, moved by an offset."""
    number, datatype = draw.LAYERS[layer]
    return [((a[0] + ox, a[1] + oy), (b[0] + ox, b[1] + oy))
            for a, b in (p.bounding_box() for p in cell.polygons if p.layer == number and p.datatype == datatype)]


def centre(box):
    return (box[0][0] + box[1][0]) / 2, (box[0][1] + box[1][1]) / 2


class Layout:
    def __init__(self, cells):
        self.top = gdstk.Cell("falrin_det")
        self.cells = cells
        self.drops = []
        self.anchors = {}

    def via1(self, x, y):
        draw.rect(self.top, "Metal1", x - PAD, y - PAD, x + PAD, y + PAD)
        draw.rect(self.top, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        draw.rect(self.top, "Metal2", x - PAD, y - PAD, x + PAD, y + PAD)

    def via2(self, x, y):
        draw.rect(self.top, "Metal2", x - PAD, y - PAD, x + PAD, y + PAD)
        draw.rect(self.top, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        draw.rect(self.top, "Metal3", x - PAD, y - PAD, x + PAD, y + PAD)

    def via3(self, x, y):
        draw.rect(self.top, "Metal3", x - PAD, y - PAD, x + PAD, y + PAD)
        draw.rect(self.top, "Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        draw.rect(self.top, "Metal4", x - PAD, y - PAD, x + PAD, y + PAD)

    def gate_contact(self, gate, y, riser):
        """Poly pad and contact beyond the gate's end, with Metal1 out to a riser on the right."""
        (gx0, gy0), (gx1, gy1) = gate
        middle = (gx0 + gx1) / 2
        if y < gy0:
            draw.rect(self.top, "GatPoly", gx0, y, gx1, gy0 + 0.01)
        else:
            draw.rect(self.top, "GatPoly", gx0, gy1 - 0.01, gx1, y)
        draw.rect(self.top, "GatPoly", middle - 0.15, y - 0.15, middle + 0.15, y + 0.15)
        draw.rect(self.top, "Cont", middle - 0.08, y - 0.08, middle + 0.08, y + 0.08)
        draw.rect(self.top, "Metal1", middle - 0.13, y - 0.13, riser, y + 0.13)
        self.via1(riser, y)


def device_drops(layout, item, x, base, below):
    """Drops of one device placed with its left edge at x; returns them and the device's right edge."""
    name, pcell, width, length, nets = item
    if pcell == "segments":
        return segment_drops(layout, x, base)
    device = layout.cells[name]
    (bx0, _), (bx1, _) = device.bounding_box()
    height = 1.0 if pcell in ("ptap1", "ntap1") else um(length) if pcell in ("rppd", "rhigh") else um(width)
    ox, oy = x - bx0, (base - height if below else base)
    right = ox + bx1
    drops, shapes_to_draw = [], []

    if pcell in ("ptap1", "ntap1"):
        drops.append((nets["tap"], ox + 0.5, oy + 0.5, "via1"))
    elif pcell in ("rppd", "rhigh"):
        pads = sorted(shapes(device, "Metal1", ox, oy), key=lambda box: box[0][1])
        low, high = pads[0], pads[-1]
        drops.append((nets["top"], *centre(high), "via1"))
        riser, low_y = right + 0.45, centre(low)[1]
        shapes_to_draw.append(("Metal1", low[0][0], low[0][1], riser + PAD, low[1][1]))
        drops.append((nets["bottom"], riser, low_y, "via1"))
        right = riser + PAD
    else:
        stripes = sorted(shapes(device, "Metal1", ox, oy), key=lambda box: box[0][0])
        gate = shapes(device, "GatPoly", ox, oy)[0]
        level = oy + height - PAD if below else oy + PAD
        drops.append((nets["s"], centre(stripes[0])[0], level, "via1"))
        drops.append((nets["d"], centre(stripes[-1])[0], level, "via1"))
        riser = right + 0.45
        gate_y = gate[0][1] - 0.4 if below else gate[1][1] + 0.4
        drops.append((nets["g"], riser, gate_y, ("gate", gate)))
        right = riser + PAD

    def commit():
        layout.top.add(gdstk.Reference(device, (ox, oy)))
        for layer, *box in shapes_to_draw:
            draw.rect(layout.top, layer, *box)
        for net, dx, dy, kind in drops:
            if kind == "via1":
                layout.via1(dx, dy)
            else:
                layout.gate_contact(kind[1], dy, dx)
        layout.drops.extend((net, dx, dy, "Metal2") for net, dx, dy, _ in drops)

    return [(net, dx, dy, "Metal2") for net, dx, dy, _ in drops], right, commit


def segment_drops(layout, x, base):
    """The gate resistor as segments joined end to end in Metal1, vb on the first and dg on the last."""
    segment = layout.cells["segment"]
    (sx0, _), _ = segment.bounding_box()
    length = um(SEGMENT_LENGTH)
    origins = [(x - sx0 + index * SEGMENT_PITCH, base - length) for index in range(SEGMENTS)]
    pads = [sorted(shapes(segment, "Metal1", ox, oy), key=lambda box: box[0][1]) for ox, oy in origins]
    ends = [(net, *centre(pads[index][-1]), "Metal2") for index, net in ((0, "vb"), (SEGMENTS - 1, "dg"))]

    def commit():
        for origin in origins:
            layout.top.add(gdstk.Reference(segment, origin))
        for index in range(SEGMENTS - 1):
            end = 0 if index % 2 == 0 else -1
            first, second = pads[index][end], pads[index + 1][end]
            draw.rect(layout.top, "Metal1", first[0][0], first[0][1], second[1][0], second[1][1])
        for net, dx, dy, _ in ends:
            layout.via1(dx, dy)
        layout.drops.extend(ends)

    return ends, origins[-1][0] + segment.bounding_box()[1][0], commit


def mim_drops(layout, item, x, base):
    """A MIM with its bottom plate on a Metal5 tab and its top plate on a TopMetal1 tab, both toward the channel.

    Its drops run in Metal4, so they cross the Metal2 drops of the devices under the channel freely.
    """
    name, _, side, top_net, bottom_net = item
    width = um(side)
    ox, oy = x + 0.6, base + 4.5
    bottom = (bottom_net, ox + 0.7, oy - 1.8, "Metal4")
    top = (top_net, ox + width - 1.21, oy - 3.0, "Metal4")

    def commit():
        layout.top.add(gdstk.Reference(layout.cells[name], (ox, oy)))
        draw.rect(layout.top, "Metal5", ox + 0.2, oy - 2.4, ox + 1.2, oy)
        layout.top.add(gdstk.Reference(layout.cells["via_m4_m5"], bottom[1:3]))
        draw.rect(layout.top, "TopMetal1", ox + width - 2.2, oy - 3.9, ox + width - 0.22, oy + 0.5)
        layout.top.add(gdstk.Reference(layout.cells["via_m5_tm1"], top[1:3]))
        layout.top.add(gdstk.Reference(layout.cells["via_m4_m5"], top[1:3]))
        layout.drops.extend((bottom, top))

    return [bottom, top], ox + width + 0.6, commit


def clashes(layout, drops):
    """True where a new drop from above would share its metal with a drop already placed."""
    for net, x, y, layer in drops:
        for other, ox, oy, other_layer in layout.drops:
            if layer != other_layer or abs(x - ox) >= 0.5:
                continue
            low, high = sorted((y, TRACK_Y[net]))
            other_low, other_high = sorted((oy, TRACK_Y[other]))
            if low - 0.3 < other_high and other_low < high + 0.3:
                return True
    return False


def place_below(layout):
    x = 0.0
    for item in BELOW:
        _, right, commit = device_drops(layout, item, x, -1.0, True)
        commit()
        layout.anchors[item[0]] = x
        x = right + GAP
    return x


def place_above(layout):
    """Place each group from its anchor, every item shifted right until its drops miss the drops below."""
    free = 0.0
    for anchor, kind, group in ABOVE:
        x = first = max(layout.anchors[anchor], free)
        for item in group:
            while True:
                if kind == "mims":
                    # keep the TopMetal1 plates 1.64 um apart
                    drops, right, commit = mim_drops(layout, item, x, CHANNEL)
                    right += 1.6
                else:
                    drops, right, commit = device_drops(layout, item, x, CHANNEL + 1.0, False)
                if not clashes(layout, drops):
                    break
                x += 0.1
            commit()
            x = right + GAP
        if kind == "well":
            tallest = max(um(width) for _, pcell, width, _, _ in group if pcell == "pmos")
            draw.rect(layout.top, "NWell", first - 0.8, CHANNEL + 0.2, x - GAP + 0.8, CHANNEL + 1.0 + tallest + 1.4)
        free = x + 1.0


def route(layout):
    """Run each net's Metal3 track between its drops and bring every drop to it in Metal2."""
    nets = {drop[0] for drop in layout.drops}
    if nets != set(TRACKS):
        raise SystemExit(f"falrin_det: nets without a track {sorted(nets - set(TRACKS))}, "
                         f"tracks without a net {sorted(set(TRACKS) - nets)}")
    for net in TRACKS:
        xs = [x for name, x, _, _ in layout.drops if name == net]
        y = TRACK_Y[net]
        draw.rect(layout.top, "Metal3", min(xs) - PAD, y - PAD, max(xs) + PAD, y + PAD)
        if net in PORTS:
            draw.pin(layout.top, net, "Metal3", min(xs) - PAD, y - PAD, min(xs) + 1.0, y + PAD)
    for net, x, y, layer in layout.drops:
        track = TRACK_Y[net]
        draw.rect(layout.top, layer, x - 0.1, min(y, track), x + 0.1, max(y, track))
        if layer == "Metal2":
            layout.via2(x, track)
        else:
            layout.via3(x, track)


def main(path):
    folder = os.path.join(os.path.dirname(os.path.abspath(path)), "falrin_det_devices")
    layout = Layout(draw.devices(specs(), folder))

    print("falrin_det: placing devices under the channel")
    place_below(layout)
    print("falrin_det: placing wells and MIMs above the channel")
    place_above(layout)
    print(f"falrin_det: routing {len(layout.drops)} drops on {len(TRACKS)} tracks")
    route(layout)

    (x0, y0), (x1, y1) = layout.top.bounding_box()
    print(f"falrin_det: {x1 - x0:.1f} um by {y1 - y0:.1f} um")
    draw.save(layout.top, path)


if __name__ == "__main__":
    main(sys.argv[1])
