# lna_core layout from the kit's PCells
import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit

layout, top = kit.new_layout("lna_core")
cells = {}


def device(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = kit.pcell(layout, name, **params)
    return cells[key]


def box(metal, x1, y1, x2, y2):
    kit.rect(layout, top, metal, x1, y1, x2, y2)


def stack(bottom, upper, x1, y1, x2, y2):
    kit.via_box(layout, top, bottom, upper, x1, y1, x2, y2)


def cuts(cut, x1, y1, x2, y2):
    size, space = {"TopVia2": (0.9, 1.1), "Via4": (0.19, 0.29)}[cut]
    kit.cut_array(layout, top, cut, size, space, x1, y1, x2, y2)


def pads(cell, metal="Metal1"):
    """Terminal pads of a two-terminal PCell, lowest first."""
    region = kit.region(layout, cell, metal).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda b: b.bottom)


class Hbt:
    """One npn13G2 and its strips: emitter (Metal2) in the middle, collector above, base below."""

    def __init__(self, name, nx, x, y):
        self.name, self.nx, self.x, self.y = name, nx, x, y
        kit.place(top, device("npn13G2", Nx=nx), x, y)
        span = 1.85 * (nx - 1)
        self.left, self.right = x - 0.925, x + span + 0.925
        self.base_left, self.base_right = x - 0.975, x + span + 0.975
        self.centre = x + span / 2
        self.box_left, self.box_right = x - 3.35, x + span + 3.35


def hbt_row(names, y, left, gap):
    row, x = [], left
    for name, nx in names:
        row.append(Hbt(name, nx, x + 3.35, y))
        x = row[-1].box_right + gap
    return row


# floorplan (um)
YA = 4.0                  # bottom of the rsil array
T = YA + 143.0            # its top
YQ1, YQ2 = 48.0, 66.0     # Q1 and Q2 rows
E1_BUS = (YQ1 - 2.5, YQ1 + 6.0)
TOP = 151.0
GAP = 1.6
LEFT = -154.0             # left edge, past the supply decoupling
VRF = (121.5, 141.5)      # vrf strap

# Q1 row, replica at its centre
q1 = [("xq1" + c, 3) for c in "abcdefghij"]
row1 = hbt_row(q1[:5] + [("xq3a", 1), ("xq4", 2), ("xq3b", 1)] + q1[5:], YQ1, 40.0, GAP)
by_name = {q.name: q for q in row1}
q1s = [q for q in row1 if q.name.startswith("xq1")]
q3a, q4, q3b = by_name["xq3a"], by_name["xq4"], by_name["xq3b"]
xc = (row1[0].box_left + row1[-1].box_right) / 2
row_left, row_right = row1[0].box_left, row1[-1].box_right

# Q2 row of Q2, Rb2 and Cb2 units
UNIT = 48.75
q2_left = xc - (3 * UNIT + 2.0) / 2
row2 = [Hbt("xq2" + c, 10, q2_left + 3.35 + i * (UNIT + 1.0), YQ2) for i, c in enumerate("abc")]

# Q1 terminals
for q in q1s:
    box("Metal1", q.left, YQ1 + 1.02, q.right, YQ1 + 3.2)
    stack("Metal1", "Metal3", q.left, YQ1 + 1.5, q.right, YQ1 + 3.2)
    box("Metal1", q.base_left, YQ1 - 3.2, q.base_right, YQ1 - 1.02)
    stack("Metal1", "Metal4", q.base_left, YQ1 - 3.2, q.base_right, YQ1 - 1.5)
    stack("Metal2", "Metal5", q.left, YQ1 - 0.785, q.right, YQ1 + 0.77)
    stack("Metal5", "TopMetal2", q.left, YQ1 - 1.2, q.right, YQ1 + 1.2)

# b1 bus under the row
box("Metal4", row_left, YQ1 - 8.0, row_right, YQ1 - 1.5)

