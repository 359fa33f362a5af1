import math
import os
import sys

import numpy as np

from common import ROOT, call, check, must_raise, near

sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402

BAND = 1.2e-3
T1, TW = 200e-9, 1e-6            # the settle bench's fast mode
TC2, TC3, TEND = T1 + TW, T1 + 2 * TW, T1 + 3 * TW
H = 0.1e-9
DELAY = 8e-9                     # from the CLK edge to the start of the step


def tri(x, centre, peak, half):
    return peak * np.clip(1 - np.abs(x - centre) / half, 0, None)


def steps(s_rise, s_fall, v0=0.2, vf=0.8, v1=0.2, bumps=(), end=TEND):
    """0 -> full scale at TC2 and back at TC3, each an exponential from DELAY after its edge whose
    last exit from the 1.2 mV band is s_rise or s_fall after the edge; bumps (edge, centre, peak,
    half-width) add triangles after an edge"""
    t = np.arange(int(round(end / H)) + 1) * H
    tr = (s_rise - DELAY) / math.log((vf - v0) / BAND)
    tf = (s_fall - DELAY) / math.log((vf - v1) / BAND)
    xr = np.clip(t - TC2 - DELAY, 0, None)
    xf = np.clip(t - TC3 - DELAY, 0, None)
    v = np.where(t < TC3, vf - (vf - v0) * np.exp(-xr / tr), v1 + (vf - v1) * np.exp(-xf / tf))
    for edge, centre, peak, half in bumps:
        v = v + tri(t - edge, centre, peak, half)
    return t, v


def rule(t, v):
    kind, got = call(model.settle_rule, t, v, TC2, TC3, TEND, TW)
    check(kind == "value", "failed on a good record: %s" % (got,))
    return got


def settle(s_rise, s_fall, v0, v1, step_mv):
    def case():
        got = rule(*steps(s_rise * 1e-9, s_fall * 1e-9, v0=v0, v1=v1))
        near(got[1], s_rise, 0.15, "rise ns")
        near(got[2], s_fall, 0.15, "fall ns")
        near(got[0], max(s_rise, s_fall), 0.15, "settle ns")
        near(got[3], step_mv, 1e-3, "step mV")
    return case


def last_exit():
    # enters the band about 60 ns after each edge; a 3 mV bump leaves it again up to 162 ns after
    # the rising edge, a -3 mV dip up to 212 ns after the falling one
    t, v = steps(60e-9, 60e-9, bumps=[(TC2, 150e-9, 3e-3, 20e-9), (TC3, 200e-9, -3e-3, 20e-9)])
    got = rule(t, v)
    near(got[1], 162.0, 0.15, "rise ns")
    near(got[2], 212.0, 0.15, "fall ns")
    near(got[0], 212.0, 0.15, "settle ns")


def bad_settle(make):
    def case():
        t, v = make()
        must_raise(model.settle_rule, t, v, TC2, TC3, TEND, TW)
    return case


def nan_final():
    t, v = steps(120e-9, 80e-9)
    v[np.searchsorted(t, TEND - 20e-9)] = np.nan
    return t, v


N, M, OS = 512, 13, 16           # the model bench's sine record


def sine(spurs, dc=0.5, amp=0.29):
    """carrier at bin M plus spurs {bin: dB below the carrier}; bins count cycles in the record"""
    i = np.arange(N * OS)
    v = dc + amp * np.sin(2 * np.pi * M * i / (N * OS))
    for k, (b, db) in enumerate(sorted(spurs.items())):
        v += amp * 10 ** (-db / 20) * np.sin(2 * np.pi * b * i / (N * OS) + 0.7 + k)
    return v


def sfdr(spurs, want):
    def case():
        kind, got = call(model.sfdr_of, sine(spurs), N, M, OS)
        check(kind == "value", "failed on a good record: %s" % (got,))
        near(got, want, 0.01, "sfdr dB")
    return case


