import os
import sys

import numpy as np

from common import CASES as CASE_DIR, ROOT, call, check, scratch

sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402
import model_fit  # noqa: E402

BOUND = 1.0           # rows model_table_fast and model_table_slow, LSB
BOUND_VOS = 0.1       # row model_table_vos, LSB
SHARE = 0.25          # "far less than its bound": a quarter at 1e-4, ten times the spread between machines
# each of the three scaled both ways, at both sizes, over the two cases
PERTURB = {("ss_cold", 0): [("waveforms", 1e-5), ("sections", -1e-5), ("waveforms", -1e-4), ("sections", 1e-4)],
           ("ff_cold", 1): [("waveforms", -1e-5), ("sections", 1e-5), ("waveforms", 1e-4), ("sections", -1e-4)]}


def load(corner, mode):
    path = os.path.join(CASE_DIR, "model", "%s_%s_buf.txt" % (corner, "fast" if mode else "slow"))
    d = np.loadtxt(path, comments="#")
    return [d[:, i] for i in range(6)]


def stretch(t, fast, eps):
    """time stretched by 1 + eps about the stimulus's last breakpoint before each sample, as a
    circuit a few parts in 1e5 faster or slower would run (the stimulus's own times are exact)"""
    sc = model.buf_schedule(1.0 if fast else 3.0)
    bps = np.array(sorted({0.0} | {sc[k] for k in ("T0", "T1", "T2", "T3", "T4", "T5", "T6", "T7", "T8")}))
    tb = bps[np.maximum(np.searchsorted(bps, t, side="right") - 1, 0)]
    return tb + (t - tb) * (1 + eps)


def table(path, committed, mode, fb):
    """the committed table with the buffer's entries taken from the fit fb"""
    C = model.read_table(committed)
    P = dict((k, C[k]) for k in model.PSCALAR)
    P["q"] = list(fb["qtab"])
    P["inl"] = [C["inl"][mode * 256 + c] for c in range(256)]
    P["vos"], P["tbias"] = fb["vos"], fb["tbias_this"]
    for key in ("b", "t"):
        for k in ("wu", "gm5", "c1", "rz"):
            P["%s_%s" % (k, key)] = fb["lin"][key][k]
    P.update(fb["edge"])
    model.write_table(path, P, mode, "// written by tests/test_model_stable.py, this test only")
    return path


def stable(corner, mode):
    def fn():
        fast = mode == 1
        h = 0.1e-9 if fast else 0.25e-9
        t, vo, vi, ii, pb, vmq = load(corner, mode)
        sc = model.buf_schedule(1.0 if fast else 3.0)
        pdir = os.path.join(ROOT, "model", "params")
        committed = os.path.join(pdir, "%s_%s.svh" % (corner, "fast" if fast else "slow"))
        other = os.path.join(pdir, "%s_%s.svh" % (corner, "slow" if fast else "fast"))
        with scratch() as wd:
            kind, fb0 = call(model_fit.fit_buffer, t, vo, vi, ii, pb, vmq, sc, fast, h)
            check(kind == "value", "the fit of the unperturbed run failed: %s" % (fb0,))
            base = table(os.path.join(wd, "base.svh"), committed, mode, fb0)
            worst = []
            for what, eps in PERTURB[(corner, mode)]:
                if what == "waveforms":
                    g = 1 + eps
                    args = (stretch(t, fast, eps), vo * g, vi * g, ii * g, pb * g, vmq, sc, fast, h)
                    kind, fb = call(model_fit.fit_buffer, *args)
                else:
                    lin = dict((key, dict((k, v * (1 + eps)) for k, v in fb0["lin"][key].items())) for key in "bt")
                    kind, fb = call(model_fit.fit_buffer, t, vo, vi, ii, pb, vmq, sc, fast, h, lin)
                check(kind == "value", "the fit with %s scaled by 1%+g failed: %s" % (what, eps, fb))
                tab = table(os.path.join(wd, "p.svh"), committed, mode, fb)
                kind, got = call(model.table_check, os.path.join(wd, "check"), tab, base, other, mode)
                check(kind == "value", "the table check failed: %s" % (got,))
                d, where, dvos = got
                worst.append("%s %+g: %.3g LSB (%s), offset %.2g LSB" % (what, eps, d, where, dvos))
                print("      %s %s %s" % (corner, "fast" if fast else "slow", worst[-1]))
                check(d < SHARE * BOUND and dvos < SHARE * BOUND_VOS,
                      "%s scaled by 1%+g moves the table check by %.3g LSB in %s and the offset by %.3g LSB: "
                      "not far under %g and %g" % (what, eps, d, where, dvos, BOUND, BOUND_VOS))
    return fn


CASES = [("model_table_stable_ss_cold_slow", stable("ss_cold", 0)),
         ("model_table_stable_ff_cold_fast", stable("ff_cold", 1))]
