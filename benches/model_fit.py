import math
import sys

import numpy as np
from scipy.optimize import least_squares

CC = 3.0e-12          # as model/wendac.sv: Cc of wendac_comp
CL = 10.3e-12         # rated load 10 pF plus the output node's own 0.3 pF
GL = 1.0 / 20.0e3     # rated load 20 kOhm
OQ = 0.5              # level where n = 0
VK = 0.1              # M5 in triode below it
QE = np.array([-0.6, -0.45, -0.3, -0.2, -0.15, -0.1, -0.07, -0.05, -0.03, -0.02, -0.01, -0.005, 0.0,
               0.005, 0.01, 0.02, 0.03, 0.05, 0.07, 0.1, 0.15, 0.2, 0.3, 0.45, 0.6])
SEC_HOLD = 3e-5       # pull of a small-signal section's log-parameters toward their start
EDGE_HOLD = 0.01      # pull of the knees, M5's slopes and the mirror's lag toward K_REF, VT_REF, TM_REF
K_REF, VT_REF, TM_REF = 3.0, 0.2, 1e-9
BAND = 1.2e-3


def fail(msg):
    print("model: FAILED: " + msg)
    sys.exit(1)


def at(x, y, tt):
    return float(np.interp(tt, x, y))


def cross(x, y, lvl, t0, rising, run):
    """Time of y's first crossing of lvl after t0, rising or falling, interpolated."""
    m = x >= t0
    xx, yy = x[m], y[m]
    j = np.argmax(yy > lvl) if rising else np.argmax(yy < lvl)
    if j == 0:
        fail("%s: no crossing after %.3g s" % (run, t0))
    return xx[j - 1] + (lvl - yy[j - 1]) * (xx[j] - xx[j - 1]) / (yy[j] - yy[j - 1])


def lin_response(A, B, t, tr):
    """Response of x' = A x + B u to u rising linearly from 0 to 1 over tr from t = 0 (then 1)."""
    w, V = np.linalg.eig(A)
    Vi = np.linalg.inv(V)
    b = Vi @ B.astype(complex)

    def integ(tt):            # integral of the unit-step response from 0 to tt
        tt = np.maximum(tt, 0.0)
        ew = np.exp(np.outer(w, tt))
        # x_step(t) = V diag((e^{wt}-1)/w) Vi B ; its integral: V diag((e^{wt}-1-wt)/w^2) Vi B
        return (V @ (b[:, None] * (ew - 1 - np.outer(w, tt)) / (w[:, None] ** 2))).real

    return (integ(t) - integ(t - tr)) / tr


def solve(resid_cols, x0, dx, max_nfev):
    """The x that minimises |r(x)|^2 from x0, and that sum: resid_cols(X) gives r for each row of
    X as a column. The Jacobian by central differences of dx, the 2n sets in one call."""
    n = len(x0)
    E = np.eye(n) * dx

    def jac(x):
        R = resid_cols(np.vstack([x + E, x - E]))
        return (R[:, :n] - R[:, n:]) / (2 * dx)

    # trf, its trust region solved exactly: a few parameters, no bounds, the same path for the
    # same inputs, and a trial step where the response is no number only shrinks the region.
    # x_scale 1: each parameter is a logarithm or a time in ns, so a unit step is a like change.
    # ftol and gtol far under the holds' pull and xtol at 1e-10 of |x|: it stops at the minimum
    # itself, not at a point on the way, so nearby inputs give nearby results. max_nfev a count.
    r = least_squares(lambda x: resid_cols(x[None, :])[:, 0], np.array(x0, float), jac=jac,
                      method="trf", tr_solver="exact", x_scale=1.0, ftol=1e-15, xtol=1e-10,
                      gtol=1e-15, max_nfev=max_nfev)
    return r.x, float(r.fun @ r.fun)


# the model's twin: the buffer's equations of model/wendac.sv, vectorised over candidate parameter sets (columns),
# stepped by the same Heun rule on the same fixed step. Used to fit the large steps only.
def sat(u, k):
    au = np.abs(u)
    lo = u / (1.0 + np.minimum(au, 1.0) ** k) ** (1.0 / k)
    hi = np.sign(u) / (1.0 + np.maximum(au, 1.0) ** (-k)) ** (1.0 / k)
    return np.where(au <= 1.0, lo, hi)