# replica wiring
for q in (q3a, q3b):
    box("Metal1", q.left, YQ1 + 1.01, q.right, YQ1 + 3.2)
    stack("Metal1", "Metal2", q.left, YQ1 + 1.5, q.right, YQ1 + 3.2)
    box("Metal1", q.base_left, YQ1 - 3.2, q.base_right, YQ1 - 1.02)
    stack("Metal1", "Metal2", q.base_left, YQ1 - 3.2, q.base_right, YQ1 - 1.5)
    stack("Metal2", "Metal3", q.left, YQ1 - 0.785, q.right, YQ1 + 0.77)
box("Metal2", q3a.left, YQ1 + 1.5, q3b.right, YQ1 + 3.2)
box("Metal2", q4.left, YQ1 + 0.77, q4.right, YQ1 + 1.5)
box("Metal2", q3a.base_left, YQ1 - 3.2, q3b.base_right, YQ1 - 1.5)

VC3 = (q4.x - 0.2, q4.x + 2.05)
box("Metal1", VC3[0], YQ1 + 1.02, VC3[1], YQ1 + 7.6)
stack("Metal1", "Metal4", VC3[0], YQ1 + 5.9, VC3[1], YQ1 + 7.6)
box("Metal4", LEFT, YQ1 + 6.2, VC3[1], YQ1 + 7.2)

VB2 = (q4.x - 0.5, q4.x + 2.35)
box("Metal1", VB2[0], 35.5, VB2[1], YQ1 - 1.02)
stack("Metal1", "Metal2", VB2[0], 35.5, VB2[1], 36.1)
box("Metal2", 26.0, 35.5, VB2[1], 36.1)

# e2 plate, open around the vc3 stack
e2 = pya.Region(pya.DBox(row2[0].left, YQ1 + 1.5, q1s[-1].right, YQ2 - 5.0).to_itype(layout.dbu))
e2 -= pya.Region(pya.DBox(VC3[0] - 0.6, YQ1 + 5.3, VC3[1] + 0.6, YQ1 + 8.2).to_itype(layout.dbu))
top.shapes(kit.layer(layout, "Metal3")).insert(e2)

# Q2 units
rb2 = device("rsil", w="2u", l="7.32u")
cb2 = device("cmim", w="20.8u", l="20.8u")
STRAP = (YQ2 - 1.6, YQ2 - 1.02)
LEAD = (YQ2 - 4.0, YQ2 - 1.3)
q2_leads = []
for q in row2:
    stack("Metal2", "Metal3", q.left, YQ2 - 0.785, q.right, YQ2 + 0.77)
    box("Metal3", q.left, YQ2 - 5.0, q.right, YQ2 + 0.77)
    box("Metal1", q.left, YQ2 + 1.02, q.right, YQ2 + 3.9)
    stack("Metal1", "TopMetal2", q.left, YQ2 + 1.5, q.right, YQ2 + 3.9)
    box("TopMetal2", q.left, YQ2 + 1.5, q.right, YQ2 + 9.5)

    # base lead to Rb2 and Cb2
    rx, cx = q.x + 20.8, q.x + 24.0
    kit.place(top, rb2, rx, STRAP[0] - 7.32)
    kit.place(top, cb2, cx, YQ2 - 12.0)
    box("Metal1", q.base_left, STRAP[0], rx + 2.0, STRAP[1])
    lead_x, lead_y, via_x = q.x + 19.2, sum(LEAD) / 2, cx + 1.35
    stack("Metal1", "TopMetal2", lead_x - 1.2, LEAD[0], lead_x + 1.2, LEAD[1])
    box("TopMetal2", lead_x - 1.2, LEAD[0], via_x + 0.95, LEAD[1])
    cuts("TopVia2", via_x - 0.45, lead_y - 0.45, via_x + 0.45, lead_y + 0.45)
    strap_y, strap_w, lead_w = sum(STRAP) / 2, STRAP[1] - STRAP[0], LEAD[1] - LEAD[0]
    route = [(q.base_right, strap_y), (lead_x, strap_y), (lead_x, lead_y), (via_x, lead_y)]
    q2_leads.append((q.name, route, [("Metal1", strap_w), ("Metal1", lead_w), ("TopMetal2", lead_w)]))

    # vb2 and Cb2's ground
    box("Metal1", rx, YQ2 - 9.9, rx + 2.0, YQ2 - 8.92)
    stack("Metal1", "Metal2", rx, YQ2 - 9.9, rx + 2.0, YQ2 - 9.3)
    box("Metal5", cx + 2.0, YQ2 + 9.0, cx + 18.0, YQ2 + 11.4)
    stack("Metal1", "Metal5", cx + 2.0, YQ2 + 9.6, cx + 18.0, YQ2 + 11.4)
