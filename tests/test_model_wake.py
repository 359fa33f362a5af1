import math
import os
import sys

import numpy as np

from common import ROOT, call, check, must_raise, near

sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402
import model_fit  # noqa: E402

BAND = 1.2e-3
T1, TW = 200e-9, 1e-6            # the settle bench's five edges, fast mode
TC = [T1 + k * TW for k in range(5)]
TEND = T1 + 5 * TW
H = 0.1e-9
DEAD = 300e-9                    # the wake's dead time before VOUT moves


def approach(t, te, v0, vf, settle):
    """v0 until DEAD after te, then an exponential to vf whose last exit from the band is settle
    after te"""
    tau = (settle - DEAD) / math.log(abs(vf - v0) / BAND)
    x = np.clip(t - te - DEAD, 0, None)
    return vf + (v0 - vf) * np.exp(-x / tau)


def five(w00, wff, end=TEND, bump=None):
    """the settle bench's record: wake to 0.2 V at TC[0], 0.8 V at TC[1], 0.2 V at TC[2], off
    (decay) at TC[3], wake to 0.8 V at TC[4]; bump (centre after TC[4], peak) adds a triangle"""
    t = np.arange(int(round(end / H)) + 1) * H
    v = np.zeros_like(t)
    # each level moves 5 ns after its edge (the register and the drivers)
    tm = [tc + 5e-9 for tc in TC]
    m = (t >= TC[0]) & (t < tm[1])
    v[m] = approach(t[m], TC[0], 0.0, 0.2, w00)
    v[(t >= tm[1]) & (t < tm[2])] = 0.8
    v[(t >= tm[2]) & (t < tm[3])] = 0.2
    m = (t >= tm[3]) & (t < TC[4])
    v[m] = 0.2 * np.exp(-(t[m] - tm[3]) / 206e-9)
    m = t >= TC[4]
    v[m] = approach(t[m], TC[4], 0.0, 0.8, wff)
    if bump is not None:
        v = v + bump[1] * np.clip(1 - np.abs(t - TC[4] - bump[0]) / 20e-9, 0, None)
    return t, v


def wake(w00, wff, want00, want_ff, bump=None):
    def case():
        t, v = five(w00, wff, bump=bump)
        kind, got = call(model.wake_rule, t, v, TC[0], TC[1], TC[4], TEND, TW)
        check(kind == "value", "failed on a good record: %s" % (got,))
        near(got[0], want00, 0.25, "wake to 0x00 ns")
        near(got[1], want_ff, 0.25, "wake to 0xFF ns")
    return case


def bad_wake(make, tcs=(TC[0], TC[1], TC[4], TEND)):
    def case():
        t, v = make()
        must_raise(model.wake_rule, t, v, tcs[0], tcs[1], tcs[2], tcs[3], TW)
    return case


def nan_wake():
    t, v = five(500e-9, 560e-9)
    v[np.searchsorted(t, TC[4] + 400e-9)] = np.nan
    return t, v


def err(model_ns, tran_ns, want):
    def case():
        kind, got = call(model.wake_error, model_ns, tran_ns)
        check(kind == "value", "failed on good times: %s" % (got,))
        near(got, want, 1e-9, "wake_err_pct")
    return case


def bad_err(model_ns, tran_ns):
    def case():
        must_raise(model.wake_error, model_ns, tran_ns)
    return case


def onset(frac, want):
    def case():
        # VOUT flat at 1 mV, a 21 mV kick 50 ns after EQ (the replica's start), then a ramp from
        # 100 to 200 ns after EQ up to 0.2 V
        t = np.arange(0, 1e-6, 0.1e-9)
        v = 1e-3 + 21e-3 * np.clip(1 - np.abs(t - 50e-9) / 10e-9, 0, None)
        v = v + 0.199 * np.clip((t - 100e-9) / 100e-9, 0, 1)
        kind, got = call(model_fit.wake_onset, t, v, 0.0, 1e-6, frac)
        check(kind == "value", "failed on a good record: %s" % (got,))
        near(got[0] * 1e9, want, 1e-3, "onset ns")
        near(got[1], 0.2, 1e-9, "final V")
    return case


def onset_kick(want):
    def case():
        # a kick through Cc that passes half the way (108 mV of 0.2 V) and falls back before the
        # rise: the rise is the last passage
        t = np.arange(0, 1e-6, 0.1e-9)
        v = 0.108 * np.clip(1 - np.abs(t - 180e-9) / 120e-9, 0, None)
        v = v + 0.2 * np.clip((t - 500e-9) / 100e-9, 0, 1)
        kind, got = call(model_fit.wake_onset, t, v, 0.0, 1e-6)
        check(kind == "value", "failed on a good record: %s" % (got,))
        near(got[0] * 1e9, want, 1e-3, "onset ns")
    return case


def bad_onset(v):
    def case():
        t = np.arange(0, 1e-6, 0.1e-9)
        must_raise(model_fit.wake_onset, t, v(t), 0.0, 1e-6)
    return case


SC = model.buf_schedule(1.0)