def twin_buffer(h, vin, vos, lin, edge, v0):
    """vin: (T, K) inputs; vos, v0: (K,) offsets and start levels; lin: dict of small-signal
    sets 'b' and 't' (wu, gm5, c1, rz); edge: dict sr_r, k_r, vt_r, sr_f, k_f, vt_f, each (K,).
    Returns VOUT (T, K)."""
    K = len(edge["sr_r"])
    T = vin.shape[0]
    o = np.full(K, v0 + vos)
    lb, lt = lin["b"], lin["t"]
    vt0 = np.where(GL * (o - OQ) > 0, edge["vt_r"], edge["vt_f"])
    gm5_0 = lb["gm5"] + (np.clip((o - 0.2) / 0.6, 0, 1)) * (lt["gm5"] - lb["gm5"])
    n = vt0 * np.log(1.0 - GL * (o - OQ) / (gm5_0 * vt0))
    vc = n - o
    dm = np.zeros(K)
    out = np.empty((T, K))

    def f(n, vc, o, dm, vi):
        lev = np.clip((o - 0.2) / 0.6, 0.0, 1.0)
        wu = lb["wu"] + lev * (lt["wu"] - lb["wu"])
        gm5 = lb["gm5"] + lev * (lt["gm5"] - lb["gm5"])
        c1 = lb["c1"] + lev * (lt["c1"] - lb["c1"])
        rz = lb["rz"] + lev * (lt["rz"] - lb["rz"])
        e = vi + vos - o
        pos = e >= 0
        s = np.where(pos, edge["sr_r"], edge["sr_f"]) * CC
        k = np.where(pos, edge["k_r"], edge["k_f"])
        di = s * sat(wu * CC * e / s, k)
        cur = 0.5 * di + dm
        iz = (n - (o + vc)) / rz
        vt = np.where(n < 0, edge["vt_r"], edge["vt_f"])
        i5 = gm5 * vt * np.expm1(n / vt)
        return (-cur - iz) / c1, iz / CC, (iz - i5 - GL * (o - OQ)) / CL, (0.5 * di - dm) / edge["tm"]

    for i in range(T):
        out[i] = o
        if i == T - 1:
            break
        a1, b1, c1_, d1 = f(n, vc, o, dm, vin[i])
        a2, b2, c2_, d2 = f(n + h * a1, vc + h * b1, o + h * c1_, dm + h * d1, vin[i + 1])
        n = n + 0.5 * h * (a1 + a2)
        vc = vc + 0.5 * h * (b1 + b2)
        o = o + 0.5 * h * (c1_ + c2_)
        dm = dm + 0.5 * h * (d1 + d2)
    return out


def twin_wake(h, vin, vos, lin, edge, wk, n_t, trel, trn=None):
    """The buffer's wake-up as model/wendac.sv steps it (Heun's rule on the fixed step h), from
    rest in the hold (N1 at nh, VOUT at 0 V, Cc between them) on a grid of n_t steps: vin (K,),
    vos (K,), lin and edge as twin_buffer (edge values (K,)), wk: dict nh, i6 and tpb (each (K,));
    trel (K,): the step index (fractional) of PB's release. Returns VOUT (n_t, K)."""
    K = len(vin)
    lb, lt = lin["b"], lin["t"]
    nh, i6, tpb = wk["nh"], wk["i6"], wk["tpb"]
    n = nh.copy()
    vc = nh.copy()
    o = np.zeros(K)
    dm = np.zeros(K)
    g = np.zeros(K)
    out = np.empty((n_t, K))

    def f(n, vc, o, dm, g, rel, free):
        lev = np.clip((o - 0.2) / 0.6, 0.0, 1.0)
        wu = lb["wu"] + lev * (lt["wu"] - lb["wu"])
        gm5 = lb["gm5"] + lev * (lt["gm5"] - lb["gm5"])
        c1 = lb["c1"] + lev * (lt["c1"] - lb["c1"])
        rz = lb["rz"] + lev * (lt["rz"] - lb["rz"])
        e = vin + vos - o
        pos = e >= 0
        s = np.where(pos, edge["sr_r"], edge["sr_f"]) * CC
        k = np.where(pos, edge["k_r"], edge["k_f"])
        pw = g * g
        di = pw * s * sat(wu * CC * e / s, k)
        cur = 0.5 * di + dm
        iz = (n - (o + vc)) / rz
        vt = np.where(n < 0, edge["vt_r"], edge["vt_f"])
        i5 = gm5 * vt * np.expm1(n / vt)
        tri = np.where((o < VK) & ~np.asarray(free, dtype=bool), (2.0 - o / VK) * o / VK, 1.0)
        i5a = tri * np.maximum(i6 - GL * OQ + i5, 0.0)
        dn = np.where(free, (-cur - iz) / c1, 0.0)
        return (dn, iz / CC, (iz + pw * i6 - i5a - GL * o) / CL, (0.5 * di - dm) / edge["tm"],
                np.where(rel, (1.0 - g) / tpb, 0.0))

    if trn is None:
        trn = trel

    def heun(n, vc, o, dm, g, hh, rel, free):
        a1, b1, c1_, d1, e1 = f(n, vc, o, dm, g, rel, free)
        a2, b2, c2_, d2, e2 = f(n + hh * a1, vc + hh * b1, o + hh * c1_, dm + hh * d1, g + hh * e1, rel, free)
        return (n + 0.5 * hh * (a1 + a2), vc + 0.5 * hh * (b1 + b2), o + 0.5 * hh * (c1_ + c2_),
                dm + 0.5 * hh * (d1 + d2), g + 0.5 * hh * (e1 + e2))

    for i in range(n_t):
        out[i] = o
        if i == n_t - 1:
            break
        # a step that holds a release is taken in parts, as the model lands on it
        a = np.clip(trel - i, 0.0, 1.0)
        b = np.clip(trn - i, 0.0, 1.0)
        if np.any((a > 0.0) & (a < 1.0)) or np.any((b > 0.0) & (b < 1.0)):
            lo, hi = np.minimum(a, b), np.maximum(a, b)
            for u0, u1 in ((0.0, lo), (lo, hi), (hi, 1.0)):
                n, vc, o, dm, g = heun(n, vc, o, dm, g, h * (u1 - u0), a <= u0, b <= u0)
        else:
            n, vc, o, dm, g = heun(n, vc, o, dm, g, h, a == 0.0, b == 0.0)
    return out