box("Metal2", 26.0, YQ2 - 9.9, row2[-1].x + 22.8, YQ2 - 9.3)

# c2 bus and trunk
C2_BUS = (YQ2 + 9.5, YQ2 + 18.0)
TRUNK = (xc - 12.0, xc + 12.0)
box("TopMetal2", row2[0].left, C2_BUS[0], row2[-1].right, C2_BUS[1])
box("TopMetal2", TRUNK[0], C2_BUS[1], TRUNK[1], TOP)

# substrate ties
RAIL = (29.0, 31.0)
RIGHT_RAIL = (row_right + 1.4, row_right + 3.4)


def ties(x1, x2, y):
    kit.place(top, device("ptap1", w=kit.um(round(x2 - x1, 3)), l="1u"), x1, y)
    box("Metal1", x1, y + 0.1, x2, y + 0.9)


ties(33.0, VB2[0] - 1.0, YQ1 - 7.0)
ties(VB2[1] + 1.0, row_right + 1.0, YQ1 - 7.0)
ties(33.0, VC3[0] - 1.0, YQ1 + 4.5)
ties(VC3[1] + 1.0, row_right + 1.0, YQ1 + 4.5)
ties(33.0, row_right + 1.0, YQ2 + 10.0)
for y in (YQ1 - 7.0, YQ1 + 4.5, YQ2 + 10.0):
    box("Metal1", RAIL[0], y + 0.1, 33.5, y + 0.9)
    box("Metal1", row_right + 0.5, y + 0.1, RIGHT_RAIL[1], y + 0.9)
box("Metal1", RAIL[0], YA - 3.2, RAIL[1], T + 3.0)
box("Metal1", RIGHT_RAIL[0], YQ1 - 7.0, RIGHT_RAIL[1], YQ2 + 11.0)

# rsil array
# Rfeed sits in the middle of the 15 Rrep units, and a dummy bar at each end is tied to vss.
PITCH = 1.2
bars = ["dummy"] + ["xrrep%d" % n for n in range(1, 9)] + ["xrfeed"] + ["xrrep%d" % n for n in range(9, 16)] + ["dummy"]
unit = device("rsil", w="0.5u", l="143u")
xs = [1.0 + k * PITCH for k in range(len(bars))]
for x in xs:
    kit.place(top, unit, x, YA)


def tab(k, y1, y2):
    box("Metal1", xs[k] + 0.02, min(y1, y2), xs[k] + 0.48, max(y1, y2))


def bridge(k, j, head, y1, y2):
    for end in (k, j):
        tab(end, head, y1 if y1 < head else y2)
    box("Metal1", xs[k] + 0.02, y1, xs[j] + 0.48, y2)


