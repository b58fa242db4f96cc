# gonlock core layout
import os
import pya

# Device sizes
PAIR_NX, INJ_NX = 4, 6         # npn13G2 emitters of the pair and of the injector
CC = "6u"                      # pair base coupling MIM, w = l
RB = ("0.5u", "4u")            # pair base resistors, w, l
CVB = "10u"                    # vbase bypass MIM
CIN, CSH = "2.9u", "3u"        # injector input divider MIMs
RINJ = ("1u", "3.5u")          # injector base feed
CFIX = "7.1u"                  # fixed tank MIM, one to vss on each side
CFIX_SLOT = 8.45               # height kept for the fixed MIMs, so a re-size moves nothing else
RQ = ("2u", "3u")              # tank shunt
BANK = {                       # plate, switch w, switch fingers, pull w, gate MIM
    0: ("4.1u", "8u", 1, "2u", "9u"),
    1: ("5.8u", "16u", 3, "4u", "12.7u"),
    2: ("8.2u", "32u", 5, "8u", "18u"),
}
GATE_L = "0.13u"               # switch and pull length
RPLATE_L = "0.96u"             # plate bias resistor length, the PCell's shortest
RPLATE_W = {0: "0.75u", 1: "1u", 2: "1.5u"}   # plate bias resistor width of each bit, 2.1 to 1.0 kohm
RGATE = ("0.5u", "0.96u")      # bank gate feed, the PCell's shortest
CVL = "14u"                    # bypass MIM of the pulls' rail vlow
CV = "2u"                      # varactor coupling MIM
VAR = ("1u", "0.5u")           # varactor pmos w, l
RVAR = ("0.5u", "8u")          # varactor gate bias

# Floorplan

QX, QY = 3.7, -10.0            # origin of Q2 (Q1 is its mirror image)
ROWS = (2, 1, 0)               # bank bits from the top
PLATE_X = 7.0                  # |x| of a bank plate's inner edge
GATE_BUS = {2: -5.5, 1: -4.9, 0: -4.3}   # x of each bit's gate line (Metal3)
RES_PITCH = 1.4                # between a plate resistor and its return to the plate
OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "gonlock_core.gds")

L = {"GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
     "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
     "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = [("Via1", 0.19, 0.29, 0.05), ("Via2", 0.19, 0.29, 0.05), ("Via3", 0.19, 0.29, 0.05),
        ("Via4", 0.19, 0.29, 0.05), ("TopVia1", 0.42, 0.42, 0.42), ("TopVia2", 0.9, 1.06, 0.5)]

ly = pya.Layout()
ly.technology_name = "sg13g2"
top = ly.create_cell("gonlock_core")


