# Drawing on the kit's GDS layers with klayout.db: the primitives that every drawn block of wendac
# shares (boxes on a 5 nm grid, contact arrays, labels, guard rings, rows of MOS fingers).
import klayout.db as db

SD = 0.5      # source/drain strip between gates: licon 0.17 with 0.165 to each gate (>= 0.055)
GC = 0.5      # gate contact centre beyond the diffusion edge (licon to diff >= 0.19 + margin)
TP = 0.6      # metal-2 track pitch
TW = 0.32     # metal-2 track width (via enclosure 0.085)
GAP = 0.5     # diffusion break between islands of one row (>= 0.27)
RING = 0.5    # guard-ring tap width (licon enclosure 0.165 >= 0.12)
EDGE = 0.8    # ring inner edge to the first diffusion

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20),
    "polyres": (66, 13), "areaid.sub": (81, 53),
    "li.label": (67, 5), "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
    "met4.label": (71, 5), "li.pin": (67, 16), "met1.pin": (68, 16), "met2.pin": (69, 16),
    "met3.pin": (70, 16), "met4.pin": (71, 16),
}


def um(v):
    return int(round(v * 200)) * 5      # nm, on the 5 nm grid


def ab_strips(pat, drain, src):
    """Strip nets for a row of A/B fingers that share diffusion: alternately drain and source,
    so the pattern must pair like fingers (ABBA...): each drain strip is between two fingers
    of one device, each source strip between two of the pair."""
    out = [drain[pat[0]]]
    for k, d in enumerate(pat):
        if out[-1] == src:
            out.append(drain[d])
        else:
            assert out[-1] == drain[d], "pattern %s cannot share diffusion" % pat
            out.append(src)
    return out


def row_len(islands, l):
    return sum(len(g) * (SD + l) + SD for _, g in islands) + GAP * (len(islands) - 1)


