import sys

import klayout.db as db
import numpy as np

from lib.draw import RING, Draw
from lib.ladder_slice import SLICE_W, make_slice

# unit: res_high_po_2p85 (the kit's 2.85 um device), body 262.13 um = 30.0 kohm at tt;
# contact heads as the kit's generator draws them (2.08 um of poly beyond the body)
W_U, L_U, HEAD = 2.85, 262.13, 2.08
PITCH = 3.33            # 0.48 um between bodies, the generator's array spacing
RG = 1.0                # body to the ring's inner edge
TRK, TRW = 1.0, 0.5     # bus track pitch and width (met2)
CH, CHW = 1.6, 0.8      # channel track pitch and width (met3)
RMAX = 2.0              # reference path bound, ohm
SHEET = {"met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047}
VIA3 = 3.41             # ohm a cut

# placement, in pitches from the array's centre (slots -12..12, dummies at -13 and 13).
# every 2R leg has its two units at -k and +k: its centroid is the centre, so a linear
# gradient leaves each leg's resistance unchanged. the series units carry the gradient into
# the thevenin resistance behind each node, weighted 1, 1/4, 1/16 ... from the node down:
# r7s at the centre, and r6s, r5s, r4s at 1, -5, 4 (1 - 5/4 + 4/16 = 0) and r3s, r2s, r1s at
# -1, 5, -4 cancel both at the msb carry and at the bit-6 carry. the msb legs nearest the centre.
# every unit has the same neighbours: a unit on each side at one pitch, a dummy at each row end;
# every unit spans the array's height, so a gradient along y cancels in each unit.
LEG_SLOT = {7: 2, 6: 3, 5: 6, 4: 7, 3: 8, 2: 9, 1: 10, 0: 11, "t": 12}
SER_SLOT = {7: 0, 6: 1, 5: -5, 4: 4, 3: -1, 2: 5, 1: -4}
NDUM = 13


def node(j):
    return "VLAD" if j == 7 else "n%d" % j


def units():
    """(name, slot, top net, bottom net): node n_j on the top bus for odd j, the bottom for even."""
    out = []
    for k, sl in LEG_SLOT.items():
        n = "n0" if k == "t" else node(k)
        up = k != "t" and k % 2 == 1
        s, m = "s%s" % k, "m%s" % k
        out.append(("r%sa" % k, -sl, s, m) if up else ("r%sa" % k, -sl, m, s))
        out.append(("r%sb" % k, sl, n, m) if up else ("r%sb" % k, sl, m, n))
    for k, sl in SER_SLOT.items():
        hi, lo = node(k), node(k - 1)
        out.append(("r%ds" % k, sl, hi, lo) if k % 2 == 1 else ("r%ds" % k, sl, lo, hi))
    return out


UNITS = units()
assert sorted(u[1] for u in UNITS) == list(range(-12, 13))


def vlad(rel, code):
    """ladder output for a code, VREFH = 1, VREFL = 0, ideal switches; rel: relative errors."""
    nets = sorted({n for u in UNITS for n in u[2:] if not n.startswith("s")})
    ix = {n: i for i, n in enumerate(nets)}
    g, i = np.zeros((len(nets), len(nets))), np.zeros(len(nets))
    for name, _, a, b in UNITS:
        c = 1.0 / (1.0 + rel.get(name, 0.0))
        src = [n for n in (a, b) if n.startswith("s")]
        if src:
            o = b if a == src[0] else a
            g[ix[o], ix[o]] += c
            k = src[0][1:]
            i[ix[o]] += c * (0.0 if k == "t" else (code >> int(k)) & 1)
        else:
            for p, q in ((a, b), (b, a)):
                g[ix[p], ix[p]] += c
                g[ix[p], ix[q]] -= c
    return np.linalg.solve(g, i)[ix["VLAD"]]


def carry_error(grad, lo):
    """dnl (lsb, end-point) at the carry lo -> lo + 1 under a linear gradient (relative per um)."""
    rel = {u[0]: grad * u[1] * PITCH for u in UNITS}
    lsb = (vlad(rel, 255) - vlad(rel, 0)) / 255
    return (vlad(rel, lo + 1) - vlad(rel, lo)) / lsb - 1


# one unit of gradient: 1 %/mm of sheet resistance along the row (1e-5 per um)
for lo, what in ((0x7F, "msb carry 0x7F-0x80"), (0x3F, "bit-6 carry 0x3F-0x40")):
    e = (carry_error(1e-7, lo) - carry_error(-1e-7, lo)) / 2e-7 * 1e-5
    print("gradient error at the %s: %.2e lsb per %%/mm" % (what, e))

ly = db.Layout()
ly.dbu = 0.001

# unit cell, centred
unit = ly.create_cell("wendac_ladder_unit")
d = Draw(ly, unit)
hy = L_U / 2 + HEAD
d.box("poly", -W_U / 2, -hy, W_U / 2, hy)
d.box("polyres", -W_U / 2, -L_U / 2, W_U / 2, L_U / 2)
d.box("npc", -W_U / 2 - 0.095, -hy - 0.095, W_U / 2 + 0.095, hy + 0.095)
for s in (1, -1):
    def ybox(layer, x1, y1, x2, y2):
        d.box(layer, x1, s * y1, x2, s * y2)
    for cx in (-1.065, -0.355, 0.355, 1.065):
        ybox("licon", cx - 0.095, L_U / 2, cx + 0.095, L_U / 2 + 2.0)
    ybox("li", -W_U / 2, L_U / 2 - 0.08, W_U / 2, hy)
    for i in range(8):
        for j in range(6):
            x, y = -1.345 + 0.36 * i, L_U / 2 + 0.01 + 0.36 * j
            ybox("mcon", x, y, x + 0.17, y + 0.17)
    ybox("met1", -1.405, L_U / 2 - 0.025, 1.405, L_U / 2 + 2.02)
CAP = (L_U / 2 - 0.025, L_U / 2 + 2.02)         # end cap's metal 1, y span

# array cell: units, dummies, ring, buses
arr = ly.create_cell("wendac_ladder_array")
a = Draw(ly, arr)
for sl in range(-NDUM, NDUM + 1):
    arr.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Point(round(sl * PITCH * 1000), 0))))
