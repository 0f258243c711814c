# lna_bias layout: klayout -zz -r layout/lna_bias.py -rd output=build/layout/lna_bias.gds
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit

layout, top = kit.new_layout("lna_bias")

GRID = 0.005
STUB = 0.5          # signal stub width on Metal4
PAD = 0.7           # via pad on a stub or a terminal
GAP = 4.0           # active to active in a row
RAIL_VSS = (-23.4, -21.4)


def snap(value):
    return round(value / GRID) * GRID


def box(cell, name, x1, y1, x2, y2):
    shape = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    index = layout.layer(44, 0) if name == "ThickGateOx" else kit.layer(layout, name)
    cell.shapes(index).insert(shape)


def cut_array(cell, cut, x1, y1, x2, y2, size, space, enclosure):
    # centred array of square cuts inside a pad
    def count(span, gap):
        return max(1, int((span - 2 * enclosure + gap + 1e-6) // (size + gap)))
    nx, ny = count(x2 - x1, space), count(y2 - y1, space)
    if nx > 3 and ny > 3 and space < 0.29:
        space = 0.29
        nx, ny = count(x2 - x1, space), count(y2 - y1, space)
    pitch = size + space
    cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
    for i in range(nx):
        for j in range(ny):
            x = snap(cx + (i - (nx - 1) / 2) * pitch)
            y = snap(cy + (j - (ny - 1) / 2) * pitch)
            box(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2",
        ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4"}


def stack(cell, x, y, bottom, top_metal, w=PAD, h=PAD, net=None):
    metals = kit.METALS[kit.METALS.index(bottom):kit.METALS.index(top_metal) + 1]
    for metal in metals:
        box(cell, metal, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        if net:
            note(net, metal, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    for lower, upper in zip(metals, metals[1:]):
        cut_array(cell, VIAS[(lower, upper)], x - w / 2, y - h / 2, x + w / 2, y + h / 2, 0.19, 0.22, 0.05)


def rects(cell, name):
    region = pya.Region(cell.begin_shapes_rec(kit.layer(layout, name))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda b: b.left)


# MOS with its gate strap, drain bus and source reach

def mos(name, model, w, l, ng, reach=None):
    """reach: source strips run this far past the active into a rail; None gives a source bar"""
    device = kit.pcell(layout, model, w=kit.um(w), l=kit.um(l), ng=ng)
    cell = layout.create_cell(name)
    kit.place(cell, device, 0, 0)
    finger = w / ng
    strips = rects(device, "Metal1")
    gates = rects(device, "GatPoly")
    width = rects(device, "Activ")[0].right
    centres = [(s.left + s.right) / 2 for s in strips]
    sources, drains = centres[0::2], centres[1::2]

    # gates: poly strap below the active, one contact per finger
    box(cell, "GatPoly", gates[0].left, -0.70, gates[-1].right, -0.18)
    for gate in gates:
        xc = (gate.left + gate.right) / 2
        box(cell, "Cont", xc - 0.08, -0.52, xc + 0.08, -0.36)
    last = (gates[-1].left + gates[-1].right) / 2
    box(cell, "Metal1", -1.15, -0.60, last + 0.13, -0.28)
    stack(cell, -0.8, -0.44, "Metal1", "Metal4")

    # drains: Via1 along each finger to a Metal2 bus below the strap
    for xc in drains:
        box(cell, "Metal1", xc - 0.145, 0, xc + 0.145, finger)
        box(cell, "Metal2", xc - 0.145, -1.75, xc + 0.145, finger - 0.05)
        cut_array(cell, "Via1", xc - 0.145, 0.05, xc + 0.145, finger - 0.05, 0.19, 0.22, 0.05)
    box(cell, "Metal2", drains[0] - 0.145, -1.75, width + 1.15, -1.15)
    stack(cell, width + 0.8, -1.45, "Metal2", "Metal4")

    # sources: into a rail, or onto a bar with its own stack
    pins = {"g": (-0.8, -0.44), "d": (width + 0.8, -1.45)}
    if reach is None:
        for xc in sources:
            box(cell, "Metal1", xc - 0.08, finger, xc + 0.08, finger + 0.4)
        box(cell, "Metal1", sources[0] - 0.08, finger + 0.35, sources[-1] + 0.08, finger + 0.95)
        xs = sources[len(sources) // 2]
        stack(cell, xs, finger + 0.65, "Metal1", "Metal4")
        pins["s"] = (xs, finger + 0.65)
    else:
        for xc in sources:
            box(cell, "Metal1", xc - 0.15, finger, xc + 0.15, finger + reach)

    box(cell, "ThickGateOx", -0.62, -0.9, width + 0.62, finger + 0.62)
    return cell, width, pins


# channel of Metal3 tracks between the rows, Metal4 stubs into it

TRACKS = ["vss", "tail", "ntail", "vb1", "d1", "vc3", "vref", "pd", "vb2", "vref_top", "vb2_top", "tail_top"]
WIDE = {"vc3": 1.6}
track_y = {}
y = 2.6
for index, net in enumerate(TRACKS):
    if index:
        previous = TRACKS[index - 1]
        y += max(WIDE.get(previous, PAD), PAD) / 2 + max(WIDE.get(net, PAD), PAD) / 2 + 0.5
    track_y[net] = y
YP = y + max(WIDE.get(TRACKS[-1], PAD), PAD) / 2 + 0.3 + 1.8

routes = {}      # (net, metal) -> region, for the short check
track_x = {}


def note(net, metal, x1, y1, x2, y2):
    routes.setdefault((net, metal), pya.Region())
    routes[(net, metal)].insert(pya.DBox(x1, y1, x2, y2).to_itype(layout.dbu))


def stub(net, x, y, bottom="Metal4", width=STUB):
    """a terminal at (x, y) on metal bottom, taken by Metal4 to its track"""
    pad = max(width, PAD)
    if bottom != "Metal4":
        stack(top, x, y, bottom, "Metal4", pad, pad, net)
    ty = track_y[net]
    box(top, "Metal4", x - width / 2, min(y, ty), x + width / 2, max(y, ty))
    note(net, "Metal4", x - width / 2, min(y, ty), x + width / 2, max(y, ty))
    stack(top, x, ty, "Metal3", "Metal4", pad, max(WIDE.get(net, PAD), PAD), net)
    low, high = track_x.get(net, (x, x))
    track_x[net] = (min(low, x - pad / 2), max(high, x + pad / 2))


def ptap(cell, x1, y1, x2, y2):
    # Metal1 runs 0.3 past both ends, into the rail the tap leans on
    tap = kit.pcell(layout, "ptap1", w=kit.um(x2 - x1), l=kit.um(y2 - y1))
    kit.place(cell, tap, x1, y1)
    if y2 - y1 > x2 - x1:
        box(cell, "Metal1", x1 + 0.08, y1 - 0.3, x2 - 0.08, y2 + 0.3)


# NMOS row: active edges on y = 0, gates and drains up into the channel

NMOS = [  # name, w, l, ng, drain, gate, source
    ("xmnb1", 2, 0.45, 1, "vb1", "pd", "vss"),
    ("xmnb2", 2, 0.45, 1, "vb2", "pd", "vss"),
    ("xmntl", 2, 0.45, 1, "ntail", "pd", "vss"),
    ("xmtd", 20, 1, 2, "ntail", "ntail", "vss"),
    ("xmt", 80, 1, 8, "tail", "ntail", "vss"),
    ("xm1", 200, 0.5, 10, "d1", "vc3", "tail"),
    ("xm2", 200, 0.5, 10, "vb1", "vref", "tail"),
]
x = 40.0
for name, w, l, ng, drain, gate, source in NMOS:
    finger = w / ng
    reach = None if source != "vss" else -RAIL_VSS[0] - 1.8 - finger
    cell, width, pins = mos(name, "nmosHV", w, l, ng, reach)
    if name == "xm2":
        trans = pya.DCplxTrans(1, 180, False, x + width, 0)
    else:
        trans = pya.DCplxTrans(1, 0, True, x, 0)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    for key, net in (("g", gate), ("d", drain), ("s", source)):
        if key in pins:
            point = trans * pya.DPoint(*pins[key])
            stub(net, point.x, point.y)
    ptap(top, x - GAP / 2 - 0.5, RAIL_VSS[1], x - GAP / 2 + 0.5, -1.2)
    if name == "xm1":
        axis = x + width + GAP / 2
    x += width + GAP
n_right = x - GAP / 2
ptap(top, n_right - 0.5, RAIL_VSS[1], n_right + 0.5, -1.2)

# vss rail with its tap row, from the resistor bank to the end of the row
box(top, "Metal1", 0, RAIL_VSS[0], n_right + 1.5, RAIL_VSS[1])
ptap(top, 0, RAIL_VSS[0] + 0.5, n_right + 1.0, RAIL_VSS[0] + 1.5)


# PMOS row: gates and drains down into the channel, sources up into the vdd rail

rail_vdd = (YP + 10.4, YP + 12.4)

PMOS = [
    ("xmpref", 20, 0.45, 2, "vref_top", "pd"),
    ("xmpb2", 80, 0.45, 8, "vb2_top", "pd"),
    ("xmptl", 10, 0.45, 1, "tail_top", "pd"),
    ("xm3", 40, 0.5, 4, "d1", "d1"),
    ("xm4", 40, 0.5, 4, "vb1", "d1"),
]
# placed leftwards from the pair's axis, xm4 mirrored across it
x = axis - GAP / 2
for name, w, l, ng, drain, gate in reversed(PMOS):
    cell, width, pins = mos(name, "pmosHV", w, l, ng, 0.6)
    if name == "xm4":
        p_right = axis + GAP / 2 + width + 1.5
        trans = pya.DCplxTrans(1, 180, True, axis + GAP / 2 + width, YP)
    else:
        x -= width
        trans = pya.DCplxTrans(1, 0, False, x, YP)
        p_left = x - 1.5
        x -= GAP
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    for key, net in (("g", gate), ("d", drain)):
        point = trans * pya.DPoint(*pins[key])
        stub(net, point.x, point.y)

ntap = kit.pcell(layout, "ntap1", w=kit.um(p_right - p_left - 1.0), l="1u")
kit.place(top, ntap, p_left + 0.5, rail_vdd[0] + 0.6)
box(top, "NWell", p_left - 0.5, YP - 1.0, p_right + 0.5, rail_vdd[1] + 0.5)

# Rc stands on the vdd rail beside the well, its vc3 stub coming back down over it
RC = ("rppd", 2.0, 11.2)
kind, rc_w, rc_l = RC
rc = kit.pcell(layout, kind, w=kit.um(rc_w), l=kit.um(rc_l))
low, high = sorted(rects(rc, "Metal1"), key=lambda b: b.bottom)
rc_x = p_left - 5.5 - rc_w / 2
rc_y = rail_vdd[1] - 0.2 - low.center().y
kit.place(top, rc, rc_x, rc_y)
box(top, "Metal1", rc_x + high.left, rc_y + high.bottom, rc_x + high.right, rc_y + high.top + 1.3)
stub("vc3", rc_x + rc_w / 2, rc_y + high.top + 0.8, "Metal1", WIDE["vc3"])
box(top, "Metal1", rc_x - 0.2, rail_vdd[0], p_right, rail_vdd[1])
tap_x = p_left - 9.0
ptap(top, tap_x - 0.5, rail_vdd[1] + 1.0, tap_x + 0.5, rc_y + rc_l)
stub("vss", tap_x, rail_vdd[1] + 1.5, "Metal1")

# the channel's vss track fed from the rail
stub("vss", 31.5, RAIL_VSS[0] + 1.0, "Metal1")


# resistor bank below the vss rail, tops in line

BANK = [  # name, PCell, w, l, segments, first end, second end
    ("xrrb", "rppd", 0.5, 24.2, 1, "vref", "vss"),
    ("xrtl", "rppd", 0.5, 44, 1, "tail_top", "ntail"),
    ("xrbt", "rppd", 2, 7.2, 1, "vb2_top", "vb2"),
    ("xrbb", "rppd", 2, 78, 1, "vb2", "vss"),
    ("xrrt", "rsil", 0.5, 364, 2, "vref_top", "vref"),
]
# xrrt is two 182 um bars in series, which LVS merges. The extra pair of heads
# adds about 18 ohm (0.4%) to it in the extracted netlist.
bank_top = RAIL_VSS[0] - 1.7
bank_bottom = bank_top - max(row[3] for row in BANK if row[-1] == "vss") - 2.2
x = 4.0
for name, kind, w, l, segments, *nets in BANK:
    params = {"w": kit.um(w), "l": kit.um(l / segments)}
    if segments > 1:
        params.update(NumberOfSegments=segments, SegmentConnection="Serial")
    device = kit.pcell(layout, kind, **params)
    # flipped, so that a folded resistor has both ends at the top
    trans = pya.DCplxTrans(1, 0, True, x - w / 2, bank_top)
    kit.place(top, device, x - w / 2, bank_top, mirror=True)
    ends = [trans * pad for pad in rects(device, "Metal1") if pad.width() < 1.5 * w]
    ends.sort(key=lambda pad: (-pad.top, pad.left))
    for side, pad, net in zip((-0.6, 0.6), ends, nets):
        xs = pad.center().x + side
        if pad.bottom > bank_top - 1.0:
            ys = pad.top + 0.42
            box(top, "Metal1", min(pad.left, xs - 0.35), pad.bottom, max(pad.right, xs + 0.35), ys + 0.35)
        elif net == "vss":
            box(top, "Metal1", pad.left, bank_bottom + 1.0, pad.right, pad.top)
            continue
        else:
            ys = pad.bottom - 0.42
            box(top, "Metal1", min(pad.left, xs - 0.35), ys - 0.35, max(pad.right, xs + 0.35), pad.top)
        stub(net, xs, ys, "Metal1")
    x += 5.0
    if name == "xrbb":
        fold_x = x - 2.6
        x -= 1.0

# taps: left and right of the straight resistors on a bottom rail, and beside the folded one
box(top, "Metal1", 0, bank_bottom - 1.0, fold_x + 0.5, bank_bottom + 1.0)
ptap(top, 0, bank_bottom - 0.5, fold_x + 0.5, bank_bottom + 0.5)
for xl in (0.0, fold_x - 0.5):
    ptap(top, xl, bank_bottom + 1.0, xl + 1.0, RAIL_VSS[0])
ptap(top, x - 0.5, bank_top - max(row[3] / row[4] for row in BANK) - 1.0, x + 0.5, RAIL_VSS[0])


# capacitors: Cb2 and the eight Cc units on a 3 x 3 grid, bottom plates in one Metal5 plane

PITCH = 72.7
cap_x, cap_top = 31.0, -29.0
units = [(row, col) for row in range(3) for col in range(3) if (row, col) != (0, 0)]
cc = kit.pcell(layout, "cmim", w="70.7u", l="70.7u")
for row, col in units:
    kit.place(top, cc, cap_x + col * PITCH, cap_top - 70.7 - row * PITCH)
for row, col in units:
    x0, y0 = cap_x + col * PITCH, cap_top - 70.7 - row * PITCH
    if (row, col + 1) in units:
        box(top, "TopMetal1", x0 + 70, y0 + 30, x0 + PITCH + 1, y0 + 40)
    if (row + 1, col) in units:
        box(top, "TopMetal1", x0 + 30, y0 - 3, x0 + 40, y0 + 1)
cb = kit.pcell(layout, "cmim", w="58u", l="58u")
kit.place(top, cb, cap_x, cap_top - 58)

plane = pya.Region(pya.DBox(cap_x - 1.0, cap_top - 3 * PITCH + 1.0, cap_x + 2 * PITCH + 71.7,
                            RAIL_VSS[1]).to_itype(layout.dbu))
islands = {"vb2": 34.0, "vb1": 106.0}
for net, xi in islands.items():
    yi = -26.0
    hole = pya.DBox(xi - 2.05, yi - 2.05, xi + 2.05, yi + 2.05)
    plane -= pya.Region(hole.to_itype(layout.dbu))
    box(top, "TopMetal1", xi - 1.05, yi + 1.05, xi + 1.05, cap_top - 1.0)
    box(top, "Metal5", xi - 1.05, yi - 1.05, xi + 1.05, yi + 1.05)
    cut_array(top, "TopVia1", xi - 1.05, yi - 1.05, xi + 1.05, yi + 1.05, 0.42, 0.42, 0.42)
    box(top, "Metal4", xi - 1.05, yi - 1.05, xi + 1.05, yi + 1.05)
    cut_array(top, "Via4", xi - 1.05, yi - 1.05, xi + 1.05, yi + 1.05, 0.19, 0.22, 0.05)
    stub(net, xi, yi)
top.shapes(kit.layer(layout, "Metal5")).insert(plane)

# plane to the vss rail
for xs in range(44, int(n_right), 8):
    stack(top, xs, sum(RAIL_VSS) / 2, "Metal1", "Metal5", 2.0, 1.6)


# tracks and ports

for net, (x1, x2) in track_x.items():
    half = WIDE.get(net, STUB) / 2
    box(top, "Metal3", x1, track_y[net] - half, x2, track_y[net] + half)
    note(net, "Metal3", x1, track_y[net] - half, x2, track_y[net] + half)
for net in ("pd", "vb1", "vb2", "vc3"):
    kit.label(layout, top, "Metal3", net, track_x[net][0] + 0.4, track_y[net])
kit.label(layout, top, "Metal1", "vdd", p_right - 2.0, sum(rail_vdd) / 2)
kit.label(layout, top, "Metal1", "vss", 1.0, sum(RAIL_VSS) / 2)

# no two nets may meet on the routing metals
for metal in ("Metal2", "Metal3", "Metal4"):
    nets = [(net, region) for (net, m), region in routes.items() if m == metal]
    for i, (net_a, region_a) in enumerate(nets):
        for net_b, region_b in nets[i + 1:]:
            clash = region_a.sized(150) & region_b.sized(150)
            if not clash.is_empty():
                raise RuntimeError("%s: %s meets %s at %s" % (metal, net_a, net_b, clash.bbox().to_dtype(layout.dbu)))

kit.write(layout)