def wake_onset(t, vo, teq, tend, frac=0.5):
    """The wake's rise: the last time after teq at which VOUT passes frac of the way from its level
    at teq to its final one (the mean over the last 5% of teq to tend), going that way, and that
    final level. Half the way by default; the last passage, since the replica's start kicks VOUT
    through Cc while N1 is held (21 mV at tt fast, 108 mV at ss_cold fast waking to 0.2 V after
    1 us off) and a kick may pass the half and fall back."""
    m = (t >= teq) & (t <= tend)
    tt, vv = t[m], vo[m]
    if len(tt) < 10:
        fail("wake: too few samples from %.4g to %.4g s" % (teq, tend))
    vf = float(np.mean(vv[tt >= tend - 0.05 * (tend - teq)]))
    v0 = float(vv[0])
    if not abs(vf - v0) > 0.05:
        fail("wake: VOUT did not rise from %.4g V (final %.4g V)" % (v0, vf))
    y = (vv - v0) / (vf - v0)
    up = np.nonzero((y[:-1] <= frac) & (y[1:] > frac))[0]
    if len(up) == 0:
        fail("wake: VOUT never went %g of the way" % frac)
    j = int(up[-1]) + 1
    return float(tt[j - 1] + (frac - y[j - 1]) * (tt[j] - tt[j - 1]) / (y[j] - y[j - 1])), vf


def wake_readings(t, vo, eqd, n1, idd, sc, vdd, pb=None):
    """What the buffer's run shows of its wake-ups (time, VOUT, EQ at the buffer's pin, N1, the
    supply current as drawn; schedule sc: EQ high at T10 with INP at 0.2 V and at T12 with INP at
    0.8 V, windows ending at T11 and TE): each wake's EQ edge, the midpoint of its rise and its
    final level; nh, N1's level in the hold (the mean of both, where PB leaves VDD by 50 mV, the
    hold's end, or without PB 60% of the way from EQ to the rise's midpoint) against its level at
    0.5 V (before T5); i6, M6's current at full bias: the
    supply current on (over the last 5% of each window) less that in the hold (40% to 60% of the
    way), 30 of the 33 units on PB."""
    T5, T10, T11, T12, TE = (sc[k] for k in ("T5", "T10", "T11", "T12", "TE"))
    for name, x in (("time", t), ("VOUT", vo), ("EQ", eqd), ("N1", n1), ("supply current", idd)):
        if len(x) != len(t) or not np.all(np.isfinite(x)):
            fail("wake: the buffer's %s is not a finite record as long as its time" % name)
    if len(t) < 10 or t[0] > T5 - 2e-9 or t[-1] < TE - 1e-12:
        fail("wake: the buffer's record (%.4g to %.4g s) does not hold its wake-ups" % (t[0] if len(t) else 0, t[-1] if len(t) else 0))
    segs = []
    for ta, tb, lv in ((T10, T11, 0.2), (T12, TE, 0.8)):
        teq = cross(t, eqd, vdd / 2, ta - 1e-9, True, "buf wake")
        t5, vf = wake_onset(t, vo, teq, tb)
        segs.append(dict(teq=teq, t5=t5, tb=tb, lv=lv, vf=vf))
    # the hold's level and its supply current, halfway between EQ and the rise; on, the end of
    # each window
    n1q = at(t, n1, T5 - 1e-9)
    nh, ih, ion = [], [], []
    for sg in segs:
        a, b = sg["teq"] + 0.4 * (sg["t5"] - sg["teq"]), sg["teq"] + 0.6 * (sg["t5"] - sg["teq"])
        m = (t >= a) & (t <= b)
        ih.append(float(np.mean(idd[m])))
        if pb is not None:
            b = cross(t, pb, vdd - 0.05, sg["teq"], False, "buf wake, PB")
        nh.append(at(t, n1, b) - n1q)
        m = t >= sg["tb"] - 0.05 * (sg["tb"] - sg["teq"])
        m &= t <= sg["tb"]
        ion.append(float(np.mean(idd[m])))
    i6 = (np.mean(ion) - np.mean(ih)) * 30.0 / 33.0
    nh = float(np.mean(nh))
    if not (10e-6 < i6 < 2e-3):
        fail("wake: M6's current %.4g A is out of reason (supply %.4g A on, %.4g A in the hold)"
             % (i6, np.mean(ion), np.mean(ih)))
    return segs, nh, i6