def bad_sfdr(v, m=M):
    def case():
        must_raise(model.sfdr_of, v, N, m, OS)
    return case


def with_nan():
    v = sine({3 * M: 50})
    v[1000] = np.nan
    return v


CASES = [
    ("settle_rise_slower", settle(120.0, 80.0, 0.2, 0.21, 590.0)),
    ("settle_fall_slower", settle(80.0, 120.0, 0.21, 0.2, 590.0)),
    ("settle_last_exit", last_exit),
    ("settle_empty_record", bad_settle(lambda: (np.array([]), np.array([])))),
    ("settle_record_ends_before_fall", bad_settle(lambda: steps(120e-9, 80e-9, end=TC3 - 100e-9))),
    ("settle_nan_in_final_window", bad_settle(nan_final)),
    ("sfdr_spur_50db", sfdr({3 * M: 50.0}, 50.0)),
    ("sfdr_spur_62db", sfdr({200: 62.3}, 62.3)),
    ("sfdr_lower_bin_larger", sfdr({5: 50.0, 2 * M: 55.0}, 50.0)),
    ("sfdr_higher_bin_larger", sfdr({5: 55.0, 2 * M: 50.0}, 50.0)),
    ("sfdr_band_edge", sfdr({N // 2: 50.0, N // 2 + 1: 30.0, 3000: 20.0}, 50.0)),
    ("sfdr_short_record", bad_sfdr(sine({3 * M: 50})[:-1])),
    ("sfdr_nan", bad_sfdr(with_nan())),
    ("sfdr_flat_record", bad_sfdr(np.full(N * OS, 0.5))),
    ("sfdr_pure_sine", bad_sfdr(sine({}))),
    ("sfdr_carrier_at_dc", bad_sfdr(sine({3 * M: 50}), m=0)),
    ("sfdr_carrier_at_nyquist", bad_sfdr(sine({3 * M: 50}), m=N // 2)),
    ("sfdr_two_columns", bad_sfdr(np.stack([sine({3 * M: 50})] * 2, axis=1))),
]


HEAD = "# mode=1 step_ns=0.1 t_code=200 t_ref1=1200 t_ref2=2200 t_end=3200 level1=0.5 level2=0.47\n"


def refstep_file(path, late_mv=0.0, first=HEAD, end=3200.0):
    """VOUT at its due levels, but late_mv off 300 ns after the second step (past the 250 ns limit)"""
    t = np.arange(0.05, end, 0.1)
    v = np.where(t < 1200, 0.0, np.where(t < 2200, 0.5, 0.47))
    v = v + np.where((t > 2500) & (t < 2510), late_mv * 1e-3, 0.0)
    with open(path, "w") as f:
        f.write(first)
        for a, b in zip(t, v):
            f.write("%.4f %.9e\n" % (a, b))


def refstep(late_mv, want):
    def fn():
        from common import scratch
        with scratch() as d:
            p = os.path.join(d, "refstep.txt")
            refstep_file(p, late_mv)
            kind, got = call(model.refstep_error, p, 250.0)
            check(kind == "value", "failed on a good record: %s" % (got,))
            near(got, want, 1e-3, "refstep_err_lsb")
    return fn


def bad_refstep(**kw):
    def fn():
        from common import scratch
        with scratch() as d:
            p = os.path.join(d, "refstep.txt")
            refstep_file(p, **kw)
            must_raise(model.refstep_error, p, 250.0)
    return fn


CASES += [
    ("refstep_settled", refstep(0.0, 0.0)),
    ("refstep_late_error", refstep(-4.6875, 2.0)),
    ("refstep_record_ends_early", bad_refstep(end=2600.0)),
    ("refstep_no_event_line", bad_refstep(first="0.0 0.0\n")),
]


GP, GE, GN = 0.0, 600e-9, 1200e-9          # windows of a carry step: before the edge, after it


def carry(v0, vf, bumps, end=GN):
    """v0 until GE, then an exponential to vf (tau 10 ns, from 2 ns after the edge) plus triangles
    (centre after GE, peak, half-width)"""
    t = np.arange(0.0, end + 0.05e-9, 0.1e-9)
    x = np.clip(t - GE - 2e-9, 0, None)
    v = np.where(t < GE, v0, vf + (v0 - vf) * np.exp(-x / 10e-9))
    for centre, peak, half in bumps:
        v = v + tri(t - GE, centre, peak, half)
    return t, v


def glitch(v0, vf, bumps, want_settle, want_glitch):
    def case():
        t, v = carry(v0, vf, bumps)
        kind, got = call(model.step_figures, t, v, GP, GE, GN)
        check(kind == "value", "failed on a good record: %s" % (got,))
        near(got[0], want_settle, 0.15, "settle ns")
        near(got[1], want_glitch, 0.05, "glitch mV")
        near(got[2], (vf - v0) * 1e3, 1e-3, "step mV")
    return case


def bad_glitch(make):
    def case():
        t, v = make()
        must_raise(model.step_figures, t, v, GP, GE, GN)
    return case


def glitch_nan():
    t, v = carry(0.5, 0.50234, [(30e-9, 40e-3, 10e-9)])
    v[np.searchsorted(t, GE + 50e-9)] = np.nan
    return t, v


# a +40 mV triangle at 30 ns (half-width 10 ns) leaves the band last at 30 + 10 (1 - 1.2/40) ns; an
# excursion counts beyond both levels: the tail of the 2.34 mV step below the new level is
# 2.34 exp(-(c - 2 ns) / 10 ns) mV at the centre c, and a dip on a rising step counts below the
# old level, 2.34 mV under the new one
CASES += [
    ("glitch_up_bump", glitch(0.5, 0.50234, [(30e-9, 40e-3, 10e-9)], 39.7, 40.0 - 2.34 * math.exp(-2.8))),
    ("glitch_down_dip", glitch(0.50234, 0.5, [(25e-9, -50e-3, 10e-9)], 34.76, -50.0 + 2.34 * math.exp(-2.3))),
    ("glitch_dip_larger", glitch(0.5, 0.50234, [(20e-9, 30e-3, 5e-9), (60e-9, -45e-3, 5e-9)], 64.87, -45.0 + 2.34)),
    ("glitch_bump_larger", glitch(0.5, 0.50234, [(20e-9, -30e-3, 5e-9), (60e-9, 45e-3, 5e-9)], 64.87, 45.0)),
    ("glitch_none", glitch(0.5, 0.6, [], 2.0 + 10 * math.log(100e-3 / BAND), 0.0)),
    ("glitch_record_short", bad_glitch(lambda: carry(0.5, 0.50234, [], end=GN - 100e-9))),
    ("glitch_nan", bad_glitch(glitch_nan)),
]


def resample_known():
    d = np.array([[0.0, 0.2], [10.0, 0.8], [30.0, 0.8], [40.0, 0.3]])
    kind, got = call(model.resample, d, 2.5e-9, 40e-9)
    check(kind == "value", "failed on a good trace: %s" % (got,))
    g, v = got
    check(len(g) == 17, "%d samples, not 17" % len(g))
    near(v[2], 0.5, 1e-12, "VOUT at 5 ns")
    near(v[14], 0.55, 1e-12, "VOUT at 35 ns")


def resample_short():
    must_raise(model.resample, np.array([[0.0, 0.2], [10.0, 0.8]]), 1e-9, 20e-9)


CASES += [("resample_known", resample_known), ("resample_trace_short", resample_short)]


def area_known():
    # 10 mV decaying with 20 ns onto 0.5 V from 100 ns, in a window of 100 to 1100 ns
    t = np.arange(0.0, 1200e-9, 0.1e-9)
    v = 0.5 + np.where(t >= 100e-9, 10e-3 * np.exp(-(t - 100e-9) / 20e-9), 0.0)
    for sign in (1.0, -1.0):
        kind, got = call(model.glitch_area, t, 0.5 + sign * (v - 0.5), 100e-9, 1100e-9)
        check(kind == "value", "failed on a good record: %s" % (got,))
        near(got, sign * 10e-3 * 20e-9, 1e-13, "glitch area")


def area_level_moves():
    # a step of 2 mV at 100 ns, no glitch: the area is 0 against the final level
    t = np.arange(0.0, 1200e-9, 0.5e-9)
    v = np.where(t >= 100e-9, 0.502, 0.5)
    kind, got = call(model.glitch_area, t, v, 100e-9, 1100e-9)
    check(kind == "value", "failed on a good record: %s" % (got,))
    near(got, 0.0, 1e-15, "glitch area of a clean step")


def area_bad(make):
    def fn():
        t, v, a, b = make()
        must_raise(model.glitch_area, t, v, a, b)
    return fn


def area_nan():
    t = np.arange(0.0, 1200e-9, 1e-9)
    v = np.full(len(t), 0.5)
    v[500] = np.nan
    return t, v, 100e-9, 1100e-9


GHEAD = "# tc1=200.0000 tc2=800.0000 tc3=1400.0000 tc4=1800.0000 t_end=2200.0000\n"


def gtrace_file(path, first=GHEAD, end=2200.0):
    with open(path, "w") as f:
        f.write(first)
        for a in np.arange(0.0, end + 1e-9, 5.0):
            f.write("%.4f %.9e\n" % (a, 0.5))


def gtrace_known():
    from common import scratch
    with scratch() as d:
        p = os.path.join(d, "glitch.txt")
        gtrace_file(p)
        kind, got = call(model.glitch_trace, p)
        check(kind == "value", "failed on a good record: %s" % (got,))
        hd, tr = got
        near(hd["tc4"], 1800.0, 1e-9, "tc4")
        near(hd["t_end"], 2200.0, 1e-9, "t_end")
        check(tr.shape == (441, 2), "trace of %s" % (tr.shape,))


def gtrace_bad(**kw):
    def fn():
        from common import scratch
        with scratch() as d:
            p = os.path.join(d, "glitch.txt")
            gtrace_file(p, **kw)
            must_raise(model.glitch_trace, p)
    return fn


def refstep_between_samples():
    # a model trace with few points: VOUT linear between them, 0.5 V at 1450 ns and 0.51 V at
    # 1460 ns (a point past 250 ns after the step at 1200 ns), so the error reads 10 mV
    from common import scratch
    with scratch() as d:
        p = os.path.join(d, "refstep.txt")
        pts = [(0.0, 0.0), (1199.0, 0.0)] + [(1200.0 + 2.0 * k, 0.5) for k in range(100)]
        pts += [(1450.0, 0.5), (1460.0, 0.51), (1470.0, 0.5), (2200.0, 0.5), (2201.0, 0.47), (3200.0, 0.47)]
        with open(p, "w") as f:
            f.write(HEAD)
            for a, b in sorted(set(pts)):
                f.write("%.4f %.9e\n" % (a, b))
        kind, got = call(model.refstep_error, p, 250.0)
        check(kind == "value", "failed on a good record: %s" % (got,))
        near(got, 10e-3 / model.LSB, 1e-6, "refstep_err_lsb")


CASES += [
    ("glitch_area_known", area_known),
    ("glitch_area_clean_step", area_level_moves),
    ("glitch_area_nan", area_bad(area_nan)),
    ("glitch_area_window_outside", area_bad(lambda: (np.arange(0.0, 1e-6, 1e-9), np.full(1000, 0.5), 100e-9, 1100e-9))),
    ("glitch_trace_known", gtrace_known),
    ("glitch_trace_no_edges", gtrace_bad(first="0.0 0.5\n")),
    ("glitch_trace_ends_early", gtrace_bad(end=2000.0)),
    ("refstep_between_samples", refstep_between_samples),
]
