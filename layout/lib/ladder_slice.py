import klayout.db as db

from lib.draw import GAP, GC, SD, TW, Draw, um

# nfet_01v8 W bins of the kit at L = 0.15 and L = 1 (sky130A/libs.tech/combined/continuous/
# models_fet.spice, nshort_model.8..48, min <= W < max): 0.42-0.55, 0.55-1, 1-3, 3-5, 5-7, 7-1010.
# every nfet_01v8 finger avoids 0.55-1 and 1-3 (they hold 0.84 and 1 um, design notes item 22):
# 0.42 or 0.5 in the driver, 4.25 or 0.425 in the VREFL switches
NBIN_BAD = ((0.55, 1.0), (1.0, 3.0))

# switches: (schematic W in um, fingers of each diffusion island, contact columns added on each VREF
# end strip); strips alternate VREF / s from a VREF end. VREFH nfet_01v8_lvt l=0.15, VREFH
# pfet_01v8_lvt l=0.35, VREFL nfet_01v8 l=0.15
SW = {
    7: ((100, (16,), 2), (40, (8,), 2), (34, (8,), 2)),     # 6.25, 5, 4.25 um: rows within the driver's height
    6: ((50, (16,), 2), (20, (8,), 2), (17, (4,), 2)),      # 3.125, 2.5, 4.25: short fingers, many VREF strips
    5: ((25, (8,), 2), (10, (4,), 2), (8.5, (2,), 2)),      # 3.125, 2.5, 4.25
    4: ((12.5, (4,), 2), (5, (4,), 2), (4.25, (1,), 2)),    # 3.125, 1.25, 4.25: one finger as the schematic (design notes)
    3: ((6.25, (2,), 2), (2.5, (2,), 2), (2.125, (2, 2, 1), 2)),   # 3.125, 1.25, 0.425: 2.125 leaves only fingers
    "t": (None, None, (2.125, (2, 2, 1), 2)),               # under 0.55; every VREF strip at an island end
}
L_NH, L_PH, L_NL = 0.15, 0.35, 0.15

# sheet and cut resistance (sky130A.tech): met1/met2 0.125, met3 0.047 ohm/sq; mcon 9.3, via 4.5,
# via2 3.41 ohm a cut
R_M12, R_M3, R_MCON, R_VIA, R_VIA2 = 0.125, 0.047, 9.3, 4.5, 3.41

# slice plan (um from the slice bottom)
Y_PTAP = (0.6, 1.1)                 # p-tap and VSS rail
Y_NTAP = (30.1, 30.6)               # n-tap and VDD rail
H = 31.6
Y_NW_TOP = H - 0.7                  # n-well 0.7 inside the edge: 1.4 to the next slice's n-well
Y_GH, Y_GL = 1.6, 2.2               # switch gate tracks (under the switch nfets)
Y_SWN = 3.2                         # switch nfet diffusion bottom

# driver: one row of stages on the VSS rail, nfets below, pfets above under a local VDD rail; every
# gate contacted in li on one of two rows between them, every output strip in met1 from n to p.
# nets go stage to stage in li; only B and BD in met2 (crossing, never along another net), GH out
# over the VSS rail, GL at its switch track, GHB up alone
Y_DN = 1.7                          # nfet diffusion bottom
Y_RA, Y_RB = 2.75, 3.45             # gate contact rows
Y_DP = 3.9                          # pfet diffusion bottom
Y_VDD = (6.35, 6.85)                # local n-tap and VDD rail
Y_NW_DRV = (3.1, 7.2)               # driver n-well
Y_B = 4.7                           # B track, over the pfets
Y_GHO = 0.85                        # GH out, over the VSS rail
X_GHJ = 36.9                        # GH up to its switch track, between the switch rows
X_END = 25.8                        # driver's right end (the switch rows' place)