rfeed, last = bars.index("xrfeed"), len(bars) - 2
chain = [k for k in range(1, last + 1) if k != rfeed]
for n in range(len(chain) - 1):
    k, j = chain[n], chain[n + 1]
    if n % 2 == 0:
        bridge(k, j, YA, YA - 0.9, YA - 0.5)
    elif j - k == 1:
        bridge(k, j, T, T + 0.5, T + 0.9)
    else:
        for end in (k, j):
            tab(end, T, T + 0.9)
            stack("Metal1", "Metal3", xs[end] + 0.02, T + 0.45, xs[end] + 0.48, T + 0.9)
        box("Metal3", xs[k] + 0.02, T + 0.45, xs[j] + 0.48, T + 0.9)

# dummies
for k in (0, len(bars) - 1):
    for y1, y2 in ((YA - 3.2, YA - 2.7), (T + 2.5, T + 3.0)):
        tab(k, YA if y1 < YA else T, y1 if y1 < YA else y2)
        stack("Metal1", "Metal3", xs[k] + 0.02, y1, xs[k] + 0.48, y2)
for y1, y2 in ((YA - 3.2, YA - 2.7), (T + 2.5, T + 3.0)):
    box("Metal3", xs[0] + 0.02, y1, RAIL[1], y2)
    stack("Metal1", "Metal3", RAIL[0], y1, RAIL[1], y2)

# vb1
for k in (1, rfeed):
    tab(k, T, T + 2.0)
    stack("Metal1", "Metal2", xs[k] + 0.02, T + 1.5, xs[k] + 0.48, T + 2.0)
box("Metal2", xs[1] + 0.02, T + 1.5, 25.0, T + 2.0)
box("Metal2", 23.0, T - 2.5, 25.0, T + 2.0)
stack("Metal2", "Metal5", 23.0, T - 2.5, 25.0, T - 0.5)
box("Metal5", 23.0, 0.5, 25.0, T - 0.5)
stack("Metal4", "Metal5", 23.0, 0.5, 25.0, 2.5)

# b1 and b3 from the array
tab(rfeed, YA, YA - 2.4)
stack("Metal1", "Metal2", xs[rfeed] + 0.02, YA - 2.4, xs[rfeed] + 0.48, YA - 1.9)
box("Metal2", xs[rfeed] + 0.02, YA - 2.4, 46.0, YA - 1.9)
stack("Metal2", "Metal3", 44.0, YA - 2.4, 46.0, YA - 1.4)
box("Metal3", 44.0, YA - 2.4, 46.0, YQ1 - 6.5)
stack("Metal3", "Metal4", 44.0, YQ1 - 8.0, 46.0, YQ1 - 6.5)

tab(last, YA, YA - 1.6)
stack("Metal1", "Metal2", xs[last] + 0.02, YA - 1.6, xs[last] + 0.48, YA - 1.1)
box("Metal2", xs[last] + 0.02, YA - 1.6, 33.0, YA - 1.1)
box("Metal2", 32.0, YA - 1.6, 33.0, 34.1)
box("Metal2", q3b.x - 0.5, 33.5, q3b.x + 0.5, YQ1 - 3.2)

# vb2 to the left edge
box("Metal2", 26.0, 35.5, 27.5, YQ2 - 7.0)
stack("Metal2", "Metal4", 26.0, YQ2 - 8.6, 27.5, YQ2 - 7.0)
box("Metal4", LEFT, YQ2 - 8.4, 27.5, YQ2 - 7.2)

# Cin, Cex and Crep
cin_x, cin_y = 38.0, 2.0
kit.place(top, device("cmim", w="36u", l="36u"), cin_x, cin_y)
box("Metal5", cin_x, cin_y + 36.0, cin_x + 36.0, YQ1 - 5.0)
stack("Metal4", "Metal5", cin_x, YQ1 - 8.0, cin_x + 36.0, YQ1 - 5.0)
box("Metal4", cin_x, YQ1 - 8.0, row_left, YQ1 - 1.5)
IN_TM2 = (cin_x + 4.0, cin_x + 32.0)
box("TopMetal2", IN_TM2[0], 0.0, IN_TM2[1], cin_y + 10.0)
cuts("TopVia2", IN_TM2[0] + 0.5, cin_y + 0.82, IN_TM2[1] - 0.5, cin_y + 9.5)