xin = NDUM * PITCH + W_U / 2 + RG                # ring inner half-width
yin = hy + RG
a.box("rpm", -NDUM * PITCH - W_U / 2 - 0.2, -hy - 0.2, NDUM * PITCH + W_U / 2 + 0.2, hy + 0.2)
a.box("psdm", -xin - RING - 0.125, -yin - RING - 0.125, xin + RING + 0.125, yin + RING + 0.125)
a.ring(-xin, -yin, xin, yin, "p", met1_sides="lr")
for s in (1, -1):                                # dummies: both ends to the ring (vss)
    for e in (1, -1):
        a.box("met1", s * (NDUM * PITCH), e * CAP[0], s * (xin + RING / 2), e * CAP[1])

yb0 = yin + RING + 1.0                           # first bus track, both sides
bus = {}                                         # net -> (side, track y)
for side in (1, -1):
    nets = sorted({u[2] if side == 1 else u[3] for u in UNITS})
    for t, n in enumerate(nets):
        bus[n] = (side, side * (yb0 + t * TRK))
span = {}
for name, sl, top, bot in UNITS:
    x = sl * PITCH
    for n in (top, bot):
        side, y = bus[n]
        a.box("met1", x - 0.5, side * CAP[0], x + 0.5, y + side * TRW / 2)
        a.vias(x - 0.3, y - 0.1, x + 0.3, y + 0.1)
        lo, hi = span.get(n, (x, x))
        span[n] = (min(lo, x), max(hi, x))
arr_w = 2 * (xin + RING)
arr_h = 2 * (yb0 + 12 * TRK + TRW / 2)

# top cell: slice column at x 0..SLICE_W, bit 7 at the bottom; channel; array
top = ly.create_cell("wendac_ladder")
t = Draw(ly, top)
order = [7, 6, 5, 4, 3, 2, 1, 0, "t"]
snets = ["s%s" % k for k in order]
x_ch = {n: SLICE_W + 1.5 + CHW / 2 + i * CH for i, n in enumerate(snets)}
ax = SLICE_W + 1.5 + len(snets) * CH + 1.5 + xin + RING       # array centre
ay = 0.0
ring_bot = ay - yin - RING
y_vss = ay - yin + 0.5                           # vss link to the ring's left side (metal 1)
y0 = y_vss + 3.0                                 # column bottom
arr_i = db.CellInstArray(arr.cell_index(), db.Trans(db.Point(round(ax * 1000), round(ay * 1000))))
top.insert(arr_i)

y = y0
slices = []
for k in order:
    cell, info = make_slice(ly, k)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(0, round(y * 1000)))))
    slices.append((k, y, info))
    y += info["h"]
y_col = y
straps = slices[0][2]["straps"]
for k, ys, info in slices:
    assert info["straps"] == straps, "slice %s straps differ" % k