def fit_wake(t, vo, eqd, n1, idd, pb, sc, vdd, fast, h, lin, edge, vos):
    """The buffer's wake-ups (wake_readings) to the model's: nh and i6 as read; twd, EQ at the
    buffer's pin to PB at the threshold of M6 and the tail (s), tpb, PB's progress past it (s),
    and twn, EQ to N1 let go (s), fitted to VOUT by the model's own equations. Returns those, the
    fit's rms (mV) and each wake's time from EQ to its last exit from the 1.2 mV band
    (transistors, fit; ns)."""
    S = 1.0 if fast else 3.0
    segs, nh, i6 = wake_readings(t, vo, eqd, n1, idd, sc, vdd, pb)
    # the grids: from halfway between EQ and the earlier rise's midpoint to 250 ns (fast) or
    # 750 ns (slow) after each midpoint, on steps of 2.5 h (the wake's fastest pole, Rz C1, is
    # about 0.6 ns fast and 1.9 ns slow: Heun's rule stays within 1% of it)
    hw = 2.5 * h
    tmin = min(sg["t5"] - sg["teq"] for sg in segs)
    for sg in segs:
        sg["t0"] = sg["teq"] + 0.5 * tmin
        sg["n"] = int(round((sg["t5"] + 250e-9 * S - sg["t0"]) / hw)) + 1
        tg = sg["t0"] + hw * np.arange(sg["n"])
        sg["tg"] = tg
        sg["vo"] = np.interp(tg, t, vo)
        dd = np.abs(sg["vo"] - sg["vf"])
        sg["w"] = np.sqrt((1.0 + 20.0 / (1.0 + (dd / 0.03) ** 8) + 300.0 / (1.0 + (dd / 0.005) ** 8)) / sg["n"])
    nseg = len(segs)
    ed1 = dict((k, np.array([v])) for k, v in edge.items())

    # x: log of twd, tpb and twn in ns
    def resid_cols(X):
        nc = len(X)
        twd, tpb, twn = np.exp(X[:, 0]) * 1e-9, np.exp(X[:, 1]) * 1e-9, np.exp(X[:, 2]) * 1e-9
        vin = np.concatenate([np.full(nc, sg["lv"]) for sg in segs])
        trel = np.concatenate([(sg["teq"] + twd - sg["t0"]) / hw for sg in segs])
        trn = np.concatenate([(sg["teq"] + twn - sg["t0"]) / hw for sg in segs])
        wk = dict(nh=np.full(nc * nseg, nh), i6=np.full(nc * nseg, i6), tpb=np.tile(tpb, nseg))
        ed = dict((k, np.repeat(v, nc * nseg)) for k, v in ed1.items())
        n_t = max(sg["n"] for sg in segs)
        with np.errstate(all="ignore"):
            mo = twin_wake(hw, vin, np.full(nc * nseg, vos), lin, ed, wk, n_t, trel, trn)
        R = []
        for j, sg in enumerate(segs):
            R.append(sg["w"][:, None] * (mo[:sg["n"], j * nc:(j + 1) * nc] - sg["vo"][:, None]))
        R = np.concatenate(R, axis=0)
        bad = np.concatenate([np.minimum(trel, trn)[j * nc:(j + 1) * nc] < 1 for j in range(nseg)]).reshape(nseg, nc).any(axis=0)
        R[:, bad] = 1e3
        return np.where(np.isfinite(R), R, 1e3)
    # start: PB at the threshold 60 ns (fast) or 180 ns (slow) before the earlier rise's midpoint
    # (at least 60% of the way to it), its progress 20 or 60 ns, N1 free at that midpoint
    tm = tmin * 1e9
    x0 = np.array([math.log(max(tm - 60.0 * S, 0.6 * tm)), math.log(20.0 * S), math.log(tm)])
    x, c = solve(resid_cols, x0, 1e-4, 30)
    twd, tpb, twn = (math.exp(v) * 1e-9 for v in x)
    # the fitted wake against the transistors': from EQ to the last exit from the band
    mo = twin_wake(hw, np.array([sg["lv"] for sg in segs]), np.full(nseg, vos), lin,
                   dict((k, np.repeat(v, nseg)) for k, v in ed1.items()),
                   dict(nh=np.full(nseg, nh), i6=np.full(nseg, i6), tpb=np.full(nseg, tpb)),
                   max(sg["n"] for sg in segs), np.array([(sg["teq"] + twd - sg["t0"]) / hw for sg in segs]),
                   np.array([(sg["teq"] + twn - sg["t0"]) / hw for sg in segs]))
    times = []
    for j, sg in enumerate(segs):
        tg = sg["tg"]
        for y in (sg["vo"], mo[:sg["n"], j]):
            o = np.abs(y - sg["vf"]) > BAND
            times.append((tg[o].max() - sg["teq"]) * 1e9 if o.any() else 0.0)
    rms = math.sqrt(float(np.mean(np.concatenate([(mo[:sg["n"], j] - sg["vo"]) ** 2 for j, sg in enumerate(segs)])))) * 1e3
    return dict(twd=twd, tpb=tpb, twn=twn, nh=nh, i6=i6, rms_mv=rms, times=times, cost=c)