def buf_run(i_hold=(20e-6, 20e-6), i_on=(420e-6, 420e-6), n1_hold=(0.50, 0.51), eq_rises=True):
    """the buffer's run around its wake-ups: EQ high at T10 and T12 (or never), VOUT ramping to
    0.2 V and 0.8 V from 300 to 400 ns after EQ; N1 at 0.52 V before T5, n1_hold in each hold;
    the supply current i_hold in each hold, i_on after each rise"""
    t = np.arange(0, SC["TE"] + 0.05e-9, 0.5e-9)
    eq = np.full_like(t, 1.8)
    vo = np.full_like(t, 0.5)
    n1 = np.full_like(t, 0.52)
    idd = np.full_like(t, 400e-6)
    for k, (ta, tb, lv) in enumerate(((SC["T10"], SC["T11"], 0.2), (SC["T12"], SC["TE"], 0.8))):
        off = (t >= ta - SC["WF"]) & (t < ta)
        eq[off] = 0.0
        if not eq_rises:
            eq[(t >= ta) & (t < tb)] = 0.0
        vo[off] = 0.0
        m = (t >= ta) & (t <= tb)
        vo[m] = lv * np.clip((t[m] - ta - 300e-9) / 100e-9, 0, 1)
        n1[m] = np.where(t[m] < ta + 300e-9, n1_hold[k], 0.52)
        idd[off] = 0.0
        idd[m] = np.where(t[m] < ta + 300e-9, i_hold[k], i_on[k])
    return t, vo, eq, n1, idd


def readings(want_nh, want_i6, **kw):
    def case():
        t, vo, eq, n1, idd = buf_run(**kw)
        kind, got = call(model_fit.wake_readings, t, vo, eq, n1, idd, SC, 1.8)
        check(kind == "value", "failed on a good record: %s" % (got,))
        segs, nh, i6 = got
        near(nh * 1e3, want_nh * 1e3, 1e-6, "nh mV")
        near(i6 * 1e6, want_i6 * 1e6, 1e-6, "i6 uA")
        near(segs[0]["t5"] * 1e9, SC["T10"] * 1e9 + 350.0, 1.0, "midpoint of the wake to 0.2 V, ns")
        near(segs[1]["t5"] * 1e9, SC["T12"] * 1e9 + 350.0, 1.0, "midpoint of the wake to 0.8 V, ns")
    return case


def bad_readings(**kw):
    def case():
        t, vo, eq, n1, idd = buf_run(**{k: v for k, v in kw.items() if k != "cut"})
        if kw.get("cut"):
            n = np.searchsorted(t, SC["T12"] + 200e-9)
            t, vo, eq, n1, idd = t[:n], vo[:n], eq[:n], n1[:n], idd[:n]
        must_raise(model_fit.wake_readings, t, vo, eq, n1, idd, SC, 1.8)
    return case


def nan_idd():
    t, vo, eq, n1, idd = buf_run()
    idd[np.searchsorted(t, SC["T10"] + 150e-9)] = np.nan
    return t, vo, eq, n1, idd


def bad_nan_idd():
    t, vo, eq, n1, idd = nan_idd()
    must_raise(model_fit.wake_readings, t, vo, eq, n1, idd, SC, 1.8)


CASES = [
    ("wake_00_slower", wake(600e-9, 520e-9, 600.0, 520.0)),
    ("wake_ff_slower", wake(500e-9, 560e-9, 500.0, 560.0)),
    ("wake_late_bump", wake(500e-9, 560e-9, 500.0, 712.0, bump=(700e-9, 3e-3))),
    ("wake_record_ends_early", bad_wake(lambda: five(500e-9, 560e-9, end=TEND - 200e-9))),
    ("wake_nan", bad_wake(nan_wake)),
    ("wake_edges_out_of_order", bad_wake(lambda: five(500e-9, 560e-9), tcs=(TC[0], TC[4], TC[1], TEND))),
    ("wake_err_00_worse", err([513.0, 568.0], [500.0, 566.0], 2.6)),
    ("wake_err_ff_worse", err([501.0, 600.0], [500.0, 500.0], 20.0)),
    ("wake_err_model_fast", err([450.0], [500.0], 10.0)),
    ("wake_err_unpaired", bad_err([500.0, 560.0], [500.0])),
    ("wake_err_none", bad_err([], [])),
    ("wake_err_zero_time", bad_err([500.0, 560.0], [500.0, 0.0])),
    ("wake_err_nan", bad_err([float("nan"), 560.0], [500.0, 560.0])),
    ("wake_onset_half", onset(0.5, 150.0)),
    ("wake_onset_quarter", onset(0.25, 125.0)),
    ("wake_onset_kick", onset_kick(550.0)),
    ("wake_onset_flat", bad_onset(lambda t: np.full_like(t, 1e-3))),
    ("wake_onset_nan", bad_onset(lambda t: np.where(t > 5e-7, np.nan, 0.0))),
    ("wake_readings_known", readings(-0.015, 400e-6 * 30 / 33, n1_hold=(0.50, 0.51))),
    ("wake_readings_holds_differ", readings(-0.02, 381e-6 * 30 / 33, i_hold=(10e-6, 30e-6), i_on=(400e-6, 402e-6),
                                            n1_hold=(0.51, 0.49))),
    ("wake_readings_holds_swapped", readings(-0.02, 381e-6 * 30 / 33, i_hold=(30e-6, 10e-6), i_on=(402e-6, 400e-6),
                                             n1_hold=(0.49, 0.51))),
    ("wake_readings_eq_never_rises", bad_readings(eq_rises=False)),
    ("wake_readings_record_cut", bad_readings(cut=True)),
    ("wake_readings_no_current_step", bad_readings(i_on=(20e-6, 20e-6))),
    ("wake_readings_nan", bad_nan_idd),
]