# s nets: slice pin -> channel track (met3) -> bus track (met2) -> units
for k, ys, info in slices:
    n = "s%s" % k
    px, py, pl = info["pins"]["S"]
    assert pl == "met2"
    py += ys
    xc = x_ch[n]
    side, yt = bus[n]
    yt += ay
    assert yb0 - 1.0 > abs(py - ay), "pin %s in the bus rows" % n
    t.box("met2", px, py - 0.2, xc + CHW / 2, py + 0.2)
    t.box("met3", xc - CHW / 2, min(py, yt) - 0.4, xc + CHW / 2, max(py, yt) + 0.4)
    for yy in (py, yt):
        t.vias2(xc - 0.2, yy - 0.1, xc + 0.2, yy + 0.1)
    t.box("met2", xc - CHW / 2, yt - TRW / 2, ax + span[n][1] + 0.5, yt + TRW / 2)
    if k == 7:
        t.label("s7", "met2", (xc + ax - xin) / 2, yt)
    if k != "t":
        bx, by, bl = info["pins"]["B"]
        t.box("met2", bx - 1.0, ys + by - 0.2, bx, ys + by + 0.2)
        t.label("B%d" % k, "met2", bx - 0.5, ys + by)
for n, (side, yt) in bus.items():
    if not n.startswith("s"):
        lo, hi = span[n]
        if n == "VLAD":
            hi = xin + RING
        t.box("met2", ax + lo - 0.5, ay + yt - TRW / 2, ax + hi + 0.5, ay + yt + TRW / 2)
t.label("VLAD", "met2", ax + xin + RING - 0.3, ay + bus["VLAD"][1])

# supplies and references: the column's straps run on down to the ports at the bottom
y_bot = ay - arr_h / 2
for n, (x1, x2, l) in straps.items():
    t.box(l, x1, y_bot, x2, y0)
x1, x2, l = straps["VSS"]                        # vss to the ring's left side, in metal 1
t.box("met1", x1, y_vss - 0.5, ax - xin, y_vss + 0.5)
stack = ["met1", "met2", "met3", "met4"]
for lo in stack[:stack.index(l)]:
    hi = stack[stack.index(lo) + 1]
    t.box(hi, x1, y_vss - 0.5, x2, y_vss + 0.5)
    if lo == "met1":
        t.vias(x1 + 0.1, y_vss - 0.35, x2 - 0.1, y_vss + 0.35)
    else:
        t.cuts({"met2": "via2", "met3": "via3"}[lo], 0.2, 0.4, x1 + 0.1, y_vss - 0.3, x2 - 0.1, y_vss + 0.3)
for n in ("VDD", "VSS"):
    x1, x2, l = straps[n]
    t.label(n, l, (x1 + x2) / 2, y_bot + 1.0)

# references: metal 4 over each reference's metal-3 strap and as wide as the column beside it (the
# slices use no metal 4), never over the channel: a plate over the s tracks coupled 16 to 79 fF
# from VREFH into each switch node and doubled the INL bench's time (design notes); via3 at the port and at every
# slice's tap. bound from the port (the strap's bottom end) to a tap: met3 || (met4 + the tap's
# via3), two paths that share only their ends (every further via only lowers it)
lo_n, hi_n = sorted(("VREFH", "VREFL"), key=lambda n: straps[n][0])
m4 = {lo_n: (0.5, straps[hi_n][0] - 0.4), hi_n: (straps[hi_n][0], SLICE_W - 0.3)}
print("reference paths, port to switch (ohm): bit  VREFH  VREFL")
paths = {}
for n in ("VREFH", "VREFL"):
    x1, x2, l = straps[n]
    assert l == "met3" and m4[n][0] <= x1 and x2 <= m4[n][1]
    t.box("met4", m4[n][0], y_bot, m4[n][1], y_col)
    w3, w4 = x2 - x1, m4[n][1] - m4[n][0]
    nport = t.cuts("via3", 0.2, 0.4, x1 + 0.1, y_bot + 0.1, x2 - 0.1, y_bot + 2.9)
    t.label(n, "met4", (x1 + x2) / 2, y_bot + 1.0)
    ys_prev = y_bot + 3.0
    for k, ys, info in slices:
        if n not in info["tap_y"]:
            continue
        yt = ys + info["tap_y"][n]
        assert yt - ys_prev > 2.5
        ys_prev = yt
        ntap = t.cuts("via3", 0.2, 0.4, x1 + 0.1, yt - 1.0, x2 - 0.1, yt + 1.0)
        ra = VIA3 / nport + (yt - y_bot) / w3 * SHEET["met3"]
        rb = (yt - y_bot) / w4 * SHEET["met4"] + VIA3 / ntap
        paths.setdefault(k, {})[n] = ra * rb / (ra + rb) + info["vref_ohm"][n]
worst = 0.0
for k in order:
    print("  %s  %s" % (k, "  ".join("%.3f" % paths[k][n] if n in paths[k] else "  -  "
                                     for n in ("VREFH", "VREFL"))))
    worst = max(worst, *paths[k].values())

bb = top.dbbox()
print("array %.1f x %.1f um; ladder %.1f x %.1f um" % (arr_w, arr_h, bb.width(), bb.height()))
ly.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/wendac_ladder.gds")
if worst > RMAX:
    sys.exit("reference path %.3f ohm > %.1f ohm" % (worst, RMAX))
