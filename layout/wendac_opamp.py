import os
import sys

import klayout.db as db

from lib.draw import EDGE, GC, RING, TP, TW, Draw, ab_strips, row_len

# ---- Device sizes (um), as in the schematic: one edit changes a W, an L or a finger count -----
M12_W, M12_L, M12_NF = 100.0, 1.0, 8       # M1, M2 each: w=100 l=1, as 8 fingers (4 a row)
M34_W, M34_L, M34_NF = 40.0, 2.0, 4        # M3, M4 each: w=40 l=2, as 4 fingers
M5_W, M5_L, M5_NF = 14.0, 0.6, 30          # M5: w=14 l=0.6 m=30, one finger a unit
PB_W, PB_L = 10.0, 1.0                     # bias unit on PB: pfet_01v8 w=10 l=1
TAIL_NF, M6_NF = 3, 30                     # tail m=3, M6 m=30 units
assert M12_NF % 4 == 0 and M34_NF % 2 == 0, "the patterns pair like fingers (ABBA)"
PAIR_W, PAIR_L, PAIR_NF = M12_W / M12_NF, M12_L, M12_NF     # a finger: 12.5 x 1
MIR_W, MIR_L, MIR_NF = M34_W / M34_NF, M34_L, M34_NF        # a finger: 10 x 2

WIDE = 1.0    # OUT tracks and strap: M5/M6 carry 0.36 mA in the fast mode; the kit allows
              # 2.8 mA/um of met1 or met2 and 0.29 mA a via (Tj = 90 C), so 1 um and 9 vias
              # a joint hold it several times over. VDD and VSS: 1.8 um straps.

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("wendac_opamp")
d = Draw(ly, top)
box, track, vias, label, ring, mos_row = d.box, d.track, d.vias, d.label, d.ring, d.mos_row


