import os
import sys

import klayout.db as db

from lib.draw import EDGE, GC, RING, TP, TW, Draw, row_len

MZ_W, MZ_L, MZ_NF = 14.0, 0.6, 17          # Mz: w=14 l=0.6 m=17, one finger a unit
CC_N, CC_W = 2, 27.24                      # Cc: units of 27.24 x 27.24 um, 1.500 pF each at tt
CAPM_SP = 1.2                              # capm to capm (capm.2b)
BOT = 0.2                                  # metal-3 bottom plate beyond capm (kit generator)
MIMCC = 0.2                                # capm beyond the top-plate contact (kit generator)
TOP = 0.005                                # metal 4 beyond the contact (kit generator)
# top-plate contact over 30% of the plate's width, centred, full height (the generator's ccov):
# Magic counts metal 4 over capm as metal-4-to-metal-3 overlap although capm shields it, 63 fF a
# unit at full cover (design notes); the plate carries at most the tail's 36 uA
CCOV = 0.3

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("wendac_comp")
d = Draw(ly, top)
box, track, label, ring, mos_row = d.box, d.track, d.label, d.ring, d.mos_row


def vias3(x1, y1, x2, y2):
    return d.cuts("via3", 0.2, 0.4, x1, y1, x2, y2)


def mim_unit(x, y, w):
    """capm of w x w at (x, y), its top-plate contact as the kit's generator draws it with ccov
    (via3 over a centred strip of capm less MIMCC, metal 4 over the contact); the bottom plate is
    the caller's.
    Returns the metal-4 box."""
    box("capm", x, y, x + w, y + w)
    cw = (w - 2 * MIMCC) * CCOV
    cx1 = x + (w - cw) / 2
    vias3(cx1 + 0.1, y + MIMCC + 0.1, cx1 + cw - 0.1, y + w - MIMCC - 0.1)
    m4 = (cx1 - TOP, y + MIMCC - TOP, cx1 + cw + TOP, y + w - MIMCC + TOP)
    box("met4", *m4)
    return m4


# Cc: units in a row on one bottom plate
plate_w = CC_N * CC_W + (CC_N - 1) * CAPM_SP + 2 * BOT
plate_h = CC_W + 2 * BOT
box("met3", 0, 0, plate_w, plate_h)
tops = [mim_unit(BOT + k * (CC_W + CAPM_SP), BOT, CC_W) for k in range(CC_N)]
y_mid = plate_h / 2
for a, b in zip(tops, tops[1:]):                       # top plates joined across each gap
    box("met4", a[2] - 0.5, y_mid - 0.5, b[0] + 0.5, y_mid + 0.5)
label("OUT", "met3", BOT + CC_W + CAPM_SP / 2, plate_h - 1.0)
label("X", "met4", BOT + CC_W + CAPM_SP / 2, y_mid)

# Mz: gates down, X and N1 tracks up
# strips alternate N1 (source) and X (drain); dummies G = S = D = VSS, dropped by LVS
mz_isl = [(["VSS", "VSS"], ["VSS"]),
          (["N1" if k % 2 == 0 else "X" for k in range(MZ_NF + 1)], ["VGZ"] * MZ_NF),
          (["VSS", "VSS"], ["VSS"])]
x_stack = plate_w + 1.3                                # X via stack: 1.2 from the bottom plate, 1.34 from capm
xr0 = x_stack + 1.0 + 0.3 + RING                       # ring inner left
yr0 = RING                                             # ring inner bottom
y_vgz = yr0 + 0.6                                      # gate track
mz_y0 = y_vgz + 0.7 + GC                               # diffusion bottom
y_x = mz_y0 + MZ_W + 0.7                               # X track, next to the row
y_n1 = y_x + TP                                        # N1 track
yr1 = y_n1 + 0.6                                       # ring inner top
mz_w = row_len(mz_isl, MZ_L) + 2 * EDGE
xr1 = xr0 + mz_w
mos_row(xr0 + EDGE, mz_y0, MZ_W, MZ_L, mz_isl, "n", False,
        {"X": (y_x, TW, "met2"), "N1": (y_n1, TW, "met2")}, {"VGZ": y_vgz}, lvt=True,
        dummy_to=("VSS", xr0, xr1))
ring(xr0, yr0, xr1, yr1, "p", met1_sides="b")
assert yr1 + RING <= plate_h

# X: left out of the ring, up to metal 4 and onto the nearest top plate
s0, s1 = x_stack, x_stack + 1.0
track(y_x, s0, xr1 - EDGE)
box("met2", s0, y_x - 0.5, s1, y_x + 0.5)
d.vias2(s0 + 0.1, y_x - 0.4, s1 - 0.1, y_x + 0.4)
box("met3", s0, y_x - 0.5, s1, y_x + 0.5)
vias3(s0 + 0.1, y_x - 0.4, s1 - 0.1, y_x + 0.4)
box("met4", tops[-1][2] - 0.5, y_x - 0.5, s1, y_x + 0.5)

# N1, VGZ: out of the ring to the right
x_pin = xr1 + RING + 1.0
track(y_n1, xr0 + EDGE, x_pin + 0.3)
track(y_vgz, xr0 + EDGE, x_pin + 0.3)
label("N1", "met2", x_pin, y_n1)
label("VGZ", "met2", x_pin, y_vgz)
label("VSS", "met1", (xr0 + xr1) / 2, yr0 - RING / 2)

out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/wendac_comp.gds"
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
ly.write(out)
bb = top.dbbox()
print("wrote %s: %.2f x %.2f um" % (out, bb.width(), bb.height()))