CEX = 15.3
cex_x, cex_y = xc - 27.7, 22.0
kit.place(top, device("cmim", w=kit.um(CEX), l=kit.um(CEX)), cex_x, cex_y)
cex_island = pya.DBox(cex_x + 0.5, cex_y + CEX - 2.5, cex_x + 3.3, YQ1 - 4.7)
box("TopMetal2", cex_island.left, cex_island.bottom, cex_island.right, cex_island.top)
cuts("TopVia2", cex_x + 1.0, cex_y + CEX - 2.0, cex_x + 2.8, cex_y + CEX - 1.0)
stack("Metal4", "TopMetal2", cex_x + 0.5, YQ1 - 7.7, cex_x + 3.3, YQ1 - 4.7)
box("Metal5", cex_x + CEX, cex_y + 2.0, cex_x + CEX + 5.4, cex_y + 8.0)
stack("Metal5", "TopMetal2", cex_x + CEX + 1.8, cex_y + 2.5, cex_x + CEX + 5.4, cex_y + 7.5)

crep_x, crep_y = xc + 46.0, 6.0
kit.place(top, device("cmim", w="26u", l="26u"), crep_x, crep_y)
box("Metal5", crep_x, crep_y + 26.0, crep_x + 3.5, 35.2)
stack("Metal2", "Metal5", crep_x + 0.5, 33.2, crep_x + 3.5, 35.2)
box("Metal2", 32.0, 33.5, crep_x + 3.5, 34.1)
box("Metal4", 23.0, 0.5, crep_x + 24.0, 1.5)
stack("Metal4", "TopMetal2", crep_x + 20.0, 0.5, crep_x + 24.0, 3.5)
box("TopMetal2", crep_x + 3.5, 0.5, crep_x + 24.0, crep_y + 6.0)
cuts("TopVia2", crep_x + 4.0, crep_y + 0.82, crep_x + 23.5, crep_y + 5.5)

# e1 fan
# The plate widens at 45 degrees from the pin, so every Q1 has a straight path to it.
# It is open around Cex's b1 island.
E1_PIN = 24.0
fan = pya.DPolygon([pya.DPoint(xc - E1_PIN / 2, 0.0), pya.DPoint(xc - E1_PIN / 2 - E1_BUS[0], E1_BUS[0]),
                    pya.DPoint(xc + E1_PIN / 2 + E1_BUS[0], E1_BUS[0]), pya.DPoint(xc + E1_PIN / 2, 0.0)])
e1 = pya.Region(fan.to_itype(layout.dbu)) + pya.Region(pya.DBox(q1s[0].left, E1_BUS[0], q1s[-1].right, E1_BUS[1]).to_itype(layout.dbu))
e1 -= pya.Region(cex_island.enlarged(2.0, 2.0).to_itype(layout.dbu))
# Slots along the current keep every part of the plate under the 30 um that needs a slit (Slt.c).
for dx, bottom in ((-24.0, 16.5), (0.0, 8.0), (24.0, 16.5)):
    e1 -= pya.Region(pya.DBox(xc + dx - 1.5, bottom, xc + dx + 1.5, E1_BUS[0] - 2.5).to_itype(layout.dbu))
top.shapes(kit.layer(layout, "TopMetal2")).insert(e1.merged())

# Re3, one half under each Q3, grounded to the tie row through a Metal1 bar under Q4
re3_w, re3_l, re3_y = 2.0, 0.74, 28.0
re3 = device("rsil", w=kit.um(re3_w), l=kit.um(re3_l))
for q in (q3a, q3b):
    x = q.centre - re3_w / 2
    kit.place(top, re3, x, re3_y)
    box("Metal1", x, re3_y + re3_l, x + re3_w, re3_y + 2.5)
    stack("Metal1", "Metal3", x, re3_y + re3_l + 0.09, x + re3_w, re3_y + 2.5)
    box("Metal3", q.left, re3_y + re3_l + 0.09, q.right, YQ1 - 0.785)
    box("Metal1", x, re3_y - 1.7, x + re3_w, re3_y)
