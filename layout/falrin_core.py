# Falrin core layout
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import clean, micron  # noqa: E402

# Rows as (name, finger width, length, fingers). The tail row carries the diode as its two
# middle fingers, which share one drain strip.
ROWS = {
    "tail": ("10u", "1u", 58),
    "cascode": ("5u", "0.13u", 96),
    "m1": ("5u", "0.13u", 96),
    "diode_cascode": ("5u", "0.13u", 2),
}
DIODE_STRIP = 29
CAP_UNIT = "21.2u"
CAP_PITCH = 23.9
DAMPING = ("15.6u", "0.5u")
LAYER_STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIA_BELOW = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4", "TopMetal1": "TopVia1"}

top = gdstk.Cell("falrin_core")


def vias(name, x0, y0, x1, y1):
    """Fill a box with an array of one via layer, 0.1 um inside its edges."""
    size, space, margin = (0.42, 0.42, 0.45) if name == "TopVia1" else (0.19, 0.29, 0.1)
    pitch = size + space
    columns = max(1, int((x1 - x0 - 2 * margin + space) // pitch))
    rows = max(1, int((y1 - y0 - 2 * margin + space) // pitch))
    left = (x0 + x1 - (columns * pitch - space)) / 2
    bottom = (y0 + y1 - (rows * pitch - space)) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            draw.rect(top, name, x, y, x + size, y + size)


def stack(lower, upper, x0, y0, x1, y1):
    """Join two metal layers over a box with metal on every layer between and via arrays."""
    first, last = LAYER_STACK.index(lower), LAYER_STACK.index(upper)
    for index in range(first, last + 1):
        layer = LAYER_STACK[index]
        if layer == "TopMetal1":
            draw.rect(top, layer, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
        else:
            draw.rect(top, layer, x0, y0, x1, y1)
        if index > first:
            vias(VIA_BELOW[layer], x0, y0, x1, y1)


def finger_row(name, x, y, nets, bars, special=None):
    """Place a multi-finger row, join its gates along the top and its strips to Metal2 bars.

    nets gives the nets of even and odd strips, special overrides single strips, and bars
    lists (net, y0, y1) in the row's own height. Returns the strip centres and the gate bar.
    """
    width, length, fingers = ROWS[name]
    w, l = micron(width), micron(length)
    pitch = l + 0.38
    top.add(gdstk.Reference(library[name], (x, y)))
    centres = [x + 0.15 + k * pitch for k in range(fingers + 1)]

    # contact every finger from a poly bar above the active
    gate_y0 = y + w + 0.15
    draw.rect(top, "GatPoly", x + 0.24, gate_y0, x + 0.44 + (fingers - 1) * pitch + l, gate_y0 + 0.43)
    for k in range(fingers):
        centre = x + 0.34 + k * pitch + l / 2
        columns = max(1, int((l - 0.14) // 0.34) + 1) if l > 0.5 else 1
        for c in range(columns):
            offset = (c - (columns - 1) / 2) * 0.34
            draw.rect(top, "Cont", centre + offset - 0.08, gate_y0 + 0.135, centre + offset + 0.08, gate_y0 + 0.295)
    gate_bar = (x + 0.2, gate_y0 + 0.09, x + 0.34 + (fingers - 1) * pitch + l + 0.14, gate_y0 + 0.34)
    draw.rect(top, "Metal1", *gate_bar)

    # drop vias from each strip to the bars of its net
    strip_nets = [(special or {}).get(k, nets[k % 2]) for k in range(fingers + 1)]
    for net, bar_y0, bar_y1 in bars:
        xs = [centres[k] for k in range(fingers + 1) if strip_nets[k] == net]
        if not xs:
            continue
        draw.rect(top, "Metal2", min(xs) - 0.3, y + bar_y0, max(xs) + 0.3, y + bar_y1)
        rows = int((bar_y1 - bar_y0 - 0.3) // 0.48) + 1
        for xc in xs:
            first, last = y + bar_y0 + 0.25, y + bar_y0 + 0.25 + (rows - 1) * 0.48
            draw.rect(top, "Metal1", xc - 0.105, first - 0.145, xc + 0.105, last + 0.145)
            for r in range(rows):
                yc = first + r * 0.48
                draw.rect(top, "Via1", xc - 0.095, yc - 0.095, xc + 0.095, yc + 0.095)
    return centres, strip_nets, gate_bar


def tap(x, y, length):
    top.add(gdstk.Reference(library[f"ptap_{length:g}"], (x, y)))


# draw the devices
WIDTH = 82.0
# M1's row, centred, with a 1 um side tap 5.5 um left and 4.5 um right of it; the tie across
# the gap below M1 fills the space between the side taps
m1_w = 0.3 + ROWS["m1"][2] * 0.51
m1_x = (WIDTH - m1_w) / 2
side_taps = (m1_x - 5.5, m1_x + m1_w + 4.5)
GAP_TIE = side_taps[1] - side_taps[0] - 1.0
specs = [{"name": name, "pcell": "nmos",
          "params": {"w": f"{micron(w) * n:g}u", "l": l, "ng": str(n)}} for name, (w, l, n) in ROWS.items()]
specs += [{"name": "cap", "pcell": "cmim", "params": {"w": CAP_UNIT, "l": CAP_UNIT}},
          {"name": "rbias", "pcell": "rhigh", "params": {"w": "0.5u", "l": "17u", "b": "0"}},
          {"name": "rdamp", "pcell": "rsil", "params": {"w": DAMPING[0], "l": DAMPING[1]}},
          {"name": f"ptap_{WIDTH:g}", "pcell": "ptap1", "params": {"w": f"{WIDTH:g}u", "l": "1u"}},
          {"name": "ptap_side", "pcell": "ptap1", "params": {"w": "1u", "l": "15u"}},
          {"name": "ptap_gap", "pcell": "ptap1", "params": {"w": f"{GAP_TIE:g}u", "l": "0.6u"}}]
output = sys.argv[1] if len(sys.argv) > 1 else os.path.join(draw.ROOT, "build", "gds", "falrin_core.gds")
folder = os.path.join(os.path.dirname(os.path.abspath(output)), "falrin_core_devices")
library = {name: clean(cell) for name, cell in draw.devices(specs, folder).items()}

# place the tail and its diode over a substrate tap
print("falrin_core: tail and diode")
tap(0.0, 0.0, WIDTH)
tail_x, tail_y = 0.8, 2.0
tail_centres, tail_nets, tail_gate = finger_row(
    "tail", tail_x, tail_y, ("vss", "tail"),
    [("vss", 0.3, 4.4), ("tail", 5.6, 9.7)], special={DIODE_STRIP: "dmid"})

# take the sources down to the tap
for k, net in enumerate(tail_nets):
    if net == "vss":
        draw.rect(top, "Metal1", tail_centres[k] - 0.08, 0.5, tail_centres[k] + 0.08, tail_y + 0.2)
diode_x = tail_centres[DIODE_STRIP]

# split the tail bar around the diode strip and join its halves on Metal3
tail_bar_y = (tail_y + 5.6, tail_y + 9.7)
left_end, right_end = tail_centres[DIODE_STRIP - 2] + 0.3, tail_centres[DIODE_STRIP + 2] - 0.3
top.remove(*[p for p in top.polygons if (p.layer, p.datatype) == draw.LAYERS["Metal2"]
             and abs(p.bounding_box()[0][1] - tail_bar_y[0]) < 1e-6])
draw.rect(top, "Metal2", tail_centres[1] - 0.3, tail_bar_y[0], left_end, tail_bar_y[1])
draw.rect(top, "Metal2", right_end, tail_bar_y[0], tail_centres[-2] + 0.3, tail_bar_y[1])

# place the cascode and M1 rows, centred over the tail, with taps at both sides
print("falrin_core: cascode and M1")
cascode_w = 0.3 + ROWS["cascode"][2] * 0.51
cascode_x, cascode_y = (WIDTH - cascode_w) / 2, tail_gate[3] + 2.4
cascode_centres, _, cascode_gate = finger_row(
    "cascode", cascode_x, cascode_y, ("tail", "src"), [("tail", 0.3, 2.2), ("src", 2.8, 4.7)])
m1_y = cascode_gate[3] + 2.4
m1_centres, _, m1_gate = finger_row(
    "m1", m1_x, m1_y, ("src", "vdd"), [("src", 0.3, 2.2), ("vdd", 2.8, 4.7)])
# place the diode's cascode at the left end of the cascode row and bring the diode's drain to it
dc_x = cascode_x - 2.6
dc_centres, _, dc_gate = finger_row("diode_cascode", dc_x, cascode_y, ("dmid", "icore"), [("dmid", 0.3, 4.7)])
draw.rect(top, "Metal1", dc_gate[2], cascode_gate[1], cascode_gate[0] + 0.1, cascode_gate[3])
draw.rect(top, "Metal1", dc_centres[1] - 0.08, tail_gate[1], dc_centres[1] + 0.08, cascode_y + 0.2)
stack("Metal1", "Metal4", diode_x - 0.3, tail_y + 6.0, diode_x + 0.3, tail_y + 8.0)
draw.rect(top, "Metal4", dc_x, tail_y + 6.0, diode_x + 0.3, tail_y + 8.0)
draw.rect(top, "Metal4", dc_x, tail_y + 6.0, dc_x + 1.3, cascode_y + 4.7)
stack("Metal2", "Metal4", dc_x, cascode_y + 0.3, dc_x + 1.3, cascode_y + 4.7)

for x in side_taps:
    top.add(gdstk.Reference(library["ptap_side"], (x, cascode_y)))
    stack("Metal1", "Metal4", x + 0.2, cascode_y + 0.5, x + 0.8, cascode_y + 4.0)
    draw.rect(top, "Metal4", x + 0.2, tail_y + 0.5, x + 0.8, cascode_y + 4.0)
    stack("Metal2", "Metal4", x + 0.2, tail_y + 0.5, x + 0.8, tail_y + 4.2)

# run a substrate tie across the gap between the cascode and M1 rows, joined to both side taps,
# so that every part of M1's row lies within 6 um of a tie (LU.b: 20 um); it sits 0.7 um from
# the gate poly on either side
tie_y = cascode_gate[3] + 0.86
top.add(gdstk.Reference(library["ptap_gap"], (side_taps[0] + 1.0, tie_y)))
draw.rect(top, "Metal1", side_taps[0] + 0.08, tie_y + 0.05, side_taps[1] + 0.92, tie_y + 0.55)

# join the tail bar to the cascode's sources on Metal3, clear of the diode strip
for x0 in [cascode_x + 1.0 + 8.0 * k for k in (0, 1, 2)] + [cascode_x + 28.0 + 8.0 * k for k in (0, 1, 2)]:
    stack("Metal2", "Metal3", x0, tail_bar_y[0], x0 + 3.0, tail_bar_y[1])
    draw.rect(top, "Metal3", x0, tail_bar_y[0], x0 + 3.0, cascode_y + 2.2)
    stack("Metal2", "Metal3", x0, cascode_y + 0.3, x0 + 3.0, cascode_y + 2.2)
draw.rect(top, "Metal3", tail_centres[1], tail_bar_y[0] + 0.5, left_end, tail_bar_y[1] - 0.5)
draw.rect(top, "Metal3", right_end, tail_bar_y[0] + 0.5, tail_centres[-2], tail_bar_y[1] - 0.5)
# the left one starts 0.33 um clear of the vss strip on Metal3 (M3.e: 0.24 um beside wide lines)
for x0 in (tail_centres[1] - 0.2, tail_centres[-2] - 2.7):
    stack("Metal2", "Metal3", x0, tail_bar_y[0], x0 + 3.0, tail_bar_y[1])

# join the cascode's drains to M1's sources with wide Metal3 straps
print("falrin_core: source node")
src_straps = [cascode_x + 0.5 + k * (cascode_w - 4.0) / 4 for k in range(5)]
for x0 in src_straps:
    stack("Metal2", "Metal3", x0, cascode_y + 2.8, x0 + 3.0, cascode_y + 4.7)
    draw.rect(top, "Metal3", x0, cascode_y + 2.8, x0 + 3.0, m1_y + 2.2)
    stack("Metal2", "Metal3", x0, m1_y + 0.3, x0 + 3.0, m1_y + 2.2)

# lay the damping resistors over M1 in two rows, with a gap in the middle for the gate riser
print("falrin_core: damping, gate and bias resistor")
damp_w = micron(DAMPING[0])
damp_x = (7.2, WIDTH - 7.2 - damp_w)
row_1 = m1_gate[3] + 3.2
row_2 = row_1 + 2.0
for x in damp_x:
    top.add(gdstk.Reference(library["rdamp"], (x, row_1)))
    top.add(gdstk.Reference(library["rdamp"], (x, row_2)))

    # gate heads: the lower one onto M1's gate bar, the upper one onto a Metal2 bar
    low, high = max(x, m1_gate[0]), min(x + damp_w, m1_gate[2])
    draw.rect(top, "Metal1", low + 0.1, m1_gate[1], high - 0.1, row_1 - 0.07)
    stack("Metal1", "Metal2", x + 0.1, row_2 + 0.57, x + damp_w - 0.1, row_2 + 0.83)

    # res heads face each other between the rows
    draw.rect(top, "Metal1", x + 0.02, row_1 + 0.57, x + damp_w - 0.02, row_2 - 0.07)
centre = WIDTH / 2
draw.rect(top, "Metal2", damp_x[0] + 0.1, row_2 + 0.57, damp_x[1] + damp_w - 0.1, row_2 + 0.83)

# lift the gate from M1 through the gap to C1's top plate
riser = (centre - 2.0, centre + 2.0)
draw.rect(top, "Metal1", riser[0], m1_gate[1], riser[1], row_2 + 0.83)
stack("Metal1", "TopMetal1", riser[0], row_2, riser[1], row_2 + 0.83)

# hang the bias resistor beside the cascode and M1, its upper head on the gate
rb_x, rb_y = 6.0, row_1 - 0.6 - 17.41
top.add(gdstk.Reference(library["rbias"], (rb_x, rb_y)))
draw.rect(top, "Metal1", rb_x + 0.02, rb_y + 17.15, rb_x + 0.48, row_1 - 0.07)
draw.rect(top, "Metal1", rb_x + 0.02, row_1 - 0.33, damp_x[0] + 1.0, row_1 - 0.07)
vgcore_head = (rb_x + 0.02, rb_y - 0.41, rb_x + 0.48, rb_y - 0.15)
stack("Metal1", "Metal2", *vgcore_head)
draw.rect(top, "Metal2", 0.0, vgcore_head[1], vgcore_head[2], vgcore_head[3])

# lay out the capacitor units, C1 in the middle of the lower row
print("falrin_core: capacitors")
unit = micron(CAP_UNIT)
cap_y = row_2 + 7.5
cap_x = (WIDTH - 2 * CAP_PITCH - unit) / 2
units = {(i, j): (cap_x + i * CAP_PITCH, cap_y + j * CAP_PITCH) for i in range(3) for j in range(2)}
for x, y in units.values():
    top.add(gdstk.Reference(library["cap"], (x, y)))
c1_x, c1_y = units[(1, 0)]
draw.rect(top, "TopMetal1", riser[0] - 0.2, row_2 - 1.4, riser[1] + 0.2, c1_y + 3.0)

# take the source up to C1's bottom plate, on an apron of Metal5 below the array
apron = (src_straps[1], cap_y - 4.6, src_straps[3] + 3.0, cap_y - 1.0)
draw.rect(top, "Metal5", *apron)
draw.rect(top, "Metal5", c1_x - 0.6, apron[3] - 0.2, c1_x + unit + 0.6, cap_y - 0.6)
for x0 in (src_straps[1], src_straps[3]):
    draw.rect(top, "Metal4", x0, m1_y + 0.3, x0 + 3.0, apron[3] - 0.2)
    stack("Metal3", "Metal4", x0, m1_y + 0.3, x0 + 3.0, m1_y + 2.2)
    stack("Metal4", "Metal5", x0, apron[1] + 0.2, x0 + 3.0, apron[3] - 0.2)

# join the C2 top plates and bring them down onto the apron
links = [((0, 0), (0, 1)), ((2, 0), (2, 1)), ((0, 1), (1, 1)), ((1, 1), (2, 1))]
for a, b in links:
    (xa, ya), (xb, yb) = units[a], units[b]
    if xa == xb:
        draw.rect(top, "TopMetal1", xa + 6.0, ya + unit - 3.0, xa + unit - 6.0, yb + 3.0)
    else:
        draw.rect(top, "TopMetal1", xa + unit - 3.0, ya + 6.0, xb + 3.0, ya + unit - 6.0)
for side in (0, 2):
    x, y = units[(side, 0)]
    inner = x + unit - 5.0 if side == 0 else x + 1.0
    landing = (apron[0] + 0.2, apron[0] + 4.2) if side == 0 else (apron[2] - 4.2, apron[2] - 0.2)
    draw.rect(top, "TopMetal1", inner, apron[1] + 0.4, inner + 4.0, y + 3.0)
    draw.rect(top, "TopMetal1", min(inner, landing[0]), apron[1] + 0.4, max(inner + 4.0, landing[1]), apron[3] - 1.2)
    vias("TopVia1", landing[0], apron[1] + 0.4, landing[1], apron[3] - 1.2)

# join the C2 bottom plates and tie them to vss along the left side
for a, b in links:
    (xa, ya), (xb, yb) = units[a], units[b]
    if xa == xb:
        draw.rect(top, "Metal5", xa + 2.0, ya + unit, xa + unit - 2.0, yb)
    else:
        draw.rect(top, "Metal5", xa + unit, ya + 2.0, xb, ya + unit - 2.0)
x0, y0 = units[(0, 0)]
draw.rect(top, "Metal5", 0.2, y0 + 2.0, x0, y0 + unit - 2.0)
stack("Metal3", "Metal5", 0.2, y0 + 2.0, 1.8, y0 + unit - 2.0)
draw.rect(top, "Metal3", 0.2, 0.2, 1.8, y0 + unit - 2.0)
stack("Metal1", "Metal3", 0.2, 0.2, 1.8, 0.8)

# label the ports
print("falrin_core: ports")
vdd_bar = (m1_y + 2.8, m1_y + 4.7)
draw.rect(top, "Metal2", 0.0, vdd_bar[0], m1_centres[1], vdd_bar[1])
draw.pin(top, "vdd", "Metal2", 0.0, vdd_bar[0], 1.0, vdd_bar[1])
draw.pin(top, "vss", "Metal3", 0.2, 1.0, 1.8, 2.0)
res_bar = (row_1 + 0.9, row_2 - 0.4)
stack("Metal1", "Metal2", damp_x[0] + 2.5, res_bar[0], damp_x[0] + 4.5, res_bar[1])
stack("Metal1", "Metal2", damp_x[1] + damp_w - 4.5, res_bar[0], damp_x[1] + damp_w - 2.5, res_bar[1])
draw.rect(top, "Metal2", 0.0, res_bar[0], WIDTH, res_bar[1])
draw.pin(top, "res", "Metal2", 0.0, res_bar[0], 1.0, res_bar[1])
stack("Metal1", "Metal2", tail_gate[0], tail_gate[1], tail_gate[0] + 0.6, tail_gate[3])
draw.rect(top, "Metal2", 0.0, tail_gate[1], tail_gate[0] + 0.6, tail_gate[3])
draw.pin(top, "icore", "Metal2", 0.0, tail_gate[1], 0.6, tail_gate[3])
stack("Metal1", "Metal2", dc_gate[0], dc_gate[1], dc_gate[0] + 0.6, dc_gate[3])
draw.rect(top, "Metal2", 0.0, dc_gate[1], dc_gate[0] + 0.6, dc_gate[3])
draw.pin(top, "ncas", "Metal2", 0.0, dc_gate[1], 0.6, dc_gate[3])
draw.pin(top, "vgcore", "Metal2", 0.0, vgcore_head[1], 0.6, vgcore_head[3])

height = cap_y + CAP_PITCH + unit + 0.6
print(f"falrin_core: {WIDTH:.2f} x {height:.2f} um")
draw.save(top, output)