def fit_buffer(t, vo, vi, ii, pb, vmq, sc, fast, h, lin=None):
    """The buffer-alone run's waveforms (time, VOUT, VIN, the source's current, PB, MQ) on its
    schedule sc (model.buf_schedule) to the model's buffer parameters: offset, static transfer,
    input charge, the small-signal sections at 0.2 and 0.8 V, the large steps' edges and the bias
    line's settling. Given sections (lin: 'b' and 't', each wu, gm5, c1, rz), the large steps are
    fitted on those instead."""
    S = 1.0 if fast else 3.0
    tr, WS = sc["tr"], sc["WS"]
    T0, T1, T2, T3, T4, T5, T6, T7, T8, T9 = (sc[k] for k in ("T0", "T1", "T2", "T3", "T4", "T5", "T6", "T7", "T8", "T9"))

    # static transfer: VOUT - VIN at the ends of the holds
    st_lv = []
    for tend, lv in ((T1, 0.8), (T2, 0.2), (T3, 0.22), (T4, 0.2), (T5, 0.5), (T6, 0.78), (T7, 0.8)):
        st_lv.append((lv, at(t, vo, tend - 1e-9) - lv))
    vos = dict((round(lv, 3), d) for lv, d in st_lv)[0.5]
    v_mq = at(t, vmq, T7 - 1e-9)

    # input charge: q(t) = integral of the source's current; after each full-scale edge VIN is
    # constant, so q follows Qin(e) alone (e = VIN - VOUT), taken relative to its settled value
    def cumq(a, b):
        m = (t >= a) & (t <= b)
        tt, cur = t[m], ii[m]
        q = np.concatenate([[0.0], np.cumsum(0.5 * (cur[1:] + cur[:-1]) * np.diff(tt))])
        return tt, q
    qtab = np.zeros(len(QE))
    for ta, tb, sgn in ((T0 + tr + 0.5e-9, T1, 1), (T1 + tr + 0.5e-9, T2, -1)):
        tt, q = cumq(ta, tb)
        q = q - q[-1]
        e = np.interp(tt, t, vi) - np.interp(tt, t, vo) - 0.0
        # first pass of e from its largest to 0
        k0 = np.argmax(np.abs(e) < 2e-4) if np.any(np.abs(e) < 2e-4) else len(e) - 1
        ae, qq = np.abs(e[:k0 + 1]), q[:k0 + 1]
        o = np.argsort(ae)
        sel = QE * sgn > 0
        ge = np.abs(QE[sel])
        emax = ae.max()
        val = np.interp(np.minimum(ge, emax), ae[o], qq[o])
        # beyond the largest e reached: the last slope
        if np.any(ge > emax):
            j = ae[o] > 0.8 * emax
            sl = np.polyfit(ae[o][j], qq[o][j], 1)[0] if np.sum(j) > 3 else 0.0
            val = val + sl * np.maximum(ge - emax, 0)
        qtab[sel] = val
    # Qin must fall with e (Cq = -dQin/de >= 0): keep the table monotonic
    for i in range(len(QE) - 2, -1, -1):
        qtab[i] = max(qtab[i], qtab[i + 1])
    qtab = qtab - qtab[QE == 0][0]
    # the buffer's fixed input capacitance: the source's whole charge over the rising step
    tt, q = cumq(T0 - 5e-9, T1 - 1e-9)
    cfix = -q[-1] / 0.6
    if not (20e-15 < cfix < 2e-12):
        fail("buffer input capacitance %.3g F is out of reason" % cfix)

    # small-signal sections: 3-state linear model of the buffer (deviations), input ramp of tr
    def lin_ab(wu, gm5, c1, rz):
        gm1 = wu * CC
        A = np.array([[-1 / (rz * c1), 1 / (rz * c1), (gm1 + 1 / rz) / c1],
                      [1 / (rz * CC), -1 / (rz * CC), -1 / (rz * CC)],
                      [(1 / rz - gm5) / CL, -1 / (rz * CL), (-1 / rz - GL) / CL]])
        B = np.array([-gm1 / c1, 0.0, 0.0])
        return A, B
    given = lin
    lin = {}
    for key, ts, v0, v1 in (("b", T3, 0.22, 0.2), ("t", T6, 0.78, 0.8)):
        if given is not None:
            lin[key] = dict(given[key])
            continue
        m = (t >= ts - 2e-9) & (t <= ts + WS - 1e-9)
        tt = t[m] - ts
        y0 = at(t, vo, ts - 1e-9)
        y1 = at(t, vo, ts + WS - 1e-9)
        yn = (vo[m] - y0) / (y1 - y0)
        wu0 = 2 * math.pi * (10e6 if fast else 4e6)

        def misfit(p):
            A, B = lin_ab(*np.exp(p))
            try:
                if np.any(np.linalg.eigvals(A).real >= 0):
                    return None
                r = lin_response(A, B, tt, tr)[2]
            except np.linalg.LinAlgError:
                return None
            return r - yn if np.all(np.isfinite(r)) else None
        p0 = np.log([wu0, 6e-3 if fast else 2e-3, 1e-12, 300.0 if fast else 700.0])

        # a 20 mV step fixes three combinations of the four: one (mostly c1 against gm5 and rz)
        # leaves the small-signal response unchanged to 1e-8, so a faint pull toward the start
        # p0 holds it, and each start ends in one minimum whatever the search's path; an
        # unstable or unsolvable set is a misfit of 1e3 at every sample
        def res_cols(X):
            cols = []
            for pp in X:
                d = misfit(pp)
                d = np.full(len(yn), 1e3) if d is None else d
                cols.append(np.concatenate([d / math.sqrt(len(yn)), SEC_HOLD * (pp - p0)]))
            return np.stack(cols, axis=1)
        best = None
        for start in (p0, p0 + np.array([0, 0.5, 0.5, 0.5]), p0 + np.array([0, -0.5, -0.5, -0.3])):
            p, c = solve(res_cols, start, 1e-5, 400)
            if best is None or c < best[1]:
                best = (p, c)
        p = best[0]
        d = misfit(p)
        if d is None:
            fail("the small-signal section at %.1f V has no stable fit" % v1)
        val = float(np.mean(d ** 2))
        wu, gm5, c1, rz = np.exp(p)
        lin[key] = dict(wu=wu, gm5=gm5, c1=c1, rz=rz, rms=math.sqrt(val) * abs(v1 - v0))

    # large steps: per-edge slew, knee and M5 law, fitted with the model's own equations
    Wfit = 220e-9 * S
    segs = []
    for ts, v0, v1 in ((T0, 0.2, 0.8), (T1, 0.8, 0.2)):
        tg = np.arange(ts - 2e-9, ts + Wfit, h)
        vin_g = np.interp(tg, t, vi)
        vo_g = np.interp(tg, t, vo)
        # slew rate 20% to 80% for the start values
        y = (vo_g - vo_g[0]) / (vo_g[-1] - vo_g[0])
        t20 = tg[np.argmax(y > 0.2)]
        t80 = tg[np.argmax(y > 0.8)]
        segs.append(dict(tg=tg, vin=vin_g, vo=vo_g, sr=0.6 * 0.6 / (t80 - t20)))
    vos_r = segs[0]["vo"][-1] - 0.8
    vos_f = segs[1]["vo"][-1] - 0.2
    ling = {"b": lin["b"], "t": lin["t"]}
    # log-parameters: sr_r, k_r, vt_r, sr_f, k_f, vt_f, tm. The slew rates are fixed by the steps;
    # the knees, M5's two slopes and the mirror's lag trade against each other (singular values of
    # the fit's Jacobian down to 3e-4 of the largest at ss_cold, slow), so a faint pull toward
    # K_REF, VT_REF and TM_REF holds them, and the fit is the one minimum that the search reaches
    # from the measured slew rates: inputs a few parts in 1e5 apart give tables as close (design
    # notes).
    x0 = np.array([math.log(segs[0]["sr"]), math.log(K_REF), math.log(VT_REF),
                   math.log(segs[1]["sr"]), math.log(K_REF), math.log(VT_REF), math.log(TM_REF * S)])
    hold = EDGE_HOLD * np.array([0.0, 1, 1, 0, 1, 1, 1])
    Tn = min(len(segs[0]["vin"]), len(segs[1]["vin"]))
    wgts = []
    for sg in segs:
        ref = sg["vo"][:Tn]
        dd = np.abs(ref - ref[-1])
        # the approach to the band and the recovery from slewing weigh most: that is the
        # settling time (finding R10); smooth in the data, so that nearby runs weigh alike
        wgts.append(np.sqrt((1.0 + 20.0 / (1.0 + (dd / 0.03) ** 8) + 3000.0 / (1.0 + (dd / 0.005) ** 8)) / Tn))

    def edges_of(X):
        return dict(sr_r=np.exp(X[:, 0]), k_r=np.exp(X[:, 1]), vt_r=np.exp(X[:, 2]),
                    sr_f=np.exp(X[:, 3]), k_f=np.exp(X[:, 4]), vt_f=np.exp(X[:, 5]), tm=np.exp(X[:, 6]))

    def resid_cols(X):
        # both steps side by side: columns 0..n-1 the rise, n..2n-1 the fall
        n = len(X)
        vin = np.concatenate([np.repeat(segs[0]["vin"][:Tn, None], n, 1), np.repeat(segs[1]["vin"][:Tn, None], n, 1)], 1)
        vos_c = np.concatenate([np.full(n, vos_r), np.full(n, vos_f)])
        v0_c = np.concatenate([np.full(n, 0.2), np.full(n, 0.8)])
        with np.errstate(all="ignore"):
            mo = twin_buffer(h, vin, vos_c, ling, edges_of(np.concatenate([X, X])), v0_c)
        R = [wgts[j][:, None] * (mo[:, j * n:(j + 1) * n] - segs[j]["vo"][:Tn, None]) for j in range(2)]
        R.append(hold[:, None] * (X.T - x0[:, None]))
        R = np.concatenate(R, axis=0)
        return np.where(np.isfinite(R), R, 1e3)
    best_x, _ = solve(resid_cols, x0, 1e-4, 200)
    rb = resid_cols(best_x[None, :])[:2 * Tn, 0]
    best_c = float(rb @ rb)
    # the fitted model's settling on the buffer-alone steps, against the transistors'
    n_b = 2
    XX = np.concatenate([best_x[None, :]] * n_b)
    E = dict(sr_r=np.exp(XX[:, 0]), k_r=np.exp(XX[:, 1]), vt_r=np.exp(XX[:, 2]),
             sr_f=np.exp(XX[:, 3]), k_f=np.exp(XX[:, 4]), vt_f=np.exp(XX[:, 5]), tm=np.exp(XX[:, 6]))
    vin2 = np.stack([segs[0]["vin"][:Tn], segs[1]["vin"][:Tn]], 1)
    mo2 = twin_buffer(h, vin2, np.array([vos_r, vos_f]), ling, E, np.array([0.2, 0.8]))
    buf_settle = []
    for j, sg in enumerate(segs):
        tg = sg["tg"][:Tn]
        for y in (sg["vo"][:Tn], mo2[:, j]):
            o = np.abs(y - y[-1]) > BAND
            buf_settle.append((tg[o].max() - tg[0]) * 1e9 if o.any() else 0.0)
    ex = np.exp(best_x)
    edge = dict(sr_r=ex[0], k_r=ex[1], vt_r=ex[2], sr_f=ex[3], k_f=ex[4], vt_f=ex[5], tm=ex[6])
    large_rms_mv = math.sqrt(best_c / 2) * 1e3

    # bias line: PB after MQ goes to this mode (T8) and to the other one (T7); time constant of
    # its tail, from 20% down to 0.5% of the jump
    def tau_of(ta, tb):
        m = (t >= ta) & (t <= tb)
        tt, v = t[m] - ta, pb[m]
        vf = np.mean(v[tt > 0.9 * (tb - ta)])
        r = np.abs(v - vf) / max(abs(v[0] - vf), 1e-9)
        j = (r < 0.2) & (r > 0.005)
        if np.sum(j) < 5:
            fail("bias line: too few points to fit its settling")
        sl = np.polyfit(tt[j], np.log(r[j]), 1)[0]
        return -1.0 / sl
    tbias_this = tau_of(T8 + 0.1e-9, T9 - 1e-9)
    tbias_other = tau_of(T7 + 0.1e-9, T8 - 1e-9)

    return dict(vos=vos, v_mq=v_mq, qtab=qtab, cfix=cfix, lin=lin, edge=edge,
                large_rms_mv=large_rms_mv, buf_settle=buf_settle, tbias_this=tbias_this,
                tbias_other=tbias_other)