# stages, left to right: (name, gap before, l, nfet (w, strips, gates), pfet (w, strips, gates),
# contact row of each gate net); pfet fingers from the stage's left end
STAGES = [
    ("i0", 0.0, 0.15, (0.42, ["VSS", "bb"], ["B"]), (0.84, ["VDD", "bb"], ["B"]), {"B": "A"}),
    ("d1", 0.5, 1.0, (0.42, ["VSS", "d1"], ["bb"]), (0.84, ["VDD", "d1"], ["bb"]), {"bb": "B"}),
    ("d2", 0.5, 1.0, (0.42, ["VSS", "d2"], ["d1"]), (0.84, ["VDD", "d2"], ["d1"]), {"d1": "A"}),
    ("d3", 0.5, 1.0, (0.42, ["VSS", "BD"], ["d2"]), (0.84, ["VDD", "BD"], ["d2"]), {"d2": "B"}),
    ("nand", 0.8, 0.15, (0.42, ["VSS", "x1", "nh", "x1", "VSS"], ["BD", "B", "B", "BD"]),
     (0.84, ["VDD", "nh", "VDD"], ["BD", "B"]), {"BD": "A", "B": "B"}),
    ("i1", 0.8, 0.15, (0.5, ["VSS", "GH", "VSS"], ["nh", "nh"]), (2.0, ["VDD", "GH"], ["nh"]), {"nh": "B"}),
    ("i2", 0.5, 0.15, (0.5, ["VSS", "GHB", "VSS"], ["GH", "GH"]), (2.0, ["VDD", "GHB"], ["GH"]), {"GH": "A"}),
    ("nor", 0.8, 0.15, (0.42, ["VSS", "al", "VSS"], ["B", "BD"]), (1.68, ["VDD", "p2", "al"], ["B", "BD"]),
     {"B": "B", "BD": "A"}),
    ("i3", 0.5, 0.15, (0.42, ["VSS", "alb"], ["al"]), (0.84, ["VDD", "alb"], ["al"]), {"al": "B"}),
    ("i4", 0.5, 0.15, (0.5, ["VSS", "GL", "VSS"], ["alb", "alb"]), (2.0, ["VDD", "GL"], ["alb"]), {"alb": "A"}),
]
X_DRV = 1.3                         # first stage's left end; B lands left of it
STRAP_VSS, STRAP_VDD = (2.0, 4.0), (5.0, 7.0)   # met3 straps, x

_CELLS = {}


class _Draw(Draw):
    # cut arrays snapped to the grid as a whole: a finger whose half width is off the 5 nm grid
    # (3.125, 0.425) had its cuts rounded one by one, some 0.165 apart

    def cuts(self, layer, size, pitch, x1, y1, x2, y2):
        nx = max(1, int((x2 - x1 - size) / pitch + 1e-9) + 1)
        ny = max(1, int((y2 - y1 - size) / pitch + 1e-9) + 1)
        x0 = um((x1 + x2) / 2 - ((nx - 1) * pitch + size) / 2)
        y0 = um((y1 + y2) / 2 - ((ny - 1) * pitch + size) / 2)
        s, p = um(size), um(pitch)
        for i in range(nx):
            for j in range(ny):
                self.cell.shapes(self.L[layer]).insert(db.Box(x0 + i * p, y0 + j * p, x0 + i * p + s, y0 + j * p + s))
        return nx * ny


def _centres(x0, l, islands):
    # strip and gate centres of a mos_row, as it draws them
    strips, gates = [], []
    x = x0
    for snets, gnets in islands:
        n = len(gnets)
        strips += [(x + k * (SD + l) + SD / 2, net) for k, net in enumerate(snets)]
        gates += [(x + SD + k * (SD + l) + l / 2, net) for k, net in enumerate(gnets)]
        x += n * (SD + l) + SD + GAP
    return strips, gates, x - GAP


def _poly_pads(d, gates, yc, l):
    # gate contact pads where the gate is narrower than licon + 2 x 0.05
    if l < 0.27:
        for gx, _ in gates:
            d.box("poly", gx - 0.135, yc - 0.165, gx + 0.135, yc + 0.165)


