# Falrin reference layout
import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import clean, micron  # noqa: E402

# Every device is drawn from one of these PCell units. Matched devices are split into units
# of one size, with as many in either half of their common-centroid row.
# The NMOS mirror unit is one 4 um finger, the width of the schematic's diode and of the sinks
# that the detector and buffer hang on nbias. Two 2 um fingers carry 22 % less current than one
# 4 um finger at the same gate voltage at ss and -20 C (6 % at ff and 85 C), so a diode drawn from
# them would run those sinks that much hot.
UNITS = {
    "n_mirror": ("nmos", "4u", "1u"),
    "n_short": ("nmos", "2u", "0.13u"),
    "n_replica": ("nmos", "5u", "0.13u"),
    "n_cascode": ("nmos", "2u", "0.5u"),
    "n_follower": ("nmos", "0.3u", "2u"),
    "n_quarter": ("nmos", "1u", "1u"),
    "p_mirror": ("pmos", "4u", "1u"),
    "p_cascode": ("pmos", "4u", "0.5u"),
    "p_long": ("pmos", "4u", "2u"),
    "p_switch": ("pmos", "4u", "0.2u"),
    "p_cut": ("pmos", "1u", "0.13u"),
    "p_boost": ("pmos", "4u", "0.13u"),
    "p_arm": ("pmos", "0.5u", "0.13u"),
    "n_clamp": ("nmos", "1u", "0.13u"),
}

# Device units as (name, unit, source, gate, drain)
NMOS_MIRROR = {
    "X": ("MN1", "n_mirror", "vss", "nbias", "a1"),
    "A": ("MN2", "n_mirror", "s2", "nbias", "b1"),
    "P": ("MN5", "n_mirror", "vss", "nbias", "pcas"),
    "V": ("MNV", "n_mirror", "vss", "nbias", "w1"),
    "D": ("dummy", "n_mirror", "vss", "vss", "vss"),
}
NMOS_MIRROR.update({
    "N": ("MNX", "n_mirror", "vss", "nbias", "kn"),
    "R": ("MNKR", "n_mirror", "vss", "nbias", "kc"),
})
PMOS_MIRROR = {
    "1": ("MP1", "p_mirror", "vdd", "pbias", "p1"),
    "2": ("MP2", "p_mirror", "vdd", "pbias", "p2"),
    "3": ("MP3", "p_mirror", "vdd", "pbias", "p3"),
    "D": ("dummy", "p_mirror", "vdd", "vdd", "vdd"),
}
PMOS_CASCODE = {
    "1": ("MPC1", "p_cascode", "p1", "pcas", "pbias"),
    "2": ("MPC2", "p_cascode", "p2", "pcas", "nbias"),
    "3": ("MPC3", "p_cascode", "p3", "pcas", "ncas"),
    "R": ("MPR", "p_cascode", "p4", "pcas", "pcas"),
    "D": ("dummy", "p_cascode", "vdd", "vdd", "vdd"),
}
CORE_MIRROR = {
    "X": ("MPX", "p_long", "kr", "kg", "kg"),
    "K": ("MPK", "p_long", "vdd", "kg", "k1"),
    "B": ("MPB", "p_long", "kb", "kg", "k2"),
    "D": ("dummy", "p_long", "vdd", "vdd", "vdd"),
}
CORE_CASCODE = {
    "R": ("MPKR", "p_cascode", "kt", "kc", "kc"),
    "K": ("MPCK", "p_cascode", "k1", "kc", "icore"),
    "B": ("MPCB", "p_cascode", "k2", "kc", "icore"),
    "D": ("dummy", "p_cascode", "vdd", "vdd", "vdd"),
}


# Left halves of the common-centroid rows, outer end first, and their middle units. The right
# half is the mirror image, with source and drain swapped, so every device sees both
# orientations. The odd finger of the core's output and of its cascode sits in the middle, and
# so do the single-unit NMOS sinks, with the diode MN1 at the centre of MN2's eight units.
NMOS_MIRROR_HALF = ("DAAAA", "NPXRV")
PMOS_MIRROR_HALF = ("D123", "")
PMOS_CASCODE_HALF = ("DR123", "")
CORE_MIRROR_HALF = ("DKBXKBKXKBK", "K")
CORE_CASCODE_HALF = ("DKBKBKRKBK", "K")