def lad_thevenin(conn, code):
    """The rest branch's source (fraction of the span) and resistance (units of R) of bits 6..0 of
    the R-2R ladder with the legs of conn (a mask) connected, as ladder_src of model/wendac.sv."""
    g, ii = 0.5, 0.0
    if conn & 1:
        g, ii = g + 0.5, ii + 0.5 * (code & 1)
    for k in range(1, 7):
        rc = 1.0 / g + 1.0
        g, ii = 1.0 / rc, ii / g / rc
        if conn >> k & 1:
            g, ii = g + 0.5, ii + 0.5 * (code >> k & 1)
    return ii / g, 1.0 / g + 1.0


def lad_src(conn, code, Ra, Rb):
    """Bit 7's leg (fraction of the span, connected or not) and the rest branch's source and
    resistance for the lumped ladder: (f7, c7, fr, rbe)."""
    f7 = float(code >> 7 & 1)
    if conn == 0xff:
        return f7, 1.0, 2.0 * code / 256.0 - f7, Rb
    fr, rr = lad_thevenin(conn, code)
    return f7, float(conn >> 7 & 1), fr, Rb + (rr - 2.0) * 0.5 * (Ra + Rb)


def lad_window(tt, Ra, Rb, C1, C2, c_old, c_new, td, tmh, tml, span=0.6):
    """VLAD of the lumped ladder (model/wendac.sv: bit 7's leg Ra + Rb to VLAD, the rest branch
    rbe, node A (C2), Ra, VLAD (C1)) from rest at c_old, its legs that change let go at td and
    joining their references tmh (to VREFH) and tml (to VREFL) later, at times tt: VLAD less its
    final level, in V of a span `span`. Exact between the events."""
    def mats(conn, code):
        f7, c7, fr, rbe = lad_src(conn, code, Ra, Rb)
        A = np.array([[-(1 / rbe + 1 / Ra) / C2, 1 / (Ra * C2)],
                      [1 / (Ra * C1), -(1 / Ra + c7 / (Ra + Rb)) / C1]])
        B = np.array([span * fr / (rbe * C2), c7 * span * f7 / ((Ra + Rb) * C1)])
        return A, B

    def rest(code):
        A, B = mats(0xff, code)
        return -np.linalg.solve(A, B)

    x = rest(c_old)
    xf = rest(c_new)
    ch = c_old ^ c_new
    open_ = 0xff & ~ch
    # the legs connected from each event on
    times = [td, td + min(tmh, tml), td + max(tmh, tml)]
    conns = []
    for tk in times:
        cn = open_
        if tk >= td + tmh - 1e-15:
            cn |= ch & c_new
        if tk >= td + tml - 1e-15:
            cn |= ch & ~c_new & 0xff
        conns.append(cn)
    out = np.empty(len(tt))
    segs = [(-np.inf, times[0], 0xff, c_old)] + [(times[k], times[k + 1] if k + 1 < 3 else np.inf, conns[k], c_new)
                                               for k in range(3)]
    for a, b, cn, code in segs:
        m = (tt >= a) & (tt < b)
        if a == -np.inf:
            out[m] = x[1]
            continue
        if b <= a:
            continue
        A, B = mats(cn, code)
        xs = -np.linalg.solve(A, B)
        w, V = np.linalg.eig(A)
        c = np.linalg.solve(V, x - xs)
        if m.any():
            out[m] = (xs[1] + (V[1] * c) @ np.exp(np.outer(w, tt[m] - a))).real
        if np.isfinite(b):
            x = (xs + V @ (c * np.exp(w * (b - a)))).real
    return out - xf[1]


