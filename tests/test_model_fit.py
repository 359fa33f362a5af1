import math
import os
import sys

import numpy as np

from common import ROOT, call, check, must_raise, near

sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_fit  # noqa: E402

RA, RB, C1, C2 = 60e3, 10e3, 0.45e-12, 1.3e-12
TD, TMH, TML = 3.8e-9, 1.5e-9, 0.2e-9


def thevenin_known():
    # every leg of bits 6..0 on VREFH: 127/128 of the span behind 2R; none connected: the
    # termination's 2R to VREFL seen through the chain, 9R
    fr, rr = model_fit.lad_thevenin(0xff, 0x7f)
    near(fr, 127 / 128, 1e-12, "source, 0x7F")
    near(rr, 2.0, 1e-12, "resistance, 0x7F")
    fr, rr = model_fit.lad_thevenin(0x80, 0x7f)
    near(fr, 0.0, 1e-12, "source, bits 6..0 open")
    near(rr, 9.0, 1e-12, "resistance, bits 6..0 open")
    # bit 6 alone connected, on VREFH: its 2R against the termination's 2R and the six series R
    # below it (8R) to VREFL, plus the series R to VLAD
    fr, rr = model_fit.lad_thevenin(0x40, 0x40)
    near(fr, 0.8, 1e-12, "source, bit 6 alone")
    near(rr, 2.6, 1e-12, "resistance, bit 6 alone")


def window_levels():
    # before the break the old code's level less the new one's; long after, 0
    tt = np.array([-1e-9, 5e-6])
    for c0, c1 in ((0x00, 0xff), (0xff, 0x00), (0x7f, 0x80), (0x80, 0x7f)):
        v = model_fit.lad_window(tt, RA, RB, C1, C2, c0, c1, TD, TMH, TML, 0.6)
        near(float(v[0]), 0.6 * (c0 - c1) / 256, 1e-9, "level before the break, %02X to %02X" % (c0, c1))
        near(float(v[1]), 0.0, 1e-9, "level at the end, %02X to %02X" % (c0, c1))


def window_gap_order():
    # either carry: with the legs going to VREFL joined first (the make to VREFH late) VLAD is
    # lower than with the legs going to VREFH joined first
    tt = np.arange(0.05e-9, 5e-9, 0.05e-9)
    for c0, c1 in ((0x7f, 0x80), (0x80, 0x7f)):
        h_late = model_fit.lad_window(tt, RA, RB, C1, C2, c0, c1, 0.0, 5e-9, 0.0, 0.6)
        l_late = model_fit.lad_window(tt, RA, RB, C1, C2, c0, c1, 0.0, 0.0, 5e-9, 0.6)
        d = l_late - h_late
        check(np.all(d > 0), "%02X to %02X: the make to VREFH late is not the lower by %.3g V" % (c0, c1, d.min()))


def lad_record(noise=0.0):
    """a ladder-alone record made by the twin itself, on the model bench's schedule"""
    sc = dict(L0=100e-9, L1=350e-9, L2=600e-9, L3=850e-9, L4=1100e-9, L5=1350e-9, LE=1600e-9)
    t = np.arange(0.0, sc["LE"], 0.1e-9)
    vdd, tb = 1.8, 0.3e-9                # B7 crosses vdd/2 0.3 ns after each edge
    rl = (RA + RB) / 2
    v = np.full(len(t), 0.2)
    b7 = np.zeros(len(t))
    edges = ((sc["L0"], 0x00, 0xff), (sc["L1"], 0xff, 0x00), (sc["L3"], 0x00, 0x7f), (sc["L4"], 0x7f, 0x80),
             (sc["L5"], 0x80, 0x7f))
    for k, (te, c0, c1) in enumerate(edges):
        tn = edges[k + 1][0] if k + 1 < len(edges) else sc["LE"] + 1e-9
        m = (t >= te) & (t < tn)
        v[m] = 0.2 + 0.6 * c1 / 256 + model_fit.lad_window(t[m] - te - tb, RA, RB, C1, C2, c0, c1, TD, TMH, TML, 0.6)
        # B7 through vdd/2 at te + tb, a 0.1 ns ramp
        x = np.clip((t[m] - te - tb) / 0.1e-9 + 0.5, 0.0, 1.0)
        b7[m] = vdd * ((c0 >> 7) + ((c1 >> 7) - (c0 >> 7)) * x)
    m = t >= sc["L2"]
    v[m] += model_fit.lad_inj(t[m] - sc["L2"], RA, RB, C1, C2, 1e-6)
    # the first window's level before L0
    v[t < sc["L0"]] = 0.2
    if noise:
        v = v + noise * np.sin(t / 3.1e-9)
    return t, v, b7, vdd, sc


def fit_known():
    t, v, b7, vdd, sc = lad_record()
    kind, got = call(model_fit.fit_ladder, t, v, b7, vdd, sc)
    check(kind == "value", "failed on a good record: %s" % (got,))
    near(got["ra"] + got["rb"], RA + RB, 0.002 * (RA + RB), "ra + rb")
    near(got["ra"], RA, 0.05 * RA, "ra")
    near(got["td"], TD, 0.2e-9, "break")
    near(got["tmh"], TMH, 0.2e-9, "make to VREFH")
    for (pt, pf) in got["peaks"]:
        near(pf, pt, 0.05 * abs(pt), "carry peak of the fit")


def fit_no_rise():
    t, v, b7, vdd, sc = lad_record()
    m = t >= sc["L2"]
    v = v.copy()
    v[m] -= model_fit.lad_inj(t[m] - sc["L2"], RA, RB, C1, C2, 2e-6)
    must_raise(model_fit.fit_ladder, t, v, b7, vdd, sc)


def fit_no_b7():
    t, v, b7, vdd, sc = lad_record()
    must_raise(model_fit.fit_ladder, t, v, np.zeros(len(t)), vdd, sc)


CASES = [
    ("lad_thevenin_known", thevenin_known),
    ("lad_window_levels", window_levels),
    ("lad_window_make_order", window_gap_order),
    ("fit_ladder_known", fit_known),
    ("fit_ladder_no_rise", fit_no_rise),
    ("fit_ladder_no_b7_edge", fit_no_b7),
]