class Draw:
    """Shapes into one cell of a layout."""

    def __init__(self, ly, cell):
        self.ly, self.cell = ly, cell
        self.L = {k: ly.layer(*v) for k, v in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.L[layer]).insert(
            db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def cuts(self, layer, size, pitch, x1, y1, x2, y2):
        """An array of square cuts centred in the box (x1..x2, y1..y2)."""
        nx = max(1, int((x2 - x1 - size) / pitch + 1e-9) + 1)
        ny = max(1, int((y2 - y1 - size) / pitch + 1e-9) + 1)
        x0 = (x1 + x2) / 2 - ((nx - 1) * pitch + size) / 2
        y0 = (y1 + y2) / 2 - ((ny - 1) * pitch + size) / 2
        for i in range(nx):
            for j in range(ny):
                cx, cy = x0 + i * pitch, y0 + j * pitch
                self.box(layer, cx, cy, cx + size, cy + size)
        return nx * ny

    def licons(self, x1, y1, x2, y2):
        return self.cuts("licon", 0.17, 0.34, x1, y1, x2, y2)

    def mcons(self, x1, y1, x2, y2):
        return self.cuts("mcon", 0.17, 0.36, x1, y1, x2, y2)

    def vias(self, x1, y1, x2, y2):
        return self.cuts("via", 0.15, 0.32, x1, y1, x2, y2)

    def vias2(self, x1, y1, x2, y2):
        return self.cuts("via2", 0.2, 0.4, x1, y1, x2, y2)

    def label(self, net, layer, x, y):
        """A port (or probe) label on metal, with a pin shape under it."""
        self.cell.shapes(self.L[layer + ".label"]).insert(db.Text(net, db.Trans(db.Point(um(x), um(y)))))
        self.box(layer + ".pin", x - 0.07, y - 0.07, x + 0.07, y + 0.07)

    def track(self, y, x1, x2, w=TW):
        self.box("met2", x1, y - w / 2, x2, y + w / 2)

    def ring(self, x1, y1, x2, y2, kind, met1_sides=""):
        """Guard ring of tap just outside the inner box; li all round, metal 1 on the named sides
        (t, b, l, r). kind 'n': n-tap (nsdm) in the n-well, 'p': p-tap (psdm) on the substrate."""
        imp = "nsdm" if kind == "n" else "psdm"
        sides = {"b": (x1 - RING, y1 - RING, x2 + RING, y1), "t": (x1 - RING, y2, x2 + RING, y2 + RING),
                 "l": (x1 - RING, y1, x1, y2), "r": (x2, y1, x2 + RING, y2)}
        for s, (a, b, c, d) in sides.items():
            self.box("tap", a, b, c, d)
            self.box("li", a, b, c, d)
            self.box(imp, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
            if s in "tb":
                self.licons(a + 0.2, b, c - 0.2, d)
            else:
                self.licons(a, b + 0.2, c, d - 0.2)
            if s in met1_sides:
                self.box("met1", a, b, c, d)
                if s in "tb":
                    self.mcons(a + 0.2, b, c - 0.2, d)
                else:
                    self.mcons(a, b + 0.2, c, d - 0.2)

    def mos_row(self, x0, y0, w, l, islands, kind, gate_up, sd_tracks, g_tracks, lvt=False,
                dummy_to=None, g_bar=()):
        """One row of fingers on a common y0 (diffusion bottom), width w, length l.
        islands: list of (strip_nets, gate_nets), one diffusion each, GAP apart; len(strips) =
        len(gates) + 1. A net named in sd_tracks is (y, height, 'met2'|'met1'): each strip of that
        net runs in metal 1 to the track (a via on met2; on met1 the strip just joins it). Gates
        reach g_tracks[net] (met2 y) from a contact GC beyond the diffusion on the gate side
        (gate_up). An island whose nets are all dummy_to[0] is a dummy: gate, source and drain
        joined in li at the gate-contact level and taken in li sideways to the ring's li, at
        x = dummy_to[1] (left end of the row) or dummy_to[2] (right end). Gates of a net in g_bar
        end on a metal-1 bar drawn by the caller, with no via of their own.
        Returns (x_left, x_right) of the diffusion."""
        box = self.box
        s = 1 if gate_up else -1
        ytop, ybot = y0 + w, y0
        yc = (ytop + GC) if gate_up else (ybot - GC)           # gate contact centre
        x = x0
        gx = []                                                # gate centres of the row, for npc
        for strips, gates in islands:
            xs = x
            n = len(gates)
            box("diff", xs, ybot, xs + n * (SD + l) + SD, ytop)
            dummy = dummy_to is not None and set(strips) | set(gates) == {dummy_to[0]}
            scx = [xs + k * (SD + l) + SD / 2 for k in range(n + 1)]
            for k, net in enumerate(strips):
                cx = scx[k]
                self.licons(cx - 0.085, ybot + 0.12, cx + 0.085, ytop - 0.12)
                if dummy:                                      # li up (or down) to the contact level
                    box("li", cx - 0.125, ybot + 0.04, cx + 0.125, ytop - 0.04)
                    box("li", cx - 0.125, yc, cx + 0.125, ytop - 0.04 if gate_up else ybot + 0.04)
                    continue
                box("li", cx - 0.125, ybot + 0.04, cx + 0.125, ytop - 0.04)
                self.mcons(cx - 0.085, ybot + 0.12, cx + 0.085, ytop - 0.12)
                ty, th, tl = sd_tracks[net]
                # metal 1 strip from the far end of the diffusion to the track on the S/D side
                if gate_up:
                    box("met1", cx - 0.145, ty - th / 2 if tl == "met1" else ty - max(th / 2, 0.16), cx + 0.145, ytop - 0.06)
                else:
                    box("met1", cx - 0.145, ybot + 0.06, cx + 0.145, ty + th / 2 if tl == "met1" else ty + max(th / 2, 0.16))
                if tl == "met2":
                    self.vias(cx - 0.075, ty - th / 2 + 0.01, cx + 0.075, ty + th / 2 - 0.01)
            for k, net in enumerate(gates):
                gx0 = xs + SD + k * (SD + l)
                gcx = gx0 + l / 2
                gx.append(gcx)
                # poly: 0.15 end cap on the S/D side, to the contact (enclosure 0.08) on the gate side
                if gate_up:
                    box("poly", gx0, ybot - 0.15, gx0 + l, yc + 0.165)
                else:
                    box("poly", gx0, yc - 0.165, gx0 + l, ytop + 0.15)
                box("licon", gcx - 0.085, yc - 0.085, gcx + 0.085, yc + 0.085)
                box("li", gcx - 0.165, yc - 0.165, gcx + 0.165, yc + 0.165)
                if dummy:
                    continue
                box("mcon", gcx - 0.085, yc - 0.085, gcx + 0.085, yc + 0.085)
                ty = g_tracks[net]
                box("met1", gcx - 0.145, yc - 0.145 * s, gcx + 0.145, ty + 0.16 * s)
                if net not in g_bar:
                    self.vias(gcx - 0.075, ty - 0.075, gcx + 0.075, ty + 0.075)
            if dummy:                                          # G = S = D in li, out to the ring
                box("li", scx[0] - 0.125, yc - 0.165, scx[-1] + 0.125, yc + 0.165)
                if xs == x0:
                    box("li", dummy_to[1], yc - 0.165, scx[0], yc + 0.165)
                else:
                    box("li", scx[-1], yc - 0.165, dummy_to[2], yc + 0.165)
            x = xs + n * (SD + l) + SD + GAP
        xr = x - GAP
        box("nsdm" if kind == "n" else "psdm", x0 - 0.125, ybot - 0.125, xr + 0.125, ytop + 0.125)
        box("npc", min(gx) - 0.185, yc - 0.185, max(gx) + 0.185, yc + 0.185)
        if lvt:
            # lvtn over the whole row and its gate contacts (>= 0.18 round every gate)
            box("lvtn", x0 - 0.3, min(ybot, yc) - 0.3, xr + 0.3, max(ytop, yc) + 0.3)
        return x0, xr