def snap(v):
    return round(v / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    (x1, x2), (y1, y2) = sorted((x1, x2)), sorted((y1, y2))
    top.shapes(ly.layer(*L[layer])).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


# Fill a box with vias
def vias(name, size, space, x1, y1, x2, y2):
    counts = [int((span - size + 1e-6) // (size + space) + 1) for span in (x2 - x1, y2 - y1)]
    if min(counts) < 1:
        raise ValueError(f"no room for {name} in ({x1}, {y1}; {x2}, {y2})")
    x0 = (x1 + x2 - (counts[0] * size + (counts[0] - 1) * space)) / 2
    y0 = (y1 + y2 - (counts[1] * size + (counts[1] - 1) * space)) / 2
    for i in range(counts[0]):
        for j in range(counts[1]):
            x, y = snap(x0 + i * (size + space)), snap(y0 + j * (size + space))
            box(name, x, y, x + size, y + size)


# Stack metals lo..hi on one box
def stack(x1, y1, x2, y2, lo, hi):
    (x1, x2), (y1, y2) = sorted((x1, x2)), sorted((y1, y2))
    for level in range(lo, hi + 1):
        box(METALS[level - 1], x1, y1, x2, y2)
    for level in range(lo, hi):
        name, size, space, enclosure = VIAS[level - 1]
        vias(name, size, space, x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure)


def label(layer, text, x, y):
    top.shapes(ly.layer(L[layer][0], 25)).insert(pya.DText(text, snap(x), snap(y)))


def device(name, **params):
    cell = ly.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"the kit's PCell {name} is not loaded; run with KLAYOUT_PATH set to the kit's klayout folder")
    return cell


# Place a PCell, optionally mirrored
def place(cell, x, y, mirror=False, rotate=0):
    trans = pya.DCplxTrans(1, 180 + rotate, True, x, y) if mirror else pya.DCplxTrans(1, rotate, False, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def shapes(cell, layer, datatype=0):
    return sorted((s.dbbox() for s in cell.shapes(ly.layer(layer, datatype)).each()), key=lambda b: (b.left, b.bottom))


def um(text):
    return float(text.rstrip("u"))


# Draw a cmim from its MIM corner, return its TopMetal1 box
def mim(w, x, y, mirror=False):
    cell = device("cmim", w=w, l=w)
    place(cell, x, y, mirror)
    t = cell.dbbox_per_layer(ly.layer(*L["TopMetal1"]))
    return (x - t.right, y + t.bottom, x - t.left, y + t.top) if mirror else (x + t.left, y + t.bottom, x + t.right, y + t.top)


# Take a top plate past the bottom plate down to metal lo
def top_tap(plate, x, y_edge, down, lo):
    sign = -1 if down else 1
    y1, y2 = sorted((y_edge + sign * 0.3, y_edge + sign * 1.02))  # Metal5 island, 0.3 clear of the bottom plate
    box("TopMetal1", x - 0.82, y_edge + sign * 1.44, x + 0.82, plate[1] + 1.0 if down else plate[3] - 1.0)
    box("TopVia1", x - 0.21, (y1 + y2) / 2 - 0.21, x + 0.21, (y1 + y2) / 2 + 0.21)
    stack(x - 0.31, y1, x + 0.31, y2, lo, 5)
    return (y1 + y2) / 2


# Join a top plate to TopMetal2
def plate_vias(plate):
    vias("TopVia2", 0.9, 1.06, plate[0] + 0.5, plate[1] + 0.5, plate[2] - 0.5, plate[3] - 0.5)


# Place the pair
npn = device("npn13G2", Nx=PAIR_NX)
coll, base = (b.moved(pya.DVector(QX, QY)) for b in sorted(shapes(npn, 8, 2), key=lambda b: -b.bottom))
emit = shapes(npn, 10)[0].moved(pya.DVector(QX, QY))
ring = npn.dbbox().moved(pya.DVector(QX, QY))
place(npn, QX, QY)
place(npn, -QX, QY, mirror=True)
LINE = {-1: base.bottom - 0.74, 1: base.bottom - 1.34}   # bp (from Q1) and bn (from Q2) crossing lines, Metal3
for s in (-1, 1):
    stack(s * coll.left, coll.bottom, s * coll.right, coll.top, 1, 3)
    stack(s * coll.left, coll.bottom, s * coll.right, -3.0, 3, 6)
    stack(s * coll.left, coll.bottom, s * coll.right, 0.0, 6, 7)
    for bx in (2.5, 5.0):
        x = s * (QX + bx)
        box("Metal1", x - 0.145, base.bottom, x + 0.145, base.top)
        vias("Via1", 0.19, 0.29, x - 0.095, base.bottom + 0.025, x + 0.095, base.top - 0.025)
        box("Metal2", x - 0.145, LINE[s] - 0.15, x + 0.145, base.top - 0.02)
        vias("Via2", 0.19, 0.29, x - 0.095, LINE[s] - 0.095, x + 0.095, LINE[s] + 0.095)
label("TopMetal2", "tankp", -(coll.left + coll.right) / 2, -1.0)
label("TopMetal2", "tankn", (coll.left + coll.right) / 2, -1.0)

# Draw the tank shunt
rq = device("rppd", w=RQ[0], l=RQ[1], b=0)
YR = ring.top + 1.2
place(rq, um(RQ[1]) / 2, YR, rotate=90)
for s in (-1, 1):
    box("Metal1", s * (um(RQ[1]) / 2 + 0.13), YR + 0.02, s * (coll.left + 0.8), YR + um(RQ[0]) - 0.02)
    stack(s * coll.left, YR + 0.2, s * (coll.left + 0.8), YR + um(RQ[0]) - 0.2, 1, 3)

# Cross-couple the bases
cc = um(CC)
for s in (-1, 1):
    plate = mim(CC, s * (ring.right + 1.0), QY + 3.6 - cc, mirror=s < 0)
    stack(s * (ring.right + 0.45), LINE[-s] - 0.15, s * (ring.right + 0.95), LINE[-s] + 0.15, 3, 5)
    plate_vias(plate)
    box("TopMetal2", s * coll.left, plate[1], plate[2] if s > 0 else plate[0], plate[3])
for s in (-1, 1):
    box("Metal3", s * 9.0, LINE[s] - 0.15, -s * (ring.right + 0.95), LINE[s] + 0.15)

# Place the injector under node p
q3 = device("npn13G2", Nx=INJ_NX)
q3e = shapes(q3, 10)[0]
Q3Y = ring.bottom - q3.dbbox().top - 0.49
q3x = -(q3e.left + q3e.right) / 2                 # emitters centred on the axis
q3c, q3b = (b.moved(pya.DVector(q3x, Q3Y)) for b in sorted(shapes(q3, 8, 2), key=lambda b: -b.bottom))
q3e = q3e.moved(pya.DVector(q3x, Q3Y))
place(q3, q3x, Q3Y)
box("Metal2", -emit.left, emit.bottom, emit.left, emit.top)   # node p
box("Metal2", -0.5, q3c.bottom + 0.05, 0.5, emit.bottom)
box("Metal2", q3c.left, q3c.bottom + 0.05, q3c.right, q3c.top)
vias("Via1", 0.19, 0.29, q3c.left + 0.05, q3c.bottom + 0.105, q3c.right - 0.05, q3c.top - 0.105)
stack(q3e.left, q3e.bottom, q3e.right, q3e.top, 2, 5)         # emitter up to the vss bar on Metal5
YB3, YVB = Q3Y - 4.0, Q3Y - 1.9                               # b3 and vbase lines (Metal3)
for x in (-3.0, 3.0):
    box("Metal1", x - 0.145, q3b.bottom, x + 0.145, q3b.top)
    vias("Via1", 0.19, 0.29, x - 0.095, q3b.bottom + 0.025, x + 0.095, q3b.top - 0.025)
    box("Metal2", x - 0.145, YB3 - 0.15, x + 0.145, q3b.top - 0.02)
    vias("Via2", 0.19, 0.29, x - 0.095, YB3 - 0.095, x + 0.095, YB3 + 0.095)

# Bias the pair bases
rb = device("rppd", w=RB[0], l=RB[1], b=0)
rbl = um(RB[1])
for s in (-1, 1):
    x = s * 8.85
    place(rb, x - um(RB[0]) / 2, Q3Y - 0.9)
    stack(x - 0.23, YVB - 0.15, x + 0.23, Q3Y - 1.03, 1, 3)
    stack(x - 0.23, Q3Y - 0.9 + rbl + 0.08, x + 0.23, Q3Y - 0.9 + rbl + 0.48, 1, 4)
    box("Metal4", x - 0.15, Q3Y - 0.9 + rbl, x + 0.15, LINE[s])
    stack(x - 0.15, LINE[s] - 0.15, x + 0.15, LINE[s] + 0.15, 3, 4)
box("Metal3", -9.08, YVB - 0.15, 9.08, YVB + 0.15)
label("Metal3", "vbase", 0.0, YVB)

# Draw the fixed tank MIMs
cf = um(CFIX)
slot = max(cf, CFIX_SLOT)
cfix_top = QY + 3.6 - cc - 1.5
for s in (-1, 1):
    plate = mim(CFIX, s * 10.3, cfix_top - cf, mirror=s < 0)
    plate_vias(plate)
    box("TopMetal2", s * 10.0, plate[1], plate[2] if s > 0 else plate[0], plate[3])
box("Metal5", -9.8, q3e.bottom, 9.8, q3e.top)
cfix_low = min(cfix_top - slot - 0.6, q3e.bottom)   # lowest edge of the fixed MIMs' bottom plates

# Bypass vbase
cvb = um(CVB)
xvb = ring.right + 1.0 + cc + 1.6                 # clear of the coupling MIM's bottom plate (bn)
ycvb = QY + 3.6 - cvb
plate = mim(CVB, xvb, ycvb)
box("Metal5", 10.3 + cf, ycvb - 0.5, xvb, cfix_top + 0.3)
y = top_tap(plate, xvb + cvb / 2, ycvb - 0.6, True, 3)
box("Metal3", xvb + cvb / 2 - 0.15, YVB, xvb + cvb / 2 + 0.15, y)
box("Metal3", -9.08, YVB - 0.15, xvb + cvb / 2 + 0.15, YVB + 0.15)
label("Metal3", "vbase", 0.0, YVB)

# Draw the input divider
cin, csh = um(CIN), um(CSH)
xsh = -10.3 - cf - 1.15 - csh                     # bottom plates overlap the fixed MIM's
plate = mim(CSH, xsh, cfix_top - slot)
y = top_tap(plate, xsh + csh / 2, cfix_top - slot - 0.6, True, 3)
box("Metal3", xsh + csh / 2 - 0.15, y, xsh + csh / 2 + 0.15, YB3)
xin, yin = xsh - 0.25, cfix_top - slot + csh + 1.5
plate = mim(CIN, xin, yin)
box("TopMetal1", xin - 3.2, yin + cin / 2 - 0.9, plate[0] + 1.0, yin + cin / 2 + 0.9)
label("TopMetal1", "rfin", xin - 2.7, yin + cin / 2)
stack(xin - 0.55, yin + cin / 2 - 0.25, xin - 0.05, yin + cin / 2 + 0.25, 3, 5)
box("Metal3", xin - 0.45, YB3, xin - 0.15, yin + cin / 2)

# Feed the injector base
rinj = device("rppd", w=RINJ[0], l=RINJ[1], b=0)
xr, yr = xin - 2.2, YB3 + 0.28
place(rinj, xr, yr)
stack(xr + 0.02, yr - 0.43, xr + um(RINJ[0]) - 0.02, yr - 0.13, 1, 3)
label("Metal1", "vtail", xr + um(RINJ[0]) / 2, yr + um(RINJ[1]) + 0.28)
box("Metal3", xr, YB3 - 0.15, 3.15, YB3 + 0.15)

# Draw the bank rows
# The switch's even strips are platep, joined below it, and its odd strips platen, joined
# above it. Its gates and the pulls' share one poly bar.
tap = device("ptap1")
wmax = max(um(BANK[bit][0]) for bit in ROWS)
top_edge = min(YB3 - 0.15, cfix_low) - 0.6
rows = {}
y = top_edge
for bit in ROWS:
    wplate, wswitch, fingers, wpull, _ = BANK[bit]
    sw = device("nmos", w=wswitch, l=GATE_L, ng=fingers)
    pull = device("nmos", w=wpull, l=GATE_L, ng=1)
    strips = [b.left for b in shapes(sw, 8) if b.height() > 0.5]
    hf = sw.dbbox_per_layer(ly.layer(*L["Metal1"])).height()
    pw, w = um(wpull), um(wplate)
    sx = -sw.dbbox().width() / 2
    low = min(-hf / 2 - 0.8, hf / 2 - pw) - 0.7   # pulls' rail (vlow) bar, from the row centre
    tap_y = low - 1.05                            # substrate tap, under it
    yc = y - max(hf / 2 + 0.85, w / 2 + 0.6)
    y = yc - max(0.05 - tap_y, w / 2 + 0.6) - 0.6
    rows[bit] = (yc, hf, low, tap_y)
    place(sw, sx, yc - hf / 2)
    for k, x in enumerate(strips):
        x += sx
        box("Metal1", x, yc - hf / 2 - 0.8, x + 0.16, yc - hf / 2) if k % 2 == 0 else box("Metal1", x, yc + hf / 2, x + 0.16, yc + hf / 2 + 0.8)
    place(pull, -2.8, yc + hf / 2 - pw)           # pull of platep, drain strip on its right
    place(pull, 2.8, yc + hf / 2 - pw, mirror=True)
    box("Metal1", -2.22, yc - hf / 2 - 0.8, -2.06, yc + hf / 2 - pw)
    box("Metal1", 2.06, yc + hf / 2, 2.22, yc + hf / 2 + 0.8)
    box("Metal1", -2.22, yc - hf / 2 - 0.8, sx + strips[-2] + 0.16, yc - hf / 2 - 0.5)
    box("Metal1", sx + strips[1], yc + hf / 2 + 0.5, 2.22, yc + hf / 2 + 0.8)
    for s in (-1, 1):
        box("Metal1", s * 2.57, yc + low, s * 2.73, yc + hf / 2 - pw)
        stack(s * 1.26, yc + low - 0.05, s * 1.74, yc + low + 0.35, 1, 4)
    box("Metal1", -2.73, yc + low, 2.73, yc + low + 0.3)
    place(tap, -0.39, yc + tap_y)
    stack(-0.2, yc + tap_y + 0.19, 0.2, yc + tap_y + 0.59, 1, 2)
    g = yc + hf / 2                               # gates: one poly bar, contacted at its left end
    box("GatPoly", -3.9, g + 0.13, 2.6, g + 0.33)
    box("GatPoly", -3.95, g + 0.08, -3.65, g + 0.38)
    box("Cont", -3.88, g + 0.15, -3.72, g + 0.31)
    stack(-4.0, g + 0.03, -3.6, g + 0.43, 1, 3)
    box("Metal3", GATE_BUS[bit] - 0.15, g + 0.03, -3.6, g + 0.43)

    # Wire the plates
    for s, yw in ((-1, yc - hf / 2 - 0.65), (1, yc + hf / 2 + 0.65)):
        stack(s * 1.8, yw - 0.15, s * 2.2, yw + 0.15, 1, 2)
        box("Metal2", s * 1.8, yw - 0.2, s * (PLATE_X - 0.3), yw + 0.2)
        box("Metal2", s * (PLATE_X - 0.9), yw, s * (PLATE_X - 0.3), yc)
        stack(s * (PLATE_X - 0.9), yc - 0.3, s * (PLATE_X - 0.3), yc + 0.3, 2, 5)
        plate = mim(wplate, s * PLATE_X, yc - w / 2, mirror=s < 0)
        plate_vias(plate)
        rx = PLATE_X + wmax + 1.45 + 2 * RES_PITCH * bit   # out to the bit's plate resistor
        box("Metal5", s * (PLATE_X + w + 0.6), yc - 0.3, s * (rx + 0.25), yc + 0.3)
        stack(s * rx - 0.15, yc - 0.15, s * rx + 0.15, yc + 0.15, 4, 5)
bank_low = y + 0.6
first = rows[ROWS[0]]
label("Metal2", "vss", 0.0, first[0] + first[3] + 0.39)
label("Metal4", "vlow", 0.0, first[0] + first[2] + 0.15)
box("Metal2", -0.2, bank_low, 0.2, q3e.bottom + 0.1)

# Draw the varactor
yv = bank_low - 3.2
xv = PLATE_X + 2.05
pm = device("pmos", w=VAR[0], l=VAR[1], ng=1)
rv = device("rhigh", w=RVAR[0], l=RVAR[1], b=0)
rvl = um(RVAR[1])
place(pm, -1.6, yv - 0.5)
place(pm, 1.6, yv - 0.5, mirror=True)
box("NWell", -1.91, yv - 0.81, 1.91, yv + 1.0)
place(device("ntap1", w="1u", l="1u"), -0.5, yv + 1.1)
box("Metal1", -1.53, yv + 0.5, 1.53, yv + 1.15)
label("Metal1", "vfine", 0.0, yv + 1.6)
for s in (-1, 1):
    mim(CV, s * (xv - um(CV) / 2), yv - um(CV) / 2, mirror=s < 0)
    box("TopMetal1", s * xv - 0.95, yv - 0.95, s * xv + 0.95, yv + 0.95)
    box("TopVia2", s * xv - 0.45, yv - 0.45, s * xv + 0.45, yv + 0.45)
    gx = s * 1.01                                 # gate contact under the channel
    box("GatPoly", gx - 0.15, yv - 1.12, gx + 0.15, yv - 0.6)
    box("Cont", gx - 0.08, yv - 1.05, gx + 0.08, yv - 0.89)
    box("Metal1", gx - 0.2, yv - 1.25, gx + 0.2, yv - 0.85)
    box("Metal1", gx, yv - 1.23, s * 3.53, yv - 0.97)
    stack(s * 2.1, yv - 1.45, s * 2.5, yv - 0.85, 1, 5)
    box("Metal5", s * 2.1, yv - 1.45, s * (xv - um(CV) / 2 - 0.5), yv - 0.85)
    place(rv, s * 3.3 - 0.25, yv - 1.38 - rvl)
box("Metal1", -3.53, yv - 1.79 - rvl, 3.53, yv - 1.53 - rvl)
label("Metal1", "vvar", 0.0, yv - 1.66 - rvl)

# Run the tank bus
bus = PLATE_X + wmax + 0.45
for s in (-1, 1):
    box("TopMetal2", s * 10.0, QY, s * bus, top_edge)
    box("TopMetal2", s * (PLATE_X - 0.45), top_edge, s * bus, yv - 1.5)

# Bias the plates
rplate = {bit: device("rhigh", w=RPLATE_W[bit], l=RPLATE_L, b=0) for bit in ROWS}
length = um(RPLATE_L)
rtop = first[0] + 2.1
yvoff = yv - 2.25 - rvl                           # voff line, under the vvar line
for bit in ROWS:
    rx = PLATE_X + wmax + 1.45 + 2 * RES_PITCH * bit
    yc = rows[bit][0]
    for s in (-1, 1):
        xa, xb = s * rx, s * (rx + RES_PITCH)
        place(rplate[bit], xb - um(RPLATE_W[bit]) / 2, rtop - length)
        box("Metal1", xa - 0.23, rtop - length - 0.46, xa + 0.23, rtop + 0.41)
        box("Metal1", xa - 0.23 * s, rtop + 0.15, xb + 0.23 * s, rtop + 0.41)
        box("Metal4", xa - 0.15, rtop - length - 0.41, xa + 0.15, yc + 0.15)
        stack(xa - 0.23, rtop - length - 0.46, xa + 0.23, rtop - length - 0.1, 1, 4)
        box("Metal1", xb - 0.23, yvoff - 0.15, xb + 0.23, rtop - length - 0.15)
xo = PLATE_X + wmax + 1.45 + 2 * RES_PITCH * max(ROWS) + RES_PITCH + 0.23
box("Metal1", -xo, yvoff - 0.15, xo, yvoff + 0.15)
label("Metal1", "voff", 0.0, yvoff)

# Bypass vlow
h = um(CVL)
ycl = yvoff - 0.9 - h                             # bottom of the vlow MIM
plate = mim(CVL, -h / 2, ycl)
y = top_tap(plate, 0.0, ycl + h + 0.6, False, 4)
box("Metal4", -1.7, y, 1.7, first[0] + first[2] + 0.3)
stack(-0.3, ycl + h + 0.05, 0.3, ycl + h + 0.55, 2, 5)
box("Metal2", -0.2, ycl + h + 0.05, 0.2, bank_low)

# Ground the bank gates
ytop = ycl - 1.8
x = -(sum(um(BANK[bit][4]) for bit in ROWS) + 1.8 * (len(ROWS) - 1)) / 2
box("Metal5", x - 0.6, ytop - min(um(BANK[bit][4]) for bit in ROWS) - 0.6, -x + 0.6, ycl)
islands = {}
for bit in ROWS:
    g = um(BANK[bit][4])
    plate = mim(BANK[bit][4], x, ytop - g)
    islands[bit] = (x + g / 2, top_tap(plate, x + g / 2, ytop - g - 0.6, True, 4))
    x += g + 1.8
for bit, (xi, yi) in islands.items():
    bx = GATE_BUS[bit]
    box("Metal3", bx - 0.15, yi - 0.15, bx + 0.15, rows[bit][0] + rows[bit][1] / 2 + 0.43)
    stack(bx - 0.15, yi - 0.15, bx + 0.15, yi + 0.15, 3, 4)
    box("Metal4", min(bx, xi) - 0.15, yi - 0.15, max(bx, xi) + 0.15, yi + 0.15)

# Feed the bank gates
rg = device("rhigh", w=RGATE[0], l=RGATE[1], b=0)
yfeed = min(yi for _, yi in islands.values()) - 1.0
for bit, (xi, yi) in islands.items():
    place(rg, xi - 0.25, yfeed - um(RGATE[1]))
    box("Metal4", xi - 0.31, yfeed + 0.1, xi + 0.31, yi)
    stack(xi - 0.23, yfeed + 0.1, xi + 0.23, yfeed + 0.46, 1, 4)
    label("Metal1", f"code{bit}", xi, yfeed - um(RGATE[1]) - 0.28)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(os.path.normpath(OUT))
print(f"wrote {os.path.normpath(OUT)}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