box("Metal1", q3a.centre - re3_w / 2, re3_y - 1.7, q3b.centre + re3_w / 2, re3_y - 0.7)
box("Metal1", VB2[1] + 1.5, re3_y - 1.7, VB2[1] + 2.5, YQ1 - 6.5)


def plate_cuts(cell, x, y, x1, y1, x2, y2):
    """TopVia2 from a TopMetal2 box down to the top plate of a MIM placed at (x, y)."""
    plate = kit.region(layout, cell, "TopMetal1").bbox().to_dtype(layout.dbu).moved(pya.DVector(x, y))
    cuts("TopVia2", max(plate.left, x1) + 0.5, max(plate.bottom, y1) + 0.5,
         min(plate.right, x2) - 0.5, min(plate.top, y2) - 0.5)


# Cdec
cdec = device("cmim", w="58u", l="58u")
cdec_x, cdec_y = 33.0, 87.0
kit.place(top, cdec, cdec_x, cdec_y)
box("Metal5", RAIL[0], 100.0, cdec_x + 0.5, 104.0)
stack("Metal1", "Metal5", RAIL[0], 100.0, RAIL[1], 104.0)

# Rdamp between the c2 trunk and vrf
rdamp = device("rppd", w="4u", l="4u")
rdamp_x, rdamp_y = TRUNK[0] - 7.0, 139.8
kit.place(top, rdamp, rdamp_x, rdamp_y)
low, high = pads(rdamp)
stack("Metal1", "TopMetal2", rdamp_x, 136.5, rdamp_x + 4.0, rdamp_y + low.top)
stack("Metal1", "TopMetal2", rdamp_x, rdamp_y + high.bottom, rdamp_x + 4.0, 146.5)
box("TopMetal2", rdamp_x, rdamp_y + high.bottom, TRUNK[0], 146.5)

# Rsup under the vdd pin, left of the rsil array
RSUP_X = (-12.0, -2.0)
rsup = device("rsil", w="10u", l="5.86u")
rsup_y = 139.0
kit.place(top, rsup, RSUP_X[0], rsup_y)
rsup_low, rsup_high = pads(rsup)
stack("Metal1", "TopMetal2", RSUP_X[0], VRF[1] - 8.0, RSUP_X[1], rsup_y + rsup_low.top)
stack("Metal1", "TopMetal2", RSUP_X[0], rsup_y + rsup_high.bottom, RSUP_X[1], TOP)

# damped decoupling units in two rows left of Rsup
# Each Rdd sits in the gap between the rows, under a TopMetal1 vss band that crosses the
# rsil array to the rail. The lower unit gets vrf through a TopMetal2 feed over the upper one.
DD = 67.0
ROW_GAP = (68.2, 82.8)
VSS_TM1 = (69.5, 81.5)
dd_cap = device("cmim", w=kit.um(DD), l=kit.um(DD))
dd_res = device("rsil", w="4u", l="5.57u")
res_low, res_high = pads(dd_res)
upper = [(-81.6, ROW_GAP[1] + 0.6), (-152.8, ROW_GAP[1] + 0.6)]
lower = (-81.6, 0.6)
feed = (lower[0] + DD / 2 - 10.0, lower[0] + DD / 2 + 10.0)
for x, y in upper:
    kit.place(top, dd_cap, x, y)
    rx, ry = x + DD - 8.0, 74.5
    kit.place(top, dd_res, rx, ry)
    stack("Metal1", "Metal5", rx, ry + res_high.bottom, rx + 4.0, ROW_GAP[1] + 0.4)
    stack("Metal1", "TopMetal1", rx, VSS_TM1[0] + 0.5, rx + 4.0, ry + res_low.top)