def lad_inj(tt, Ra, Rb, C1, C2, i_inj):
    """VLAD's rise from rest for a current i_inj into VLAD at tt = 0, every leg connected."""
    A = np.array([[-(1 / Rb + 1 / Ra) / C2, 1 / (Ra * C2)],
                  [1 / (Ra * C1), -(1 / Ra + 1 / (Ra + Rb)) / C1]])
    B = np.array([0.0, i_inj / C1])
    w, V = np.linalg.eig(A)
    xss = -np.linalg.solve(A, B)
    c = np.linalg.solve(V, -xss)
    tt = np.maximum(tt, 0.0)
    return (xss[:, None] + (V @ (c[:, None] * np.exp(np.outer(w, tt))))).real[1]


LAD_STEPS = ((0x00, 0xff, 1.0), (0xff, 0x00, 1.0), (0x7f, 0x80, 5.0), (0x80, 0x7f, 5.0))
LAD_WIN = 240e-9


def fit_ladder(t, vl, b7, vdd, sc):
    """The ladder-alone run (time, VLAD, B7; schedule sc: codes 0x00 -> 0xFF at L0 and back at
    L1, 1 uA into VLAD from L2, then 0x7F at L3, 0x80 at L4 and 0x7F at L5, end LE) to the lumped
    ladder of model/wendac.sv: returns Ra, Rb (Ohm), C1, C2 (F), the drivers' delay from B7 to the
    break, the make after it to VREFH and to VREFL (s), the fit's cost, and the carry steps'
    peak excursion beyond their levels (mV, transistors and fit, up and down)."""
    L2, L3 = sc["L2"], sc["L3"]
    m = (t >= L2) & (t <= L3)
    ti = t[m] - L2 - 0.05e-9
    vinj = vl[m] - at(t, vl, L2)
    Rl = (at(t, vl, L3 - 1e-9) - at(t, vl, L2)) / 1e-6
    if not Rl > 0:
        fail("lad: VLAD did not rise under the current step (%.3g V)" % Rl)
    recs = [("inj", ti, vinj, None, None, 3.0, 1e-6 * Rl)]
    for (c0, c1, wgt), key in zip(LAD_STEPS, ("L0", "L1", "L4", "L5")):
        ts = sc[key]
        mm = (t > ts) & (t < ts + LAD_WIN)
        tt, vv, bb = t[mm], vl[mm], b7[mm]
        tb = cross(tt, bb, vdd / 2, ts, bool(c1 >> 7 & 1), "lad")
        vf = at(t, vl, ts + LAD_WIN)
        y = vv - vf
        scale = abs(at(t, vl, ts - 1e-9) - vf) if c0 ^ c1 == 0xff and c0 in (0, 0xff) else float(np.max(np.abs(y)))
        recs.append(("step", tt - tb, y, c0, c1, wgt, scale))
    span = 0.6

    def params(p):
        Ra = 2 * Rl / (1 + math.exp(-p[0]))
        return Ra, 2 * Rl - Ra, math.exp(p[1]), math.exp(p[2]), p[3] * 1e-9, p[4] * 1e-9, p[5] * 1e-9

    def resid(p):
        Ra, Rb, C1, C2, td, tmh, tml = params(p)
        r = []
        for kind, tt, y, c0, c1, wgt, scale in recs:
            if kind == "inj":
                f = lad_inj(tt, Ra, Rb, C1, C2, 1e-6)
            else:
                f = lad_window(tt, Ra, Rb, C1, C2, c0, c1, td, tmh, tml, span)
            r.append(wgt * (f - y) / (scale * math.sqrt(len(y))))
        r = np.concatenate(r)
        return np.where(np.isfinite(r), r, 1e3)
    # p: the logit of Ra / 2Rl (ra + rb = 2R, twice the ladder's output resistance that the
    # current step gives); log C1, log C2; the delay and the two makes in ns
    x0 = [2.0, math.log(0.4e-12), math.log(2e-12), 1.0, 0.5, 0.1]
    lo = [-10.0, math.log(1e-15), math.log(1e-15), 0.0, 0.0, 0.0]
    hi = [10.0, math.log(1e-10), math.log(1e-10), 10.0, 10.0, 10.0]
    r = least_squares(resid, x0, bounds=(lo, hi), method="trf", x_scale=1.0, ftol=1e-12, xtol=1e-10,
                      gtol=1e-12, max_nfev=400)
    Ra, Rb, C1, C2, td, tmh, tml = params(r.x)
    peaks = []
    for kind, tt, y, c0, c1, wgt, scale in recs[3:]:
        f = lad_window(tt, Ra, Rb, C1, C2, c0, c1, td, tmh, tml, span)
        peaks.append((float(y[np.argmax(np.abs(y))]) * 1e3, float(f[np.argmax(np.abs(f))]) * 1e3))
    return dict(ra=Ra, rb=Rb, c1l=C1, c2l=C2, td=td, tmh=tmh, tml=tml, cost=float(r.fun @ r.fun), peaks=peaks, rl=Rl)