NMOS_OTHERS = [
    ("MNC1", "n_short", "a1", "ncas", "nbias"),
    *[("MNR", "n_replica", "c1", "ncas", "ncas")] * 2,
    ("MNCV", "n_short", "w1", "ncas", "vgcore"),
    ("MNCX", "n_short", "kn", "ncas", "kg"),
    *[("MNC2", "n_cascode", "b1", "ncas", "pbias")] * 4,
    ("MSN", "n_follower", "nbias", "start", "cut"),
    ("MSK", "n_follower", "ncas", "start", "cut"),
    ("MSR", "n_quarter", "vss", "nbias", "start"),
    ("MKN", "n_clamp", "vss", "enb", "icore"),
]
PMOS_START = [
    *[("MSB", "p_boost", "vdd", "amp_ok", "kb")] * 2,
    ("MSV", "p_switch", "vdd", "enb", "vtop"),
    ("MSC", "p_cut", "vdd", "enb", "cut"),
    ("MSP", "p_arm", "vdd", "en", "start"),
    ("MKP", "p_cut", "vdd", "en", "kg"),
]

# Resistors as (name, PCell, w, l, left end, right end)
RESISTORS = [
    ("RS", "rppd", "1u", "42.5u", "vss", "s2"),
    ("RC", "rppd", "0.5u", "65.5u", "vss", "c1"),
    ("RP", "rppd", "0.5u", "38u", "p4", "vdd"),
    ("RV", "rppd", "0.5u", "44u", "vgcore", "vtop"),
    ("RK", "rhigh", "1u", "4.8u", "kr", "vdd"),
    ("RKC", "rppd", "0.5u", "73u", "kt", "vdd"),
]

PORTS = ["vdd", "vss", "en", "enb", "nbias", "ncas", "pbias", "vgcore", "icore", "amp_ok"]

# Routing grid, um
PITCH = 0.5
UNIT_PITCH = 2.2
LONG_PITCH = 3.2
GAP = 0.6

top = gdstk.Cell("falrin_ref")
pins = []       # (net, x, y, band)
tracks = {}     # band -> {net: y}
extent = [0.0, 0.0]


def boxes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            box = (round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3))
            if box not in found:
                found.append(box)
    return sorted(found)