x, y = lower
kit.place(top, dd_cap, x, y)
rx, ry = x + DD - 16.0, 72.0
kit.place(top, dd_res, rx, ry)
stack("Metal1", "Metal5", rx, ROW_GAP[0] - 0.4, rx + 4.0, ry + res_low.top)
stack("Metal1", "TopMetal1", rx, ry + res_high.bottom, rx + 4.0, VSS_TM1[1] - 0.5)
feed_bottom = y + 4.4
box("TopMetal2", feed[0], feed_bottom, feed[1], VRF[0])
plate_cuts(dd_cap, x, y, feed[0], feed_bottom, feed[1], y + DD)

box("TopMetal1", upper[1][0] + DD - 8.5, VSS_TM1[0], RAIL[1] + 0.4, VSS_TM1[1])
stack("Metal1", "TopMetal1", 25.5, VSS_TM1[0], RAIL[1] + 0.4, VSS_TM1[1])

# vrf strap from the units over Cdec to Rdamp, vrf pin above Cdec's middle
# TopMetal2 stays under 30 um wide here, so it needs no slits (Slt.c).
box("TopMetal2", upper[1][0], VRF[0], rdamp_x + 4.0, VRF[1])
for x, y in upper:
    plate_cuts(dd_cap, x, y, x, VRF[0], x + DD, VRF[1])
plate_cuts(cdec, cdec_x, cdec_y, cdec_x, VRF[0], cdec_x + 58.0, VRF[1])
VRF_TM2 = (cdec_x + 24.0, cdec_x + 34.0)
box("TopMetal2", VRF_TM2[0], VRF[1], VRF_TM2[1], TOP)

# Cout at the c2 pin
COUT = 14.0
cout_x, cout_y = TRUNK[1] + 5.0, 133.0
kit.place(top, device("cmim", w=kit.um(COUT), l=kit.um(COUT)), cout_x, cout_y)
box("TopMetal2", TRUNK[1], cout_y + 0.5, cout_x + COUT - 0.575, cout_y + COUT - 0.5)
cuts("TopVia2", cout_x + 0.825, cout_y + 1.0, cout_x + COUT - 1.075, cout_y + COUT - 1.0)
OUT_TM2 = (cout_x + 18.0, cout_x + 22.0)
box("Metal5", cout_x + COUT, cout_y + 4.0, OUT_TM2[1], cout_y + 11.0)
stack("Metal5", "TopMetal2", OUT_TM2[0], cout_y + 4.0, OUT_TM2[1], cout_y + 11.0)
box("TopMetal2", OUT_TM2[0], cout_y + 4.0, OUT_TM2[1], TOP)

# ports
ports = [
    ("in", "TopMetal2", sum(IN_TM2) / 2, 1.0),
    ("e1", "TopMetal2", xc, 1.0),
    ("c2", "TopMetal2", xc, TOP - 1.0),
    ("out", "TopMetal2", sum(OUT_TM2) / 2, TOP - 1.0),
    ("vdd", "TopMetal2", sum(RSUP_X) / 2, TOP - 1.0),
    ("vrf", "TopMetal2", sum(VRF_TM2) / 2, TOP - 1.0),
    ("vb1", "Metal2", xs[1] + 1.0, T + 1.75),
    ("vb2", "Metal4", LEFT + 1.0, YQ2 - 7.8),
    ("vc3", "Metal4", LEFT + 1.0, YQ1 + 6.7),
    ("vss", "Metal1", sum(RAIL) / 2, YQ2),
]
for name, metal, x, y in ports:
    kit.label(layout, top, metal, name, x, y)

# leads the extraction cannot see
# Sheet resistance and thickness are the kit's typical ITF values.
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
         "TopMetal1": 0.018, "TopMetal2": 0.011}
THICK = {"Metal1": 0.42, "Metal2": 0.49, "Metal3": 0.49, "Metal4": 0.49, "Metal5": 0.49,
         "TopMetal1": 2.0, "TopMetal2": 3.0}