def _tap_strip(d, x1, x2, y1, y2, kind):
    d.box("tap", x1, y1, x2, y2)
    d.box("li", x1, y1, x2, y2)
    d.box("met1", x1, y1, x2, y2)
    d.box("nsdm" if kind == "n" else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    d.licons(x1 + 0.2, y1, x2 - 0.2, y2)
    d.mcons(x1 + 0.2, y1, x2 - 0.2, y2)


def _cached(ly, name):
    c = ly.cell(name)
    return (c, _CELLS[name]) if c is not None and name in _CELLS else None


def _driver(ly):
    hit = _cached(ly, "wendac_ladder_bbm")
    if hit:
        return hit
    cell = ly.create_cell("wendac_ladder_bbm")
    d = _Draw(ly, cell)
    box = d.box
    yr = {"A": Y_RA, "B": Y_RB}
    pts = {"A": [], "B": []}             # li row -> (x, net): gate pads, taps, landings
    outs = {}                            # output net -> (x of the n strip, x of the p strip, p top)
    land = {}                            # landing -> x
    gx_all, xn_end, xp_end = [], 0.0, 0.0
    n_dev = 0

    def strip(cx, y0, w):
        d.licons(cx - 0.085, y0 + 0.12, cx + 0.085, y0 + w - 0.12)
        box("li", cx - 0.125, y0 + 0.04, cx + 0.125, y0 + w - 0.04)

    def mcon_col(cx, y0, w):
        d.mcons(cx - 0.085, y0 + 0.12, cx + 0.085, y0 + w - 0.12)

    def via(x, y, m1=True):
        if m1:
            box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        box("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        d.vias(x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def landing(x, row, net):
        y = yr[row]
        box("li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
        box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        d.mcons(x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        pts[row].append((x, net))

    x = X_DRV
    for name, gap, l, (wn, sn, gn), (wp, sp, gp), rows in STAGES:
        x += gap
        if name == "nand":
            land["g1"] = x - gap / 2
        elif name == "i1":
            land["g1b"] = x - gap / 2
        elif name == "nor":
            land["g2"] = x - gap / 2
        on = {}
        for kind, y0, w, snets, gnets in (("n", Y_DN, wn, sn, gn), ("p", Y_DP, wp, sp, gp)):
            n = len(gnets)
            box("diff", x, y0, x + n * (SD + l) + SD, y0 + w)
            if kind == "n":
                xn_end = x + n * (SD + l) + SD
            else:
                xp_end = x + n * (SD + l) + SD
            n_dev += n
            for k, net in enumerate(snets):
                cx = x + k * (SD + l) + SD / 2
                strip(cx, y0, w)
                if net == "p2":          # p2a-p2b middle strip: diffusion only
                    continue
                if net == "x1":          # n1a-n1b nodes: li under the row
                    box("li", cx - 0.125, 1.3, cx + 0.125, y0 + 0.04)
                    on.setdefault("x1", []).append(cx)
                    continue
                mcon_col(cx, y0, w)
                if net == "VSS":
                    box("met1", cx - 0.145, Y_PTAP[0], cx + 0.145, y0 + w - 0.06)
                elif net == "VDD":
                    box("met1", cx - 0.145, y0 + 0.06, cx + 0.145, Y_VDD[1])
                else:
                    o = outs.setdefault(net, {})
                    o[kind] = cx
                    if kind == "p":
                        o["ptop"] = y0 + w
        if "x1" in on:
            box("li", min(on["x1"]) - 0.125, 1.3, max(on["x1"]) + 0.125, 1.55)
        ptop = Y_DP + wp
        for k, net in enumerate(gn):
            gx = x + SD + k * (SD + l) + l / 2
            gx_all.append(gx)
            shared = k < len(gp)
            if shared:
                assert gp[k] == net
            y = yr[rows[net]]
            box("poly", gx - l / 2, Y_DN - 0.15, gx + l / 2, ptop + 0.15 if shared else y + 0.165)
            if l < 0.27:
                box("poly", gx - 0.135, y - 0.165, gx + 0.135, y + 0.165)
            box("licon", gx - 0.085, y - 0.085, gx + 0.085, y + 0.085)
            box("li", gx - 0.165, y - 0.165, gx + 0.165, y + 0.165)
            pts[rows[net]].append((gx, net))
        x = max(xn_end, xp_end)
    assert x <= X_END - 0.45, x

    # stage outputs: n strip to p strip in met1 (a jog where they differ), a tap on the consumer's row
    jog = {"nh": 3.25, "al": 3.1}
    consumer = {}
    for name, _, _, _, _, rows in STAGES:
        for net, row in rows.items():
            consumer.setdefault(net, row)

    for net, o in outs.items():
        xn, xp, pt = o["n"], o["p"], o["ptop"]
        if xn == xp:
            box("met1", xn - 0.145, Y_DN + 0.06, xn + 0.145, pt - 0.06)
        else:
            yj = jog[net]
            box("met1", xn - 0.145, Y_DN + 0.06, xn + 0.145, yj + 0.145)
            box("met1", xp - 0.145, yj - 0.145, xp + 0.145, pt - 0.06)
            x2 = land["g1b"] if net == "nh" else max(xn, xp)
            box("met1", min(xn, xp) - 0.145, yj - 0.145, x2 + 0.145, yj + 0.145)
        if net in consumer and net != "nh":
            row = consumer[net]
            y = yr[row]
            box("li", xp - 0.165, y - 0.165, xp + 0.165, y + 0.165)
            d.mcons(xp - 0.085, y - 0.085, xp + 0.085, y + 0.085)
            pts[row].append((xp, net))

    # B: from the left edge over the pfets, down to i0 (row A), the NAND and the NOR (row B)
    xl0 = X_DRV - 0.35
    d.track(Y_B, 0.0, land["g2"] + 0.16)
    for xb, row in ((xl0, "A"), (land["g1"], "B"), (land["g2"], "B")):
        landing(xb, row, "B")
        via(xb, yr[row])
        box("met2", xb - 0.16, yr[row], xb + 0.16, Y_B)
    # BD: in li from d3 to the NAND, in met2 on row A from there to the NOR
    for xb in (land["g1b"], land["g2"]):
        landing(xb, "A", "BD")
        via(xb, Y_RA)
    d.track(Y_RA, land["g1b"] - 0.16, land["g2"] + 0.16)
    # nh: the jog's met1 onto row B beside i1
    xb = land["g1b"]
    box("li", xb - 0.165, Y_RB - 0.165, xb + 0.165, Y_RB + 0.165)
    box("met1", xb - 0.145, jog["nh"] - 0.145, xb + 0.145, Y_RB + 0.16)
    d.mcons(xb - 0.085, Y_RB - 0.085, xb + 0.085, Y_RB + 0.085)
    pts["B"].append((xb, "nh"))

    # li rows: one bar over each run of one net's points; runs of different nets 0.17 apart
    for row, pp in pts.items():
        pp.sort()
        runs = []
        for px, net in pp:
            if runs and runs[-1][0] == net:
                runs[-1][2] = px
            else:
                runs.append([net, px, px])
        for (n1, a1, b1), (n2, a2, b2) in zip(runs, runs[1:]):
            assert a2 - b1 >= 0.33 + 0.17, (row, n1, n2, b1, a2)
        y = yr[row]
        for net, a, b in runs:
            box("li", a - 0.165, y - 0.165, b + 0.165, y + 0.165)

    # outputs: GH down to a track over the VSS rail, GL onto its switch track, GHB up (from make_slice)
    out = {}
    xg = outs["GH"]["n"]
    box("met1", xg - 0.145, 1.25, xg + 0.145, Y_DN + 0.1)
    box("met1", xg - 0.16, 1.25, xg + 0.16, 1.57)
    via(xg, 1.41, m1=False)
    box("met2", xg - 0.16, Y_GHO - 0.16, xg + 0.16, 1.57)
    out["GH"] = (xg, Y_GHO)
    xg = outs["GL"]["n"]
    via(xg, 1.975, m1=False)
    box("met2", xg - 0.16, 1.815, xg + 0.16, Y_GL + 0.16)
    out["GL"] = (xg, Y_GL)
    xg = outs["GHB"]["p"]
    via(xg, 5.5, m1=False)
    out["GHB"] = (xg, 5.5)

    # implants, npc, local VDD rail (to the VDD strap), n-well
    box("nsdm", X_DRV - 0.125, Y_DN - 0.125, xn_end + 0.125, Y_DN + 0.5 + 0.125)
    box("psdm", X_DRV - 0.125, Y_DP - 0.125, xp_end + 0.125, Y_DP + 2.0 + 0.125)
    box("npc", min(gx_all) - 0.185, Y_RA - 0.185, max(gx_all) + 0.185, Y_RB + 0.185)
    _tap_strip(d, 1.0, X_END - 0.4, Y_VDD[0], Y_VDD[1], "n")
    x1, x2 = STRAP_VDD
    box("met2", x1, Y_VDD[0], x2, Y_VDD[1])
    d.vias(x1 + 0.1, Y_VDD[0] + 0.085, x2 - 0.1, Y_VDD[1] - 0.085)
    d.vias2(x1 + 0.1, Y_VDD[0] + 0.1, x2 - 0.1, Y_VDD[1] - 0.1)
    box("nwell", 0.7, Y_NW_DRV[0], X_END, Y_NW_DRV[1])
    info = {"x_end": X_END, "out": out, "y_b": Y_B, "n_dev": n_dev}
    _CELLS[cell.name] = info
    return cell, info


def _fingers(w, nf):
    wf = round(w / nf, 4)
    assert abs(wf * nf - w) < 1e-9 and abs(wf * 200 - round(wf * 200)) < 1e-6, (w, nf)
    return wf


def _ext(ends):
    # diffusion beyond a VREF end strip for 1 or 2 more contact columns
    return 0.25 + 0.35 * (ends - 1)


def _row_len(dev, l):
    _, isl, ends = dev
    return sum(n * (SD + l) + SD for n in isl) + (2 * _ext(ends) + 0.4) * (len(isl) - 1)


def _zones(ly):
    _, di = _driver(ly)
    e = _ext(2)
    x_l0 = di["x_end"] + 1.0 + e                             # VREFL switch row
    wl = max(_row_len(v[2], L_NL) for v in SW.values())
    x_h0 = x_l0 + wl + 2.0 + 2 * e                           # VREFH nfet and pfet rows
    wh = max(max(_row_len(v[0], L_NH), _row_len(v[1], L_PH)) for k, v in SW.items() if k != "t")
    return {"xl": (x_l0, x_l0 + wl), "xh": (x_h0, x_h0 + wh), "w": round(x_h0 + wh + e + 1.5, 3)}


def slice_width(ly):
    return _zones(ly)["w"]


def _switch(d, x0, y0, dev, l, kind, vref, bus, s_track, g_net, g_y, lvt, hw):
    # one switch row from x0, diffusion bottom y0; nfets gates down and buses up, pfets the other
    # way; VREF strips widened in metal 1 up to their bus, end strips with more contact columns
    w, isl, ends = dev
    ext = _ext(ends)
    wf = _fingers(w, sum(isl))
    up = kind == "p"
    ytop = y0 + wf
    yc = ytop + GC if up else y0 - GC
    x = x0
    gates = []
    cnt = {"m1w": 0.0, "vias": 0, "mcons": 0}
    ncol = max(1, int((wf - 0.24 - 0.17) / 0.36 + 1e-9) + 1)       # contacts a column, as drawn
    m1 = (bus[0], ytop - 0.06) if up else (y0 + 0.06, bus[1])
    for n in isl:
        strips = [vref if k % 2 == 0 else "S" for k in range(n + 1)]
        one = [(strips, [g_net] * n)]
        d.mos_row(x, y0, wf, l, one, kind, up, {vref: ((bus[0] + bus[1]) / 2, bus[1] - bus[0], "met1"), "S": s_track},
                  {g_net: g_y}, lvt=lvt)
        st, gt, xr = _centres(x, l, one)
        gates += gt
        for k, (cx, net) in enumerate(st):
            if net != vref:
                continue
            x1, x2 = cx - hw, cx + hw
            cols = 1
            for end, sgn in ((k == 0, -1), (k == len(st) - 1, 1)):
                if not end:
                    continue
                xe = cx + sgn * SD / 2                                # diffusion edge
                d.box("diff", xe, y0, xe + sgn * ext, ytop)
                d.box("li", xe + sgn * ext, y0 + 0.04, cx, ytop - 0.04)
                for j in range(ends):
                    a, b = xe + sgn * (0.005 + 0.34 * j), xe + sgn * (0.175 + 0.34 * j)
                    d.licons(min(a, b), y0 + 0.12, max(a, b), ytop - 0.12)
                    a, b = xe + sgn * (0.025 + 0.36 * j), xe + sgn * (0.195 + 0.36 * j)
                    d.mcons(min(a, b), y0 + 0.12, max(a, b), ytop - 0.12)
                if sgn < 0:
                    x1 = xe - ext - 0.05
                else:
                    x2 = xe + ext + 0.05
                cols += ends
            d.box("met1", x1, m1[0], x2, m1[1])
            cnt["vias"] += d.vias(x1 + 0.085, bus[0] + 0.085, x2 - 0.085, bus[1] - 0.085)
            cnt["m1w"] += x2 - x1
            cnt["mcons"] += cols * ncol
        x = xr + 2 * ext + 0.4
    xr = x - 2 * ext - 0.4
    _poly_pads(d, gates, yc, l)
    d.track(g_y, min(g for g, _ in gates) - 0.16, max(g for g, _ in gates) + 0.16)
    imp = "psdm" if up else "nsdm"
    d.box(imp, x0 - ext - 0.125, y0 - 0.125, xr + ext + 0.125, ytop + 0.125)
    if lvt:
        d.box("lvtn", x0 - ext - 0.3, min(y0, yc) - 0.3, xr + ext + 0.3, max(ytop, yc) + 0.3)
    d.box("met2", x0 - ext - 0.3, bus[0], xr + ext + 0.3, bus[1])
    cnt["xr"] = xr
    cnt["wf"] = wf
    cnt["bus"] = (x0 - ext - 0.3, bus[0], xr + ext + 0.3, bus[1])
    cnt["run"] = (bus[0] - (y0 + wf / 2)) if not up else (y0 + wf / 2 - bus[1])
    return cnt


def _ron_path(n_via2, bus, m1w, run, n_via, n_mcon):
    # strap to diffusion contacts: via2 array, met2 bus across its height, the VREF met1 strips in
    # parallel (total width m1w) from the bus edge to mid-finger, vias, mcons
    bx1, by1, bx2, by2 = bus
    return (R_VIA2 / n_via2 + R_M12 * (by2 - by1) / (bx2 - bx1) + R_VIA / n_via
            + R_M12 * run / m1w + R_MCON / n_mcon)


def make_slice(ly, bit):
    key = 3 if bit in (2, 1, 0) else bit
    hit = _cached(ly, "wendac_ladder_slice_%s" % key)
    if hit:
        return hit
    z = _zones(ly)
    W = z["w"]
    cell = ly.create_cell("wendac_ladder_slice_%s" % key)
    d = _Draw(ly, cell)
    sw = SW[key]
    info = {"pins": {}, "straps": {}, "vref_ohm": {}, "tap_y": {}, "n_dev": 0}
    has_drv = key != "t"
    if has_drv:
        dcell, di = _driver(ly)
        cell.insert(db.CellInstArray(dcell.cell_index(), db.Trans()))
        info["pins"]["B"] = (0.0, di["y_b"], "met2")
        info["n_dev"] += di["n_dev"]

    # ---- switch rows (nfets: gates down, buses up; pfet: gates up, buses down)
    assert not any(a <= _fingers(sw[2][0], sum(sw[2][1])) < b for a, b in NBIN_BAD)
    rows_n = [("VREFL", sw[2], L_NL, z["xl"][0], Y_GL, False)]
    if has_drv:
        rows_n.append(("VREFH", sw[0], L_NH, z["xh"][0], Y_GH, True))
    ytop_n = Y_SWN + max(_fingers(r[1][0], sum(r[1][1])) for r in rows_n)
    bus_vn = (ytop_n + 0.4, ytop_n + 2.7)        # VREF buses of the nfet rows
    bus_s = (ytop_n + 3.0, ytop_n + 4.8)         # switch node s: nfet vias low, pfet vias high
    bus_vp = (ytop_n + 5.1, ytop_n + 7.4)        # VREFH bus of the pfet row
    y_s = sum(bus_s) / 2
    s_n, s_p = (ytop_n + 3.4, 0.8, "met2"), (ytop_n + 4.4, 0.8, "met2")
    paths = {}
    x_s0 = W

    def path(c, zx):
        bx1, by1, bx2, by2 = c["bus"]
        n2 = d.vias2(max(bx1, zx[0] - 0.4) + 0.1, by1 + 0.1, min(bx2, zx[1] + 0.4) - 0.1, by2 - 0.1)
        return _ron_path(n2, c["bus"], c["m1w"], c["run"], c["vias"], c["mcons"])

    for net, dev, l, x0, yg, lvt in rows_n:
        c = _switch(d, x0, Y_SWN, dev, l, "n", net, bus_vn, s_n, net + "_g", yg, lvt, 0.35)
        x_s0 = min(x_s0, c["bus"][0])
        paths[net + "_n"] = path(c, z["xl"] if net == "VREFL" else z["xh"])
        info["tap_y"][net] = sum(bus_vn) / 2
        info["n_dev"] += sum(dev[1])
    d.box("met2", x_s0, bus_s[0], W, bus_s[1])   # s, out to the right edge
    d.label("S", "met2", W - 0.3, y_s)
    info["pins"]["S"] = (W, y_s, "met2")

    if has_drv:
        wfp = _fingers(sw[1][0], sum(sw[1][1]))
        x0 = z["xh"][0]
        y0p = bus_vp[1] + 0.9
        y_ghb = y0p + wfp + GC + 0.7
        c = _switch(d, x0, y0p, sw[1], L_PH, "p", "VREFH", bus_vp, s_p, "ghb", y_ghb, True, 0.5)
        xr = c["xr"]
        paths["VREFH_p"] = path(c, z["xh"])
        d.box("nwell", x0 - _ext(2) - 0.8, y0p - 0.8, xr + _ext(2) + 0.8, Y_NW_TOP)
        info["n_dev"] += sum(sw[1][1])
        # n-tap over the pfet row (p-diff within 15 um of an n-tap), on a metal-1 bar to the VDD rail
        y_nt = y_ghb + 0.6
        _tap_strip(d, x0 - 0.3, xr + 0.3, y_nt, y_nt + 0.5, "n")
        d.box("met1", xr - 0.7, y_nt, xr + 0.3, Y_NTAP[1])
        # driver outputs: GH over the VSS rail and up between the switch rows, GL on its track, GHB up
        out = di["out"]
        xg, yg = out["GH"]
        d.track(Y_GHO, xg - 0.16, X_GHJ + 0.16)
        d.box("met2", X_GHJ - 0.16, Y_GHO - 0.16, X_GHJ + 0.16, Y_GH + 0.16)
        d.track(Y_GH, X_GHJ - 0.16, z["xh"][0] + 1.0)
        xg, yg = out["GL"]
        d.track(Y_GL, xg - 0.16, z["xl"][0] + 1.0)
        xg, yg = out["GHB"]
        d.box("met2", xg - 0.16, yg - 0.16, xg + 0.16, y_ghb + 0.16)
        d.track(y_ghb, xg - 0.16, xr - 0.3)
        h = H
        info["vref_ohm"]["VREFH"] = max(paths["VREFH_n"], paths["VREFH_p"])
    else:
        h = bus_s[1] + 1.4
    info["vref_ohm"]["VREFL"] = paths["VREFL_n"]

    # ---- taps, rails, straps
    _tap_strip(d, 1.0, W - 1.0, Y_PTAP[0], Y_PTAP[1], "p")
    straps = {"VSS": STRAP_VSS + ("met3",), "VDD": STRAP_VDD + ("met3",),
              "VREFL": (z["xl"][0] - 0.4, z["xl"][1] + 0.4, "met3"),
              "VREFH": (z["xh"][0] - 0.4, z["xh"][1] + 0.4, "met3")}
    if has_drv:
        _tap_strip(d, 1.0, W - 1.0, Y_NTAP[0], Y_NTAP[1], "n")
        d.box("nwell", 0.7, Y_NTAP[0] - 0.5, W - 0.7, Y_NW_TOP)
    for net, (x1, x2, _) in straps.items():
        d.box("met3", x1, 0.0, x2, h)
    for net, ry in (("VSS", Y_PTAP), ("VDD", Y_NTAP)):
        if net == "VDD" and not has_drv:
            continue
        x1, x2, _ = straps[net]
        d.box("met2", x1, ry[0], x2, ry[1])
        d.vias(x1 + 0.1, ry[0] + 0.085, x2 - 0.1, ry[1] - 0.085)
        d.vias2(x1 + 0.1, ry[0] + 0.1, x2 - 0.1, ry[1] - 0.1)
    if not has_drv:
        # the termination's gate on VDD: its gate track runs under the VDD strap
        x1, x2, _ = straps["VDD"]
        d.track(Y_GL, x1, z["xl"][0] + 1.0, 0.6)
        d.vias2(x1 + 0.1, Y_GL - 0.2, x2 - 0.1, Y_GL + 0.2)
    info["straps"] = straps
    info["h"] = round(h, 3)
    assert abs(info["h"] * 200 - round(info["h"] * 200)) < 1e-6
    for k in ("pins", "straps"):
        info[k] = {n: tuple(round(v, 3) if isinstance(v, float) else v for v in t) for n, t in info[k].items()}
    for k in ("vref_ohm", "tap_y"):
        info[k] = {n: round(v, 3) for n, v in info[k].items()}
    _CELLS[cell.name] = info
    return cell, info


def _slice_w():
    ly = db.Layout()
    ly.dbu = 0.001
    return round(slice_width(ly), 3)


SLICE_W = _slice_w()
READY = True