# ---- Global frame: the bottom rings' inner edge is y = 0, the left column's inner edge x = 0 --
# ---------------- Mirror M3/M4 (bottom left): ABBA... interdigitated, dummies at both ends ------
# A = M3 (diode, drain D1), B = M4 (drain N1); every gate is D1. The sources (VSS) are shared
# between an A and a B finger, so each device sees the same neighbours; the pattern is
# symmetric (common centroid in x), which cancels a linear gradient along the row.
mir_pat = "ABBA" * (MIR_NF // 2)
mir_strips = ab_strips(mir_pat, {"A": "D1", "B": "N1"}, "VSS")
mir_gates = ["D1"] * len(mir_pat)
dummy_mir = (["VSS", "VSS"], ["VSS"])      # one dummy finger each end: G, S, D on VSS (dropped)
mir_isl = [dummy_mir, (mir_strips, mir_gates), dummy_mir]
MIR_Y_N1, MIR_Y_D1 = 0.9, 1.5                          # drain tracks under the row
mir_y0 = MIR_Y_D1 + 0.7
mir_yg = mir_y0 + MIR_W + GC + 0.7                     # D1 gate track over the row
mir_top = mir_yg + 0.6                                 # ring inner top
mir_w = row_len(mir_isl, MIR_L) + 2 * EDGE
mos_row(EDGE, mir_y0, MIR_W, MIR_L, mir_isl, "n", True,
        {"D1": (MIR_Y_D1, TW, "met2"), "N1": (MIR_Y_N1, TW, "met2"), "VSS": (-0.25, 0.5, "met1")},
        {"D1": mir_yg}, lvt=True, dummy_to=("VSS", 0.0, mir_w))
ring(0, 0, mir_w, mir_top, "p", met1_sides="b")

# ---------------- Spines (between the columns) -------------------------------------------------
# D1, N1 and TS run vertically in metal 1 between the columns, where the blocks' metal-2 tracks of
# each net end with one via. They stay on the inner side; INP and INN come in on the far left
# edge, away from N1 and OUT (no coupling from the high-gain nodes back to the inputs).
x_gap = mir_w + RING + 1.0
X_SPINE = {"D1": x_gap, "N1": x_gap + 1.0, "TS": x_gap + 2.0}
X_RIGHT = X_SPINE["TS"] + 2.0                           # right column's ring inner left edge

# ---------------- M5 (bottom right): 30 fingers, sources VSS, drains OUT ------------------------
m5_isl = [(["VSS" if k % 2 == 0 else "OUT" for k in range(M5_NF + 1)], ["N1"] * M5_NF)]
M5_Y_OUT = 1.2
m5_y0 = M5_Y_OUT + WIDE / 2 + 0.7
m5_yg = m5_y0 + M5_W + GC + 0.7                         # N1 gate track
m5_top = m5_yg + 0.7
m5_w = row_len(m5_isl, M5_L) + 2 * EDGE
mos_row(X_RIGHT + EDGE, m5_y0, M5_W, M5_L, m5_isl, "n", True,
        {"OUT": (M5_Y_OUT, WIDE, "met2"), "VSS": (-0.25, 0.5, "met1")}, {"N1": m5_yg}, lvt=True)
ring(X_RIGHT, 0, X_RIGHT + m5_w, m5_top, "p", met1_sides="b")

# ---------------- n-well edge -------------------------------------------------------------------
Y_NWELL = max(mir_top, m5_top) + RING + 1.2

# ---------------- Input pair M1/M2 (top left): ABBA over BAAB quad ----------------------------
# A = M1 (gate INN, drain D1), B = M2 (gate INP, drain N1), sources TS shared. Each row holds
# half of each device in a symmetric pattern, and the rows swap A and B: both devices have the
# same centroid in x and in y, so a linear gradient (oxide, threshold, stress, temperature)
# cancels in the offset. Inside a row every finger has a finger of the pair on each side; a
# dummy finger (G = S = D = VDD, dropped by LVS) closes each row end, so the end fingers also see
# poly beside them (poly etch and density). The diffusion breaks before each dummy so that its
# source and drain can sit on VDD; both devices have the same number of end fingers.
per_row = PAIR_NF // 2
pat_t = ("ABBA" * per_row)[:per_row * 2]
pat_b = ("BAAB" * per_row)[:per_row * 2]
drn = {"A": "D1", "B": "N1"}
gat = {"A": "INN", "B": "INP"}
dummy_pair = (["VDD", "VDD"], ["VDD"])
pair_isl_b = [dummy_pair, (ab_strips(pat_b, drn, "TS"), [gat[d] for d in pat_b]), dummy_pair]
pair_isl_t = [dummy_pair, (ab_strips(pat_t, drn, "TS"), [gat[d] for d in pat_t]), dummy_pair]
pb0 = Y_NWELL + 0.2 + RING                              # pair ring inner bottom
p_inp_b, p_inn_b = pb0 + 0.56, pb0 + 1.16               # bottom row's gate tracks
p_yb0 = p_inn_b + 0.6 + GC                              # bottom row diffusion
ch0 = p_yb0 + PAIR_W + 0.7                              # channel tracks, bottom to top
p_ch = {"D1b": ch0, "N1b": ch0 + TP, "TS": ch0 + 2 * TP, "N1a": ch0 + 3 * TP, "D1a": ch0 + 4 * TP}
p_yt0 = p_ch["D1a"] + 0.7                               # top row diffusion
p_inn_t = p_yt0 + PAIR_W + GC + 0.6
p_inp_t = p_inn_t + TP
p_top = p_inp_t + 0.6                                   # ring inner top
pair_w = row_len(pair_isl_t, PAIR_L) + 2 * EDGE
mos_row(EDGE, p_yb0, PAIR_W, PAIR_L, pair_isl_b, "p", False,
        {"D1": (p_ch["D1b"], TW, "met2"), "N1": (p_ch["N1b"], TW, "met2"), "TS": (p_ch["TS"], TW, "met2")},
        {"INN": p_inn_b, "INP": p_inp_b}, lvt=True, dummy_to=("VDD", 0.0, pair_w))
mos_row(EDGE, p_yt0, PAIR_W, PAIR_L, pair_isl_t, "p", True,
        {"D1": (p_ch["D1a"], TW, "met2"), "N1": (p_ch["N1a"], TW, "met2"), "TS": (p_ch["TS"], TW, "met2")},
        {"INN": p_inn_t, "INP": p_inp_t}, lvt=True, dummy_to=("VDD", 0.0, pair_w))
ring(0, pb0, pair_w, p_top, "n", met1_sides="t")

# ---------------- Bias-unit pfets on PB (top right): M6 and the tail --------------------------
# Unit devices w=10 l=1, all with the same surroundings. The tail sits in the middle of the
# lower row, so its centroid is near M6's: the tail/M6 ratio (1:10) sets VGS(M3) against
# VGS(M5), the systematic offset. Sources on VDD straight into the rails; drains (OUT, TS) on
# metal 2. The rows face each other with their gates, which share one PB track.
n_side = (M6_NF - TAIL_NF + 1) // 4
n_r1 = M6_NF - 2 * n_side


def unit_island(n, drain):
    return (["VDD" if k % 2 == 0 else drain for k in range(n + 1)], ["PB"] * n)


pb_isl_r2 = [unit_island(n_side, "OUT"), unit_island(TAIL_NF, "TS"), unit_island(n_side, "OUT")]
pb_isl_r1 = [unit_island(n_r1, "OUT")]
b_top = p_top                                           # both top rings under the VDD strap
b_r1_top = b_top - 1.1 - WIDE                           # OUT track between row 1 and the ring
b_y_out1 = b_r1_top + 0.6 + WIDE / 2
b_r1_0 = b_r1_top - PB_W
b_ypb = b_r1_0 - GC - 0.7
b_r2_top = b_ypb - 0.7 - GC
b_r2_0 = b_r2_top - PB_W
b_y_out2 = b_r2_0 - 0.6 - WIDE / 2
b_y_ts = b_y_out2 - WIDE / 2 - 0.5
b0 = b_y_ts - 0.6 - 0.4                                 # ring inner bottom (met1 rail)
pb_w = max(row_len(pb_isl_r2, PB_L), row_len(pb_isl_r1, PB_L)) + 2 * EDGE
x_r2 = X_RIGHT + (pb_w - row_len(pb_isl_r2, PB_L)) / 2
x_r1 = X_RIGHT + (pb_w - row_len(pb_isl_r1, PB_L)) / 2
rail_b = (b0 - 0.25, 0.5, "met1")
rail_t = (b_top + 0.25, 0.5, "met1")
mos_row(x_r2, b_r2_0, PB_W, PB_L, pb_isl_r2, "p", True,
        {"OUT": (b_y_out2, WIDE, "met2"), "TS": (b_y_ts, TW, "met2"), "VDD": rail_b}, {"PB": b_ypb})
mos_row(x_r1, b_r1_0, PB_W, PB_L, pb_isl_r1, "p", False,
        {"OUT": (b_y_out1, WIDE, "met2"), "VDD": rail_t}, {"PB": b_ypb}, g_bar=("PB",))
ring(X_RIGHT, b0, X_RIGHT + pb_w, b_top, "n", met1_sides="tbl")
assert b0 - RING > Y_NWELL + 0.2

# ---------------- n-well over the top half --------------------------------------------------------
box("nwell", -RING - 0.5, Y_NWELL, X_RIGHT + pb_w + RING + 0.5, b_top + RING + 0.5)

# ---------------- Supply straps (metal 1, 1.8 um) ---------------------------------------------
x_out = X_RIGHT + max(m5_w, pb_w) + RING + 1.2          # OUT strap, right edge
x_min, x_max = -1.0, x_out + WIDE / 2 + 0.8
box("met1", x_min, -RING - 1.3, x_max, 0.3)                 # VSS: the bottom rings' sides under it
box("met1", x_min, b_top, x_max, b_top + RING + 1.3)        # VDD: the top rings' sides under it
label("VSS", "met1", 5.0, -1.0)
label("VDD", "met1", 5.0, b_top + 1.2)

# ---------------- OUT: M6 rows and M5 on one wide vertical strap ----------------------------------
# The 0.36 mA of M6 goes down the right edge to M5 without crossing anything.
box("met1", x_out - WIDE / 2, M5_Y_OUT - WIDE / 2, x_out + WIDE / 2, b_y_out1 + WIDE / 2)
for y, x1 in ((M5_Y_OUT, X_RIGHT + EDGE), (b_y_out2, x_r2), (b_y_out1, x_r1)):
    track(y, x1, x_out + WIDE / 2, WIDE)
    vias(x_out - WIDE / 2 + 0.1, y - WIDE / 2 + 0.1, x_out + WIDE / 2 - 0.1, y + WIDE / 2 - 0.1)
label("OUT", "met1", x_out, (M5_Y_OUT + b_y_out1) / 2)

# ---------------- Inner nets: horizontal tracks to the spines --------------------------------------
def to_spine(net, y, x1):
    xs = X_SPINE[net]
    track(y, min(x1, xs - 0.3), max(x1, xs + 0.3))
    vias(xs - 0.075, y - 0.075, xs + 0.075, y + 0.075)
    return y


spans = {"D1": [], "N1": [], "TS": []}
spans["D1"] += [to_spine("D1", MIR_Y_D1, EDGE), to_spine("D1", mir_yg, EDGE)]
spans["N1"] += [to_spine("N1", MIR_Y_N1, EDGE), to_spine("N1", m5_yg, X_RIGHT + m5_w - EDGE)]
spans["D1"] += [to_spine("D1", p_ch["D1a"], EDGE), to_spine("D1", p_ch["D1b"], EDGE)]
spans["N1"] += [to_spine("N1", p_ch["N1a"], EDGE), to_spine("N1", p_ch["N1b"], EDGE)]
spans["TS"] += [to_spine("TS", p_ch["TS"], EDGE)]
# the tail's TS track runs left to the TS spine from the middle of the lower PB row
spans["TS"] += [to_spine("TS", b_y_ts, x_r2 + row_len(pb_isl_r2[:2], PB_L))]
for net, ys in spans.items():
    xs = X_SPINE[net]
    box("met1", xs - 0.2, min(ys) - 0.25, xs + 0.2, max(ys) + 0.25)
# N1 is a port; D1 (mirror diode, M1 drain) and TS (tail, pair sources) are labelled too, so that
# benches can probe them on the extracted netlist (v(xbuf.xoa.d1), v(xbuf.xoa.ts))
label("N1", "met1", X_SPINE["N1"], (Y_NWELL + p_ch["N1b"]) / 2)
label("D1", "met1", X_SPINE["D1"], (Y_NWELL + p_ch["D1b"]) / 2)
label("TS", "met1", X_SPINE["TS"], (p_ch["TS"] + b_y_ts) / 2)

# ---------------- PB: the gate track, out of the ring to the left -------------------------------
# Both rows' gate stubs end on this track; a metal-1 bar under it joins them (stubs of the two
# rows that nearly meet would otherwise leave metal-1 gaps under the minimum spacing), and only
# the lower row's stubs carry vias (the two rows' vias would fall closer than 0.17 um).
track(b_ypb, X_SPINE["TS"] + 0.6, x_r2 + row_len(pb_isl_r2, PB_L))
box("met1", min(x_r1, x_r2), b_ypb - TW / 2, max(x_r1 + row_len(pb_isl_r1, PB_L), x_r2 + row_len(pb_isl_r2, PB_L)), b_ypb + TW / 2)
label("PB", "met2", X_SPINE["TS"] + 0.9, b_ypb)

# ---------------- INN / INP: the pair's gate tracks, joined on the left edge ----------------------
x_inn, x_inp = -RING - 1.3, -RING - 2.3
for net, xj, ys in (("INN", x_inn, (p_inn_b, p_inn_t)), ("INP", x_inp, (p_inp_b, p_inp_t))):
    for y in ys:
        track(y, xj - 0.3, pair_w - EDGE)
        vias(xj - 0.075, y - 0.075, xj + 0.075, y + 0.075)
    box("met1", xj - 0.2, ys[0] - 0.25, xj + 0.2, ys[1] + 0.25)
    label(net, "met1", xj, ys[0] + (ys[1] - ys[0]) * (0.5 if net == "INN" else 0.3))

out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/wendac_opamp.gds"
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
ly.write(out)
bb = top.dbbox()
print("wrote %s: %.2f x %.2f um" % (out, bb.width(), bb.height()))