def lead(name, points, widths):
    """Length, narrowest width, inductance (pH) and resistance of a drawn route.

    Each straight piece gets Grover's L = 0.2 nH/mm l (ln(2 l / (w + t)) + 0.5), without mutual terms,
    and a piece too short for the formula (l under about w + t) counts as nothing."""
    length = inductance = resistance = 0.0
    for (x1, y1), (x2, y2), (metal, width) in zip(points, points[1:], widths):
        piece = math.hypot(x2 - x1, y2 - y1)
        if piece == 0:
            continue
        length += piece
        grover = 0.2 * piece * (math.log(2 * piece / (width + THICK[metal])) + 0.5)
        inductance += max(grover, 0.0)
        resistance += SHEET[metal] * piece / width
    return name, length, min(w for _, w in widths), inductance, resistance


c2_y, bus_w, trunk_w = sum(C2_BUS) / 2, C2_BUS[1] - C2_BUS[0], TRUNK[1] - TRUNK[0]
vrf_x, vdd_x = sum(VRF_TM2) / 2, sum(RSUP_X) / 2
e1_paths = [lead("e1 to " + q.name, [(xc, 0.0), (q.centre, YQ1)], [("TopMetal2", E1_PIN)]) for q in q1s]
e1_mean = ("e1 mean",) + tuple(sum(path[k] for path in e1_paths) / len(e1_paths) for k in (1, 2, 3, 4))
table = [
    e1_paths[0], e1_paths[4], e1_mean,
    lead("c2 to " + row2[0].name, [(xc, TOP), (xc, c2_y), (row2[0].centre, c2_y), (row2[0].centre, YQ2 + 2.7)],
         [("TopMetal2", trunk_w), ("TopMetal2", bus_w), ("TopMetal2", row2[0].right - row2[0].left)]),
    lead("in to Cin", [(sum(IN_TM2) / 2, 0.0), (sum(IN_TM2) / 2, cin_y + 5.0)], [("TopMetal2", IN_TM2[1] - IN_TM2[0])]),
    lead("out to Cout", [(sum(OUT_TM2) / 2, TOP), (sum(OUT_TM2) / 2, cout_y + COUT / 2)], [("TopMetal2", OUT_TM2[1] - OUT_TM2[0])]),
    lead("vrf to Cdec", [(vrf_x, TOP), (vrf_x, VRF[1]), (vrf_x, sum(VRF) / 2)],
         [("TopMetal2", VRF_TM2[1] - VRF_TM2[0]), ("TopMetal2", VRF[1] - VRF[0])]),
    lead("vdd to Rsup", [(vdd_x, TOP), (vdd_x, rsup_y + rsup_high.center().y)], [("TopMetal2", RSUP_X[1] - RSUP_X[0])]),
] + [lead(name + " base", route, widths) for name, route, widths in q2_leads]

print("%-14s %9s %9s %9s %9s" % ("lead", "l (um)", "w (um)", "L (pH)", "R (ohm)"))
for name, length, width, inductance, resistance in table:
    print("%-14s %9.1f %9.2f %9.1f %9.3f" % (name, length, width, inductance, resistance))

MAX_BASE_LEAD = 20.0
long_leads = [row[0] for row in table if row[0].endswith(" base") and row[1] > MAX_BASE_LEAD]
if long_leads:
    print("Q2 base leads over %g um: %s" % (MAX_BASE_LEAD, ", ".join(long_leads)), file=sys.stderr)
    sys.exit(1)

gds = kit.write(layout)

# the same table beside the GDS, for the lead stability run
with open(os.path.splitext(gds)[0] + ".leads", "w") as leads:
    leads.write("# lead, length um, width um, inductance pH, resistance ohm\n")
    for row in table:
        leads.write("%s\t%.2f\t%.2f\t%.2f\t%.4f\n" % row)