def via1(x, y):
    draw.rect(top, "Metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    draw.rect(top, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    draw.rect(top, "Metal2", x - 0.145, y - 0.1, x + 0.145, y + 0.1)


def via2(x, y):
    draw.rect(top, "Metal2", x - 0.145, y - 0.1, x + 0.145, y + 0.1)
    draw.rect(top, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    draw.rect(top, "Metal3", x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def band(name, y0, nets):
    """Reserve one horizontal Metal2 track a net, upward from y0; return the band's top."""
    tracks[name] = {net: y0 + 0.1 + index * PITCH for index, net in enumerate(nets)}
    return y0 + 0.2 + (len(nets) - 1) * PITCH


def place_mos(unit, x, y, source, gate, drain, below, above):
    """Place a MOS unit with its active's lower left at (x, y) and add its gate contact."""
    cell = library[unit]
    top.add(gdstk.Reference(cell, (x, y)))
    strips = boxes(cell, draw.LAYERS["Metal1"])
    gate_box = boxes(cell, draw.LAYERS["GatPoly"])[0]
    active = boxes(cell, draw.LAYERS["Activ"])
    width = max(box[3] for box in active)
    right = max(box[2] for box in active)
    for (x0, _, x1, _), net in zip(strips, (source, drain)):
        pins.append((net, x + (x0 + x1) / 2, y, below))

    # contact the gate above the active
    center = x + (gate_box[0] + gate_box[2]) / 2
    half = max(0.15, (gate_box[2] - gate_box[0]) / 2)
    head = y + width + 0.18
    draw.rect(top, "GatPoly", center - half, head, center + half, head + 0.32)
    draw.rect(top, "Cont", center - 0.08, head + 0.08, center + 0.08, head + 0.24)
    draw.rect(top, "Metal1", center - 0.13, head + 0.03, center + 0.13, head + 0.29)
    pins.append((gate, center, head + 0.16, above))
    extent[1] = max(extent[1], x + right)
    return x + right


def mirror_row(pattern, halves, x, y, below, above, pitch=UNIT_PITCH):
    """Place a common-centroid row, the right half mirrored with source and drain swapped."""
    half, middle = halves
    order = [(letter, False) for letter in half + middle] + [(letter, True) for letter in reversed(half)]
    for index, (letter, swapped) in enumerate(order):
        name, unit, source, gate, drain = pattern[letter]
        if swapped:
            source, drain = drain, source
        right = place_mos(unit, x + index * pitch, y, source, gate, drain, below, above)

    # merge the implant of a PMOS row, whose own pieces would sit too close
    if UNITS[pattern[half[0]][1]][0] == "pmos":
        height = row_height([pattern[letter][1] for letter in half + middle])
        draw.rect(top, "pSD", x - 0.18, y - 0.3, right + 0.18, y + height + 0.3)


def plain_row(devices, x, y, below, above, gap=GAP):
    for name, unit, source, gate, drain in devices:
        x = place_mos(unit, x, y, source, gate, drain, below, above) + gap


def tap_strip(kind, net, x, y, length):
    """Place a tap strip one micron high and contact it at its right end."""
    cell = library[f"{kind}_{length:g}"]
    top.add(gdstk.Reference(cell, (x, y)))
    name = f"{kind}_{y:.2f}"
    tracks[name] = {net: y + 0.5}
    pins.append((net, x + length - 0.5, y + 0.5, name))


def plain_x(devices, gap=GAP):
    """Start a row of single devices so that it ends under the mirror rows' right edge."""
    widths = [max(box[2] for box in boxes(library[unit], draw.LAYERS["Activ"])) for _, unit, _, _, _ in devices]
    return RIGHT - (UNIT_PITCH - 1.68) - sum(widths) - gap * (len(devices) - 1)


def mirror_x(halves, pitch=UNIT_PITCH):
    """Start a common-centroid row so that it ends at the mirror rows' right edge."""
    return RIGHT - (2 * len(halves[0]) + len(halves[1])) * pitch


def row_height(units):
    return max(micron(UNITS[unit][1]) for unit in units)


# draw the devices
# The taps span the longest common-centroid row. The longest resistor, lying along x under the
# rows, can be wider still. Start the rows further right then, so that its left head stays inside
# the block.
ROW_LENGTHS = [(2 * len(half) + len(middle)) * pitch for half, middle, pitch in (
    (*NMOS_MIRROR_HALF, UNIT_PITCH), (*CORE_MIRROR_HALF, LONG_PITCH), (*CORE_CASCODE_HALF, UNIT_PITCH),
    (*PMOS_CASCODE_HALF, UNIT_PITCH), (*PMOS_MIRROR_HALF, UNIT_PITCH))]
TAP_LENGTH = max(ROW_LENGTHS) - 0.5
X0 = max(1.0, max(micron(l) for _, _, _, l, _, _ in RESISTORS) + 2.74 - (TAP_LENGTH + 0.5))
RIGHT = X0 + TAP_LENGTH + 0.5
specs = [{"name": name, "pcell": pcell, "params": {"w": w, "l": l, "ng": "1"}}
         for name, (pcell, w, l) in UNITS.items()]
specs += [{"name": f"r{name}", "pcell": pcell, "params": {"w": w, "l": l, "b": "0"}}
          for name, pcell, w, l, _, _ in RESISTORS]
specs += [{"name": f"ptap1_{TAP_LENGTH:g}", "pcell": "ptap1", "params": {"w": f"{TAP_LENGTH:g}u", "l": "1u"}},
          {"name": f"ntap1_{TAP_LENGTH:g}", "pcell": "ntap1", "params": {"w": f"{TAP_LENGTH:g}u", "l": "1u"}},
          {"name": "cstart", "pcell": "cmim", "params": {"w": "8u", "l": "8u"}}]
output = sys.argv[1] if len(sys.argv) > 1 else os.path.join(draw.ROOT, "build", "gds", "falrin_ref.gds")
folder = os.path.join(os.path.dirname(os.path.abspath(output)), "falrin_ref_devices")
library = {name: clean(cell) for name, cell in draw.devices(specs, folder).items()}

# place the resistors across the bottom, bodies along x
print("falrin_ref: resistors")
y = 0.0
for name, _, w, l, left, right in RESISTORS:
    cell = library[f"r{name}"]
    width, length = micron(w), micron(l)
    origin = RIGHT - (UNIT_PITCH - 1.68) - 0.61
    top.add(gdstk.Reference(cell, (origin, y + 0.2), rotation=math.pi / 2))
    heads = boxes(cell, draw.LAYERS["Metal1"])
    for (x0, y0, x1, y1), net in zip(heads, (left, right)):
        # a point (px, py) of the vertical PCell lands at (origin - py, y + 0.2 + px)
        pins.append((net, origin - (y0 + y1) / 2, y + 0.2 + width / 2, f"r{name}"))
    extent[1] = max(extent[1], origin + 0.61)
    top_of_band = band(f"r{name}", y + 0.2 + width + 0.5, [left, right])
    y = top_of_band + 0.6

# place the NMOS rows over a substrate tap
print("falrin_ref: NMOS mirror and cascodes")
tap_strip("ptap1", "vss", X0, y, TAP_LENGTH)
y = band("nmirror_sd", y + 1.6, ["vss", "s2", "a1", "b1", "pcas", "w1", "kn", "kc"]) + 0.5
mirror_row(NMOS_MIRROR, NMOS_MIRROR_HALF, mirror_x(NMOS_MIRROR_HALF), y, "nmirror_sd", "nmirror_gate")
y = band("nmirror_gate", y + row_height(["n_mirror"]) + 0.75, ["nbias", "vss"]) + 0.45
y = band("nother_sd", y, ["a1", "nbias", "c1", "ncas", "w1", "vgcore", "kn", "kg", "b1", "pbias", "cut", "vss", "start", "icore"]) + 0.5
plain_row(NMOS_OTHERS, plain_x(NMOS_OTHERS), y, "nother_sd", "nother_gate")
y = band("nother_gate", y + row_height([d[1] for d in NMOS_OTHERS]) + 0.75, ["ncas", "start", "nbias", "enb"]) + 0.6
tap_strip("ptap1", "vss", X0, y, TAP_LENGTH)
y += 1.0

# place the PMOS rows in one well
print("falrin_ref: core mirror and cascode")
well_bottom = y + 1.2
y = band("kmirror_sd", well_bottom + 0.6, ["vdd", "kr", "kg", "k1", "kb", "k2"]) + 0.6
mirror_row(CORE_MIRROR, CORE_MIRROR_HALF, mirror_x(CORE_MIRROR_HALF, LONG_PITCH), y, "kmirror_sd", "kmirror_gate", LONG_PITCH)
y = band("kmirror_gate", y + row_height(["p_long"]) + 0.75, ["kg", "vdd"]) + 0.6
tap_strip("ntap1", "vdd", X0, y, TAP_LENGTH)
y = band("kcascode_sd", y + 1.6, ["vdd", "k1", "kt", "icore", "kc", "k2"]) + 0.6
mirror_row(CORE_CASCODE, CORE_CASCODE_HALF, mirror_x(CORE_CASCODE_HALF), y, "kcascode_sd", "kcascode_gate")
y = band("kcascode_gate", y + row_height(["p_cascode"]) + 0.75, ["kc", "vdd"]) + 0.45

print("falrin_ref: PMOS cascodes, mirror and start-up")
y = band("pcascode_sd", y, ["p1", "pbias", "p2", "nbias", "p3", "ncas", "p4", "pcas", "vdd"]) + 0.6
mirror_row(PMOS_CASCODE, PMOS_CASCODE_HALF, mirror_x(PMOS_CASCODE_HALF), y, "pcascode_sd", "pcascode_gate")
y = band("pcascode_gate", y + row_height(["p_cascode"]) + 0.75, ["pcas", "vdd"]) + 0.6
tap_strip("ntap1", "vdd", X0, y, TAP_LENGTH)
y = band("pmirror_sd", y + 1.6, ["vdd", "p1", "p2", "p3"]) + 0.6
mirror_row(PMOS_MIRROR, PMOS_MIRROR_HALF, mirror_x(PMOS_MIRROR_HALF), y, "pmirror_sd", "pmirror_gate")
y = band("pmirror_gate", y + row_height(["p_mirror"]) + 0.75, ["pbias", "vdd"]) + 0.45
y = band("pstart_sd", y, ["vdd", "kb", "vtop", "cut", "start", "kg"]) + 0.6
start_row = y
start_x = plain_x(PMOS_START, gap=1.0)
plain_row(PMOS_START, start_x, y, "pstart_sd", "pstart_gate", gap=1.0)
y = band("pstart_gate", y + row_height([d[1] for d in PMOS_START]) + 0.75, ["amp_ok", "enb", "en"]) + 0.6
tap_strip("ntap1", "vdd", X0, y, TAP_LENGTH)
well_top = y + 1.24

# place the start-up capacitor beside the start-up switches
cap_x = start_x - 12.0
cap_y = start_row + 0.6
top.add(gdstk.Reference(library["cstart"], (cap_x, cap_y)))
for (layer, net, px, py) in (("Metal5", "vdd", cap_x - 1.5, cap_y + 3.0), ("TopMetal1", "start", cap_x + 10.0, cap_y + 3.0)):
    for name in ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"):
        if name.startswith("Via"):
            draw.rect(top, name, px - 0.095, py - 0.095, px + 0.095, py + 0.095)
        elif name != "Metal1":
            draw.rect(top, name, px - 0.31, py - 0.31, px + 0.31, py + 0.31)
    draw.rect(top, "Metal1", px - 0.145, py - 0.145, px + 0.145, py + 0.145)
    if layer == "Metal5":
        draw.rect(top, "Metal5", px - 0.31, py - 0.31, cap_x, py + 0.31)
    else:
        draw.rect(top, "TopVia1", px - 0.21, py - 0.21, px + 0.21, py + 0.21)
        draw.rect(top, "TopMetal1", cap_x + 6.0, py - 1.0, px + 0.82, py + 1.0)
    pins.append((net, px, py, "pstart_sd"))
extent[1] = max(extent[1], cap_x + 10.9)
y = max(well_top, cap_y + 9.2)

# draw the well
draw.rect(top, "NWell", X0 - 1.0, well_bottom, extent[1] + 0.5, well_top)

# join each pin to its band's track
print("falrin_ref: wiring")
nets = []
for net, x, y_pin, name in pins:
    if net not in nets:
        nets.append(net)
channel = extent[1] + 1.0
column = {net: channel + index * PITCH for index, net in enumerate(PORTS + [n for n in nets if n not in PORTS])}
spans = {}
for name, band_tracks in tracks.items():
    for net, y_track in band_tracks.items():
        xs = [x for n, x, _, b in pins if n == net and b == name]
        if not xs:
            continue
        draw.rect(top, "Metal2", min(xs) - 0.2, y_track - 0.1, column[net] + 0.2, y_track + 0.1)
        via2(column[net], y_track)
        low, high = spans.get(net, (y_track, y_track))
        spans[net] = (min(low, y_track), max(high, y_track))
for net, x, y_pin, name in pins:
    y_track = tracks[name][net]
    if abs(y_track - y_pin) > 1e-6:
        draw.rect(top, "Metal1", x - 0.08, min(y_pin, y_track), x + 0.08, max(y_pin, y_track))
    via1(x, y_track)

# run the channel columns and label the ports at the top
for net, (low, high) in spans.items():
    x = column[net]
    if net in PORTS:
        draw.rect(top, "Metal3", x - 0.1, low - 0.15, x + 0.1, y)
        draw.pin(top, net, "Metal3", x - 0.1, y - 1.0, x + 0.1, y)
    else:
        draw.rect(top, "Metal3", x - 0.1, low - 0.15, x + 0.1, high + 0.15)

width = column[list(column)[-1]] + 0.6
print(f"falrin_ref: {width:.2f} x {y:.2f} um")
draw.save(top, output)
