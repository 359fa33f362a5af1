#!/usr/bin/env python3
"""wendac model bench: fits the real-number model (model/wendac.sv) to this corner's block
simulations and judges its settling against the transistor macro (Specification, "model error",
"settling time", "SFDR"; architecture, section 5; design review, finding R10).

A command bench of signoff/wendac.toml, run once for each corner and mode (parameter mode: 1 fast,
0 slow). Every deck includes $SIGNOFF_HEADER (models, corner, temperature) and $SIGNOFF_NETLIST
(the listed blocks, the op-amp core as extracted) and runs in $SIGNOFF_DIR, one ngspice at a time.

Block simulations (never the macro's full-scale step, which the model is judged on):
  buf    wendac_buf alone in unity gain into 10 pF || 20 kOhm, INP from an ideal source, MQ and EQ
         through buf_2 cells, IBIAS from the bench's mirror: a full-scale step up and down (per-edge slew, knee and M5
         law, and the input pair's charge Qin(e) from the source's current); a 20 mV step at each
         end of the range, 0.22 -> 0.2 V and 0.78 -> 0.8 V, approached as the full-scale steps
         approach them (the small-signal section at each end); holds at 0.2, 0.22, 0.5, 0.78 and
         0.8 V (the buffer's static transfer; at 0.5 V its offset, the DC of the offset bench); MQ
         toggled to the other mode and back (the bias line PB's settling); EQ low for 1 us and high
         with INP at 0.2 V, then the same to 0.8 V (the wake-up: M6's current, N1's hold, the dead
         times and PB's progress).
  reg    wendac_ctrl alone, its inputs through buf_2 cells as in the macro, EN high: the
         clock-to-output delay from the CLK pin to B7, both edges.
  lad    wendac_ladder alone, B7 and B6..B0 apart through buf_2 cells, VLAD loaded by the buffer's
         fixed input capacitance (from the buf run): 0x00 -> 0xFF -> 0x00, a 1 uA current step
         into VLAD, then 0x7F, 0x80 and 0x7F (the major carry each way): its two branches, the
         drivers' break and the makes.
  inl    the INL bench's deck (benches/inl.sp, as it is) on the ladder and the buffer, nominal
         devices, references behind the rated 30 Ohm: VOUT at each of the 256 codes, the nominal
         transfer. The INL table is VOUT(code) - (0.2 V + code x 1 LSB) - the buffer's offset, in
         LSB. About 25 CPU-seconds at tt (Gear integration; design notes, item 30).
  macro  the settle bench's deck (benches/settle.sp, as it is, with one wrdata line added) on the
         whole macro: settle_tran_ns, its two wake-ups (to 0x00 at the first edge, to 0xFF at the
         fifth), v_eq, and VOUT for a check that this script's rules read the same times from it as
         the deck's own.

The fits (benches/model_fit.py): least squares (SciPy's least_squares) to one minimum, with faint
holds on the directions that the block runs leave flat (a small-signal section's fourth parameter;
the knees, M5's slopes and the mirror's lag), so that runs a few parts in 1e5 apart give tables as
close. dn1 from two model runs of the buffer's MQ toggle (tb_glitch, both references at 0.8 V).

The model: parameters fitted here are written to $SIGNOFF_DIR/params/CORNER_MODE.svh (the table
that `make model-params` commits). Icarus runs the model with the committed tables of both modes,
as a chip's simulation loads them, on the settle bench's five edges (settle_err_pct with the same
rule on the two steps; the same on the fixed step for step_err_pct; wake_model_ns and
wake_err_pct, the worse of the two wake-ups against the macro's) and, in fast mode, on a sine
(sfdr_db);
with this run's fit on the settle steps (fit_err_pct, wake_fit_err_pct) and on reference steps with a code held
(refstep_err_lsb). The committed table is judged by what it does: table_lsb, the largest |VOUT|
difference between the model with the committed table and with this run's fit on the settle steps,
the mode changes (model/tb_modechange.sv) and the reference steps, and of each code's level at
rest; table_vos_lsb their offsets' difference. cpu_model_settle_s and cpu_tran_settle_s are the CPU
time of the model (with its compile) and of the transistor macro on the same settle steps, and
cpu_ratio their ratio. Without committed tables only the fit's figures are printed. Exits non-zero
when a simulation fails or a figure cannot be read.
"""
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time

import numpy as np

sys.dont_write_bytecode = True    # no cache beside the sources
from model_fit import BAND, CC, QE, at, cross, fail, fit_buffer, fit_ladder, fit_wake  # noqa: E402

ROOT = os.getcwd()
OUT = os.environ.get("SIGNOFF_DIR", "")
HEADER = os.environ.get("SIGNOFF_HEADER", "")
NETLIST = os.environ.get("SIGNOFF_NETLIST", "")
CORNER = os.environ.get("SIGNOFF_CORNER", "")
VDD_S = os.environ.get("SIGNOFF_VDD", "")
MODE_S = os.environ.get("SIGNOFF_MODE", "")

LSB = 0.6 / 256

CPU = []              # (run, CPU seconds)
DN1_TRY = 0.05        # V, the second trial of dn1 (the first is 0)


def child_cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


# ------------------------------------------------------------------ ngspice
def ngspice(name, body):
    """Write NAME.sp (header, netlist, body), run ngspice in batch, return its log."""
    deck = os.path.join(OUT, name + ".sp")
    with open(deck, "w") as f:
        f.write("* wendac model bench: %s (%s, mode %s)\n" % (name, CORNER, MODE_S))
        f.write(".include %s\n.include %s\n" % (HEADER, NETLIST))
        f.write(body)
    c0 = child_cpu()
    p = subprocess.run(["ngspice", "-b", deck], cwd=OUT, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    CPU.append((name, child_cpu() - c0))
    log = p.stdout
    with open(os.path.join(OUT, name + ".log"), "w") as f:
        f.write(log)
    if p.returncode != 0:
        fail("ngspice %s exited %d (log %s.log)" % (name, p.returncode, name))
    for bad in ("Error", "error:", "Fatal", "fatal", "aborted", "Timestep too small", "singular"):
        if bad in log:
            fail("ngspice %s: '%s' in its log (%s.log)" % (name, bad, name))
    return log


def wrdata(path, ncol):
    """Columns of an ngspice wrdata file: time and ncol vectors."""
    try:
        d = np.loadtxt(path)
    except Exception as ex:
        fail("cannot read %s: %s" % (path, ex))
    if d.ndim != 2 or d.shape[1] != 2 * ncol or d.shape[0] < 10:
        fail("%s: unexpected shape %s" % (path, d.shape))
    return d[:, 0], [d[:, 2 * i + 1] for i in range(ncol)]


def pwl(points):
    return "pwl(" + " ".join("%.6e %.6g" % (t, v) for t, v in points) + ")"


def bench_deck(name, before_endc=""):
    """A deck of benches/ as it is, for ngspice(): its title line and its own `.param mode` left
    out (the header sets the run's mode), its includes made absolute, before_endc added before
    the end of its control block."""
    body = ""
    for line in open(os.path.join(ROOT, "benches", name)).read().split("\n")[1:]:
        if line.replace(" ", "").startswith(".parammode="):
            continue
        if line.startswith(".include "):
            line = ".include " + os.path.normpath(os.path.join(ROOT, "benches", line.split()[1]))
        if line.strip() == ".endc":
            body += before_endc
        body += line + "\n"
    return body


def state_inc():
    return ".include %s\n" % os.path.join(ROOT, "benches/inc/state.inc")


# ------------------------------------------------------------------ settling rule
def window_avg(t, v, a, b):
    """The mean of v from a to b, trapezoidal, the window's ends interpolated (ngspice's
    `meas avg`)."""
    m = (t >= a) & (t <= b)
    tt = np.concatenate([[a], t[m], [b]])
    vv = np.concatenate([[np.interp(a, t, v)], v[m], [np.interp(b, t, v)]])
    return float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)) / (b - a))


def settle_rule(t, v, tc2, tc3, tc4, tw):
    """The settle bench's rule (benches/settle.sp): final values are the mean of VOUT over the
    last 5% of each window (ngspice's `meas avg`, trapezoidal); settling is the last sample
    outside +/-1.2 mV of it, from the CLK edge; the slower of the two steps, 0x00 -> 0xFF at tc2
    and back at tc3, the window after it ending at tc4."""
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        fail("settling: the record holds a value that is not a number")
    if not tc2 < tc3 < tc4 or t[0] > tc2 - 0.05 * tw or t[-1] < tc4:
        fail("settling: the record (%.4g to %.4g s) does not hold both windows" % (t[0], t[-1]))
    v00 = window_avg(t, v, tc2 - 0.05 * tw, tc2)
    vff = window_avg(t, v, tc3 - 0.05 * tw, tc3)
    v00e = window_avg(t, v, tc4 - 0.05 * tw, tc4)
    outr = (np.abs(v - vff) > BAND) & (t >= tc2) & (t < tc3)
    outf = (np.abs(v - v00e) > BAND) & (t >= tc3) & (t < tc4)
    sr = (np.max(t[outr]) - tc2) * 1e9 if outr.any() else 0.0
    sf = (np.max(t[outf]) - tc3) * 1e9 if outf.any() else 0.0
    step_mv = min(abs(vff - v00), abs(vff - v00e)) * 1e3
    return max(sr, sf), sr, sf, step_mv


def wake_rule(t, v, tc1, tc2, tc5, tend, tw):
    """The settle bench's wake-up (benches/settle.sp): from the CLK edge that loads EN = 1 (tc1,
    with 0x00; tc5, with 0xFF) to the last sample outside +/-1.2 mV of the window's final value,
    the mean over its last 5% of tw (the window of tc1 ends at tc2, that of tc5 at tend). Returns
    the two times (ns), 0x00 first."""
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        fail("wake-up: the record holds a value that is not a number")
    if not tc1 < tc2 <= tc5 < tend or t[0] > tc1 or t[-1] < tend - 1e-12:
        fail("wake-up: the record (%.4g to %.4g s) does not hold both windows" % (t[0], t[-1]))
    out = []
    for te, tn in ((tc1, tc2), (tc5, tend)):
        vf = window_avg(t, v, tn - 0.05 * tw, tn)
        o = (np.abs(v - vf) > BAND) & (t >= te) & ((t < tn) | (tn == tend))
        out.append((np.max(t[o]) - te) * 1e9 if o.any() else 0.0)
    return tuple(out)


def wake_error(model_ns, tran_ns):
    """The model error of the wake-ups, in %: abs(t_model - t_tran) / t_tran x 100, the worse of
    the pairs given (each model time against the transistors' of the same wake-up)."""
    if len(model_ns) != len(tran_ns) or not model_ns:
        fail("wake-up error: %d model times against %d transistor times" % (len(model_ns), len(tran_ns)))
    worst = None
    for m_, t_ in zip(model_ns, tran_ns):
        if not (math.isfinite(m_) and math.isfinite(t_)) or not t_ > 0:
            fail("wake-up error: a time that is not a positive number (model %r, transistors %r)" % (m_, t_))
        e = abs(m_ - t_) / t_ * 100.0
        worst = e if worst is None else max(worst, e)
    return worst


def step_figures(t, v, tp, te, tn):
    """One step of a record: the edge at te, its window to tn, the window before it from tp.
    Levels are the mean of VOUT over the last 5% of each window; settle_ns is the last sample
    outside +/-1.2 mV of the new level, from te; glitch_mv the largest excursion beyond the two
    levels, with its sign (0 if none); step_mv the new level less the old."""
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        fail("step: the record holds a value that is not a number")
    if not tp < te < tn or t[0] > tp or t[-1] < tn:
        fail("step: the record (%.4g to %.4g s) does not hold the windows %.4g, %.4g, %.4g s" % (t[0], t[-1], tp, te, tn))

    def avg(a, b):
        m = (t >= a) & (t <= b)
        tt = np.concatenate([[a], t[m], [b]])
        vv = np.concatenate([[np.interp(a, t, v)], v[m], [np.interp(b, t, v)]])
        return float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)) / (b - a))
    v0 = avg(te - 0.05 * (te - tp), te)
    vf = avg(tn - 0.05 * (tn - te), tn)
    m = (t >= te) & (t < tn)
    tt, vv = t[m], v[m]
    if len(tt) < 10:
        fail("step: too few samples after the edge at %.4g s" % te)
    out = np.abs(vv - vf) > BAND
    settle = (np.max(tt[out]) - te) * 1e9 if out.any() else 0.0
    lo, hi = min(v0, vf), max(v0, vf)
    ex = np.where(vv > hi, vv - hi, np.where(vv < lo, vv - lo, 0.0))
    i = int(np.argmax(np.abs(ex)))
    return settle, float(ex[i]) * 1e3, (vf - v0) * 1e3


def resample(d, dt, t_end):
    """A model trace (time in ns, VOUT), piecewise linear between the model's steps, on a grid of
    dt seconds from its first sample to t_end (s): time in s and VOUT."""
    t = d[:, 0] * 1e-9
    if t[-1] < t_end - 1e-12:
        fail("model trace ends at %.6g s, before %.6g s" % (t[-1], t_end))
    g = np.arange(t[0], t_end + 0.5 * dt, dt)
    return g, np.interp(g, t, d[:, 1])


# ------------------------------------------------------------------ the model in Icarus
def icarus(wd, name, top, params, pf, ps):
    """Compile model/TOP.sv with model/wendac.sv, the benches' VOUT writer and the tables pf (fast)
    and ps (slow), run it in wd; its log is wd/NAME.log. Fails unless the bench finished."""
    os.makedirs(wd, exist_ok=True)
    vvp = os.path.join(wd, name + ".vvp")
    cmd = ["iverilog", "-g2012", "-o", vvp,
           '-DWENDAC_PARAMS_FAST="%s"' % os.path.abspath(pf), '-DWENDAC_PARAMS_SLOW="%s"' % os.path.abspath(ps)]
    cmd += ["-P%s.%s=%s" % (top, k, v) for k, v in params.items()]
    cmd += [os.path.join(ROOT, "model", top + ".sv"), os.path.join(ROOT, "model/vout_log.sv"),
            os.path.join(ROOT, "model/wendac.sv")]
    c0 = child_cpu()
    p1 = subprocess.run(cmd, cwd=wd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if p1.returncode != 0:
        fail("iverilog %s: %s" % (name, p1.stdout[-2000:]))
    p2 = subprocess.run(["vvp", "-n", vvp], cwd=wd, stdout=subprocess.PIPE,
                        stderr=subprocess.STDOUT, text=True)
    CPU.append((name, child_cpu() - c0))
    with open(os.path.join(wd, name + ".log"), "w") as f:
        f.write(p1.stdout + p2.stdout)
    if p2.returncode != 0 or "$finish called" not in p2.stdout:
        fail("vvp %s did not finish: %s" % (name, p2.stdout[-2000:]))
    return p2.stdout


def trace(path):
    """A model bench's output, "time_ns volts" a line: at least 100 finite samples in time order."""
    try:
        d = np.loadtxt(path, comments="#", ndmin=2)
    except Exception as ex:
        fail("cannot read %s: %s" % (path, ex))
    if d.ndim != 2 or d.shape[1] != 2 or d.shape[0] < 100:
        fail("%s: %s values, not a trace of time and VOUT" % (path, d.shape))
    if not np.all(np.isfinite(d)) or not np.all(np.diff(d[:, 0]) > 0):
        fail("%s: a value that is not a number, or time not increasing" % path)
    return d


def header_line(path, keys, what):
    """The values of keys on the first line ("# key=value ...") of a model bench's record."""
    try:
        first = open(path).readline()
    except OSError as ex:
        fail("cannot read %s: %s" % (path, ex))
    got = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", first))
    if not first.startswith("#") or any(k not in got for k in keys):
        fail("%s: no line of %s" % (path, what))
    return dict((k, float(got[k])) for k in keys)


def refstep_header(path):
    """The event times (ns) and due levels (V) on the first line of tb_refstep's refstep.txt."""
    return header_line(path, ("t_ref1", "t_ref2", "t_end", "level1", "level2"), "event times and levels")


def glitch_trace(path):
    """tb_glitch's record: the edges and the end (ns) on its first line, and the trace."""
    hd = header_line(path, ("tc1", "tc2", "tc3", "tc4", "t_end"), "edge times")
    d = trace(path)
    if d[-1, 0] < hd["t_end"] - 1e-3:
        fail("%s: the record ends at %g ns, before %g ns" % (path, d[-1, 0], hd["t_end"]))
    return hd, d


def glitch_area(t, v, ta, tb):
    """The area (V s) of v less its final level (the mean over the last 5% of ta to tb) from ta to
    tb, trapezoidal on the samples with the window's ends interpolated."""
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        fail("glitch area: the record holds a value that is not a number")
    if t[0] > ta or t[-1] < tb or not ta < tb:
        fail("glitch area: the record (%.4g to %.4g s) does not hold %.4g to %.4g s" % (t[0], t[-1], ta, tb))

    def win(a, b):
        m = (t > a) & (t < b)
        return np.concatenate([[a], t[m], [b]]), np.concatenate([[np.interp(a, t, v)], v[m], [np.interp(b, t, v)]])
    tt, vv = win(tb - 0.05 * (tb - ta), tb)
    vf = float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)) / (tt[-1] - tt[0]))
    tt, vv = win(ta, tb)
    return float(np.sum(0.5 * (vv[1:] + vv[:-1] - 2 * vf) * np.diff(tt)))


def refstep_error(path, limit_ns):
    """After each reference step, the largest |VOUT - due level| from the step plus the mode's
    settling limit to the next event, in LSB."""
    hd = refstep_header(path)
    d = trace(path)
    if d[-1, 0] < hd["t_end"] - 1.0:
        fail("%s: the record ends at %g ns, before the last window's end at %g ns" % (path, d[-1, 0], hd["t_end"]))
    worst = None
    for ts, te, lev in ((hd["t_ref1"], hd["t_ref2"], hd["level1"]), (hd["t_ref2"], hd["t_end"], hd["level2"])):
        # the model's samples in the window and its start, VOUT linear between them
        m = (d[:, 0] > ts + limit_ns) & (d[:, 0] < te)
        tt = np.concatenate([[ts + limit_ns], d[m, 0]])
        e = float(np.max(np.abs(np.interp(tt, d[:, 0], d[:, 1]) - lev))) / LSB
        worst = e if worst is None else max(worst, e)
    return worst


def table_check(wd, fit_tab, com_tab, other_tab, mode):
    """What the committed table does against what this run's fit does, in LSB: the model run with
    each (the other mode's committed table beside both) on the settle bench's steps, the mode
    changes and the reference steps, the largest |VOUT| difference from one wake bound after the
    first edge (and, on the settle steps, outside the wake-up at the fifth edge: the wake-ups are
    the row model_wake's, against the transistors); and at rest, each code's level
    (its INL entry plus the offset). Returns (largest difference, where, offset difference)."""
    pairs = {"fit": (fit_tab, other_tab) if mode else (other_tab, fit_tab),
             "committed": (com_tab, other_tab) if mode else (other_tab, com_tab)}
    # each from one wake bound after its first edge at 200 ns (1 us fast, 3 us slow; tb_modechange
    # wakes in fast mode), as the benches judge (review finding K3)
    tw, tk = (1000.0, 1000.0) if mode else (6000.0, 3000.0)
    # the settle steps' fifth edge, the wake-up to 0xFF, at 200 ns + 4 tw
    skip = {"settle": (200.0 + 4 * tw, 200.0 + 4 * tw + tk)}
    stims = (("settle", "tb_settle", {"MODE_FAST": mode}, "vout.txt", 200.0 + tk),
             ("modechange", "tb_modechange", {}, "modechange.txt", 1200.0),
             ("refstep", "tb_refstep", {"MODE_FAST": mode}, "refstep.txt", 200.0 + tk))
    worst, where = 0.0, ""
    for stim, top, params, fname, t_from in stims:
        tr = {}
        for k, (pf, ps) in pairs.items():
            sub = os.path.join(wd, "%s_%s" % (k, stim))
            icarus(sub, "%s_%s" % (k, stim), top, params, pf, ps)
            tr[k] = trace(os.path.join(sub, fname))
        a, b = tr["fit"], tr["committed"]
        if a[0, 0] != b[0, 0] or a[-1, 0] != b[-1, 0]:
            fail("table check: the %s runs do not span the same time" % stim)
        # both at every time point of either, VOUT linear between each run's own points
        tt = np.union1d(a[:, 0], b[:, 0])
        tt = tt[tt >= t_from]
        if stim in skip:
            tt = tt[(tt < skip[stim][0]) | (tt >= skip[stim][1])]
        d = float(np.max(np.abs(np.interp(tt, a[:, 0], a[:, 1]) - np.interp(tt, b[:, 0], b[:, 1])))) / LSB
        if d > worst or not where:
            worst, where = d, stim
    F, C = read_table(fit_tab), read_table(com_tab)
    if "vos" not in C or len(C["inl"]) != 256 or len(F["inl"]) != 256:
        fail("table check: %s or %s lacks the offset or the INL table" % (com_tab, fit_tab))
    dvos = (F["vos"] - C["vos"]) / LSB
    for c in range(256):
        i = mode * 256 + c
        if i not in C["inl"]:
            fail("table check: %s has no p_inl[%d]" % (com_tab, i))
        d = abs(F["inl"][i] - C["inl"][i] + dvos)
        if d > worst:
            worst, where = d, "level of code %d" % c
    return worst, where, abs(dvos)


# ------------------------------------------------------------------ spectrum
def sfdr_of(v, n, m, os_):
    """SFDR in dB of a coherent record v of n update periods, os_ samples each, holding m cycles:
    the carrier (bin m) over the largest other line from bin 1 up to half the update rate
    (bin n/2, 2 MHz at 4 MHz updates)."""
    v = np.asarray(v, float)
    if v.ndim != 1 or len(v) != n * os_:
        fail("sfdr record has %s samples, not %d" % (v.shape, n * os_))
    if not np.all(np.isfinite(v)):
        fail("sfdr record holds a value that is not a number")
    if not 0 < m < n // 2:
        fail("sfdr: carrier bin %d outside 1 to %d" % (m, n // 2 - 1))
    sp = np.abs(np.fft.rfft(v - np.mean(v)))
    band = sp[1:n // 2 + 1].copy()
    car = band[m - 1]
    band[m - 1] = 0.0
    if not car > 0 or not band.max() > 1e-9 * car:
        fail("sfdr: no carrier, or no other line above rounding, in the record")
    return 20 * math.log10(car / band.max())


# ------------------------------------------------------------------ tables
PSCALAR = ["treg", "tmh", "tml", "ra", "rb", "c1l", "c2l", "vos", "tbias", "dn1",
           "wu_b", "gm5_b", "c1_b", "rz_b", "wu_t", "gm5_t", "c1_t", "rz_t",
           "sr_r", "k_r", "vt_r", "sr_f", "k_f", "vt_f", "tm", "twd", "tpb", "twn", "nh", "i6"]
PDOC = {
    "treg": "s, CLK pin to the changing legs' break: register (reg run) plus the ladder's drivers (lad run)",
    "tmh": "s, break to make of the legs going to VREFH (lad run: full-scale and carry steps)",
    "tml": "s, break to make of the legs going to VREFL (lad run)",
    "ra": "Ohm, ladder: rest branch's output part; bit 7's leg is ra + rb (lad run: steps and the current step into VLAD)",
    "rb": "Ohm, ladder: rest branch's far part (lad run)",
    "c1l": "F, ladder: VLAD node with the buffer's fixed input capacitance (lad run, loaded by it)",
    "c2l": "F, ladder: inner node (lad run)",
    "vos": "V, buffer offset at 0.5 V, nominal devices (buf run, as the offset bench)",
    "tbias": "s, bias line settling into this mode after MQ changes (buf run, PB)",
    "dn1": "V, N1's and Cc's shift over the bias weight's move into this mode (buf run: VOUT's glitch area after MQ returns)",
    "wu_b": "rad/s, gm1/Cc at 0.2 V (buf run, 0.22 -> 0.2 V step)",
    "gm5_b": "A/V, second stage at 0.2 V (same step)",
    "c1_b": "F, node N1 at 0.2 V (same step)",
    "rz_b": "Ohm, nulling resistor at 0.2 V (same step)",
    "wu_t": "rad/s, gm1/Cc at 0.8 V (buf run, 0.78 -> 0.8 V step)",
    "gm5_t": "A/V, second stage at 0.8 V (same step)",
    "c1_t": "F, node N1 at 0.8 V (same step)",
    "rz_t": "Ohm, nulling resistor at 0.8 V (same step)",
    "sr_r": "V/s, first-stage clip / Cc, rising edge (buf run, 0.2 -> 0.8 V step)",
    "k_r": "knee of the first stage's clipping, rising edge (same step)",
    "vt_r": "V, M5's exponential slope below its operating point, rising edge (same step)",
    "sr_f": "V/s, first-stage clip / Cc, falling edge (buf run, 0.8 -> 0.2 V step)",
    "k_f": "knee, falling edge (same step)",
    "vt_f": "V, M5's exponential slope above its operating point, falling edge (same step)",
    "tm": "s, lag of the mirror M3/M4 behind M1's current (buf run, both full-scale steps)",
    "twd": "s, wake-up: the break (EQ at the buffer) to PB at the threshold of M6 and the tail (buf run: both wake-ups, less the drivers' delay of the lad run)",
    "tpb": "s, wake-up: PB's progress past that threshold (buf run: both wake-ups)",
    "twn": "s, wake-up: the break (EQ at the buffer) to N1 let go by the replica's hold (buf run: both wake-ups, less the drivers' delay)",
    "nh": "V, wake-up: N1's level held by the replica, against its level at 0.5 V (buf run)",
    "i6": "A, M6's current at full bias (buf run: the supply current on less that in the wake-up's hold, 30 of the 33 units on PB)",
}


def write_table(path, P, m, first_line):
    lines = [first_line,
             "// wendac model parameters: corner %s, %s mode (index %d of each table of model/wendac.sv)."
             % (CORNER, "fast" if m else "slow", m)]
    for k in PSCALAR:
        lines.append("p_%s[%d] = %.6e;  // %s" % (k, m, P[k], PDOC[k]))
    lines.append("// Qin(e), C, at the levels qe of model/wendac.sv (buf run: the source's charge during the full-scale steps)")
    for i, q in enumerate(P["q"]):
        lines.append("p_q[%d] = %.6e;" % (m * len(QE) + i, q))
    lines.append("// nominal transfer - ideal - vos, LSB, code 0 to 255 (inl and buf runs)")
    for c in range(256):
        lines.append("p_inl[%d] = %.5f;" % (m * 256 + c, P["inl"][c]))
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def table_lacks(path, m):
    """The parameters of index m that the table at path does not set, as p_NAME[i]."""
    P = read_table(path)
    lack = ["p_%s[%d]" % (k, m) for k in PSCALAR if k not in P.get("idx", {}) or m not in P["idx"][k]]
    lack += ["p_q[%d]" % (m * len(QE) + i) for i in range(len(QE)) if m * len(QE) + i not in P["q"]]
    lack += ["p_inl[%d]" % (m * 256 + c) for c in range(256) if m * 256 + c not in P["inl"]]
    return lack


def read_table(path):
    P = {"q": {}, "inl": {}}
    pat = re.compile(r"^p_(\w+)\[(\d+)\]\s*=\s*([-+0-9.eE]+);")
    with open(path) as f:
        for line in f:
            mm = pat.match(line.strip())
            if not mm:
                continue
            k, i, v = mm.group(1), int(mm.group(2)), float(mm.group(3))
            if k in ("q", "inl"):
                P[k][i] = v
            else:
                P[k] = v
                P.setdefault("idx", {}).setdefault(k, set()).add(i)
    return P


# ------------------------------------------------------------------ main
def buf_schedule(S):
    """Times (s) of the buffer-alone run and its input levels: a full-scale step up (T0) and down
    (T1), 20 mV steps at the bottom (T2, T3) and the top (T5, T6), holds (at 0.5 V from T4), MQ
    to the other mode (T7) and back (T8); EQ low (T9) and high again with INP at 0.2 V (T10), low
    (T11) and high with INP at 0.8 V (T12): the wake-up each way, from VOUT decayed; end TE. S is
    the mode's time scale; EQ is low for WF, each wake-up's window WW."""
    WL, WS, WO, WB = 400e-9 * S, 250e-9 * S, 400e-9 * S, 300e-9
    # VOUT decays for five of the load's time constants (206 ns); the wake-up takes at most half
    # of its window at tt (500 and 1,330 ns)
    WF, WW = 1e-6, (1e-6 if S == 1.0 else 2.5e-6)
    tr = 0.5e-9
    T0 = 20e-9
    T1 = T0 + WL            # down
    T2 = T1 + WL            # 0.2 -> 0.22
    T3 = T2 + WS            # 0.22 -> 0.2 (bottom section)
    T4 = T3 + WS            # 0.2 -> 0.5 (offset)
    T5 = T4 + WO            # 0.5 -> 0.78
    T6 = T5 + WS            # 0.78 -> 0.8 (top section)
    T7 = T6 + WS            # MQ to the other mode
    T8 = T7 + WB            # MQ back
    T9 = T8 + WB            # EQ low, INP to 0.2 V
    T10 = T9 + WF           # EQ high: the wake-up to 0.2 V
    T11 = T10 + WW          # EQ low, INP to 0.8 V
    T12 = T11 + WF          # EQ high: the wake-up to 0.8 V
    TE = T12 + WW
    lev = [(0, 0.2), (T0, 0.2), (T0 + tr, 0.8), (T1, 0.8), (T1 + tr, 0.2), (T2, 0.2), (T2 + tr, 0.22),
           (T3, 0.22), (T3 + tr, 0.2), (T4, 0.2), (T4 + tr, 0.5), (T5, 0.5), (T5 + tr, 0.78),
           (T6, 0.78), (T6 + tr, 0.8), (T9, 0.8), (T9 + tr, 0.2), (T11, 0.2), (T11 + tr, 0.8), (TE, 0.8)]
    return dict(WL=WL, WS=WS, WO=WO, WB=WB, WF=WF, WW=WW, tr=tr, T0=T0, T1=T1, T2=T2, T3=T3, T4=T4,
                T5=T5, T6=T6, T7=T7, T8=T8, T9=T9, T10=T10, T11=T11, T12=T12, TE=TE, lev=lev)


def main():
    t_start = time.time()
    for k, v in (("SIGNOFF_DIR", OUT), ("SIGNOFF_HEADER", HEADER), ("SIGNOFF_NETLIST", NETLIST),
                 ("SIGNOFF_CORNER", CORNER), ("SIGNOFF_VDD", VDD_S), ("SIGNOFF_MODE", MODE_S)):
        if not v:
            fail("%s is not set (run through signoff)" % k)
    vdd = float(VDD_S)
    mode = 1 if float(MODE_S) > 0.5 else 0
    fast = mode == 1
    # time scale of the mode: the slow mode's bias is a third of the fast mode's
    S = 1.0 if fast else 3.0
    h = 0.1e-9 if fast else 0.25e-9       # the model's fixed step in this mode (tb STEP_NS)

    # ---------------- buf: the buffer alone
    sc = buf_schedule(S)
    T7, T8, T9, TE, lev = sc["T7"], sc["T8"], sc["T9"], sc["TE"], sc["lev"]
    mq0 = vdd * mode
    mq1 = vdd * (1 - mode)
    mqw = [(0, mq0), (T7, mq0), (T7 + 0.1e-9, mq1), (T8, mq1), (T8 + 0.1e-9, mq0), (TE, mq0)]
    eqw = [(0, vdd)]
    for tk, lv in ((T9, 0), (sc["T10"], vdd), (sc["T11"], 0), (sc["T12"], vdd)):
        eqw += [(tk, eqw[-1][1]), (tk + 0.1e-9, lv)]
    eqw.append((TE, vdd))
    body = state_inc() + ".include %s\n" % os.path.join(ROOT, "spice/wendac_buf.spice")
    body += "vvdd vdd 0 {vdd}\n.include %s\n" % os.path.join(ROOT, "benches/inc/ibias.inc")
    body += "vmq mq_i 0 %s\n" % pwl(mqw)
    body += "veq eq_i 0 %s\n" % pwl(eqw)
    body += "".join("vb%d b%d_i 0 0\n" % (k, k) for k in range(8))
    body += "vin inp 0 %s\n" % pwl(lev)
    body += "xbuf vdd 0 ibias mq eq_d inp out out wendac_buf\nrl out 0 20k\ncl out 0 10p\n"
    body += ".save v(out) v(inp) i(vin) v(xbuf.pb) v(mq) v(eq_d) v(xbuf.n1) i(vvdd)\n"
    body += ".option klu\n.tran 0.1n %.6e 0 %.3gn\n" % (TE, 1.0 * S)
    body += (".control\nrun\nwrdata buf.txt v(out) v(inp) i(vin) v(xbuf.pb) v(mq) v(eq_d) v(xbuf.n1) i(vvdd)\n"
             ".endc\n.end\n")
    ngspice("buf", body)
    t, (vo, vi, ii, pb, vmq, veq, vn1, idd) = wrdata(os.path.join(OUT, "buf.txt"), 8)

    fb = fit_buffer(t, vo, vi, ii, pb, vmq, sc, fast, h)
    vos, v_mq, qtab, cfix, lin, edge = fb["vos"], fb["v_mq"], fb["qtab"], fb["cfix"], fb["lin"], fb["edge"]
    buf_v_eq = at(t, veq, T9 - 1e-9)
    # the wake-up: the supply current as drawn (ngspice's source current is negative)
    fw = fit_wake(t, vo, veq, vn1, -idd, pb, sc, vdd, fast, h, lin, edge, vos)
    large_rms_mv, buf_settle, tbias_this, tbias_other = fb["large_rms_mv"], fb["buf_settle"], fb["tbias_this"], fb["tbias_other"]

    # ---------------- reg: the register's clock-to-output delay
    body = "vvdd vdd 0 {vdd}\nvdrv vdrv 0 {vdd}\n"
    body += "vclk clk_i 0 pulse(0 {vdd} 20n 0.1n 0.1n 15n 30n)\n"
    body += "vrst rst_i 0 pwl(0 0 10n 0 10.1n {vdd})\nvmode mode_i 0 {vdd}\nven en_i 0 {vdd}\n"
    body += "vdall dall 0 pwl(0 {vdd} 35n {vdd} 35.1n 0)\n"
    for k in range(8):
        body += "vd%d d%d_i dall 0\n" % (k, k)
    for nm in ["clk", "rst", "mode", "en"] + ["d%d" % k for k in range(8)]:
        node = {"clk": "clk", "rst": "rst_n", "mode": "mode"}.get(nm, nm)
        body += "xdr%s %s_i 0 0 vdrv vdrv %s sky130_fd_sc_hd__buf_2\n" % (nm, nm, node)
    body += "xctrl vdd 0 clk rst_n mode en d7 d6 d5 d4 d3 d2 d1 d0 b7 b6 b5 b4 b3 b2 b1 b0 mq eqo wendac_ctrl\n"
    body += "".join("cb%d b%d 0 3f\n" % (k, k) for k in range(8))
    body += ".save v(clk) v(b7)\n.option klu\n.tran 0.01n 65n 0 0.5n\n"
    body += ".control\nrun\nwrdata reg.txt v(clk) v(b7)\n.endc\n.end\n"
    ngspice("reg", body)
    t_r, (clk, b7) = wrdata(os.path.join(OUT, "reg.txt"), 2)

    tc_a = cross(t_r, clk, vdd / 2, 15e-9, True, "reg")
    tb_a = cross(t_r, b7, vdd / 2, tc_a, True, "reg")
    tc_b = cross(t_r, clk, vdd / 2, 45e-9, True, "reg")
    tb_b = cross(t_r, b7, vdd / 2, tc_b, False, "reg")
    t_cq = 0.5 * ((tb_a - tc_a) + (tb_b - tc_b))

    # ---------------- lad: the ladder alone, full-scale steps, a current step into VLAD and the
    # major carry each way (bit 7 and bits 6..0 driven apart)
    ls = dict(L0=100e-9, L1=350e-9, L2=600e-9, L3=850e-9, L4=1100e-9, L5=1350e-9, LE=1600e-9)
    L0, L1, L2, L3, L4, L5, LE = (ls[k] for k in ("L0", "L1", "L2", "L3", "L4", "L5", "LE"))

    def bits(levels):
        pts = [(0, 0)]
        for tk, lv in levels:
            pts += [(tk, pts[-1][1]), (tk + 0.1e-9, lv)]
        return pwl(pts + [(LE, pts[-1][1])])
    body = state_inc()
    body += "vvdd vdd 0 {vdd}\nvrefh_src refh_s 0 0.8\nrrefh refh_s vrefh 30\n"
    body += "vrefl_src refl_s 0 0.2\nrrefl refl_s vrefl 30\nvmq mq_i 0 0\nveq eq_i 0 0\n"
    body += "vbhi bhi 0 %s\n" % bits([(L0, vdd), (L1, 0), (L4, vdd), (L5, 0)])
    body += "vblo blo 0 %s\n" % bits([(L0, vdd), (L1, 0), (L3, vdd), (L4, 0), (L5, vdd)])
    body += "vb7 b7_i bhi 0\n" + "".join("vb%d b%d_i blo 0\n" % (k, k) for k in range(7))
    body += "xlad vdd 0 vrefh vrefl b7 b6 b5 b4 b3 b2 b1 b0 vlad wendac_ladder\n"
    body += "cvlad vlad 0 %.4g\n" % cfix
    body += "iinj 0 vlad %s\n" % pwl([(0, 0), (L2, 0), (L2 + 0.1e-9, 1e-6), (LE, 1e-6)])
    body += ".save v(vlad) v(b7)\n.option klu\n.tran 0.1n %.6e 0 2n\n" % LE
    body += ".control\nrun\nwrdata lad.txt v(vlad) v(b7)\n.endc\n.end\n"
    ngspice("lad", body)
    t_l, (vl, b7l) = wrdata(os.path.join(OUT, "lad.txt"), 2)

    fl = fit_ladder(t_l, vl, b7l, vdd, ls)

    # ---------------- inl: the nominal transfer over all 256 codes (the INL bench's deck)
    log = ngspice("inl", bench_deck("inl.sp"))
    nom = {}
    for mm in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", log, re.M):
        nom[mm.group(1)] = float(mm.group(2))
    for k in ("inl_lsb", "dnl_lsb", "v_mq", "rref_ohm"):
        if k not in nom:
            fail("the inl deck printed no %s" % k)
    if abs(nom["rref_ohm"] - 30.0) > 1e-9:
        fail("the inl deck ran with %g Ohm references, not the rated 30 Ohm" % nom["rref_ohm"])
    try:
        d = np.loadtxt(os.path.join(OUT, "inl_vout.txt"))
    except Exception as ex:
        fail("cannot read inl_vout.txt: %s" % ex)
    if d.ndim != 2 or d.shape[0] != 256:
        fail("inl_vout.txt holds %s values, not 256 codes" % (d.shape,))
    vout_all = d[:, 1]
    lsb_e = (vout_all[255] - vout_all[0]) / 255
    chk_inl = float(np.max(np.abs((vout_all - vout_all[0]) / lsb_e - np.arange(256))))
    if abs(chk_inl - nom["inl_lsb"]) > 1e-4:
        fail("INL of inl_vout.txt %.6f LSB, the deck printed %.6f" % (chk_inl, nom["inl_lsb"]))
    ideal = 0.2 + np.arange(256) * LSB
    inl = (vout_all - ideal - vos) / LSB

    # ---------------- the table of this run
    P = dict(treg=t_cq + fl["td"], tmh=fl["tmh"], tml=fl["tml"], ra=fl["ra"], rb=fl["rb"], c1l=fl["c1l"],
             c2l=fl["c2l"], vos=vos, tbias=tbias_this, dn1=0.0,
             wu_b=lin["b"]["wu"], gm5_b=lin["b"]["gm5"], c1_b=lin["b"]["c1"], rz_b=lin["b"]["rz"],
             wu_t=lin["t"]["wu"], gm5_t=lin["t"]["gm5"], c1_t=lin["t"]["c1"], rz_t=lin["t"]["rz"],
             q=list(qtab), inl=list(inl),
             twd=fw["twd"] - fl["td"], tpb=fw["tpb"], twn=fw["twn"] - fl["td"], nh=fw["nh"], i6=fw["i6"])
    P.update(edge)
    pdir = os.path.join(OUT, "params")
    os.makedirs(pdir, exist_ok=True)
    tname = "%s_%s.svh" % (CORNER, "fast" if fast else "slow")
    first = "// Fitted by the model bench (benches/model.py) at corner %s, mode %d." % (CORNER, mode)
    # the other index gets the same values for this run's model: the settle steps come 1 us or
    # more after MODE is clocked in, so the other mode's slot only serves the reset interval
    other = os.path.join(pdir, "other.svh")
    pf = os.path.join(pdir, tname) if fast else other
    ps = other if fast else os.path.join(pdir, tname)

    # ---------------- the committed tables, as a chip's simulation loads them
    committed = os.path.join(ROOT, "model/params", tname)
    other_c = os.path.join(ROOT, "model/params", "%s_%s.svh" % (CORNER, "slow" if fast else "fast"))
    have_c = os.path.exists(committed) and os.path.exists(other_c)
    if have_c:
        lack = table_lacks(committed, mode) + table_lacks(other_c, 1 - mode)
        have_c = not lack
        if lack:
            print("model: the committed tables lack %s (make model-params)" % ", ".join(lack))
    if not have_c:
        print("model: no complete committed tables %s and %s (make model-params): settle_err_pct, the "
              "wake-up's figures and table_lsb not printed" % (committed, other_c))
    pf_c, ps_c = (committed, other_c) if fast else (other_c, committed)

    # ---------------- dn1: VOUT's glitch when MQ returns to this mode (buf run, T8), its area
    # matched by the model's on the same toggle (tb_glitch with VREFH = VREFL = 0.8 V, the other
    # mode from its committed table); the area is linear in dn1, so two runs give it
    if have_c:
        area_t = glitch_area(t, vo, T8, T9)
        pdn = os.path.join(OUT, "dn1")
        areas = []
        for k, dn in enumerate((0.0, DN1_TRY)):
            P["dn1"] = dn
            tab = os.path.join(pdn, "try%d.svh" % k)
            os.makedirs(pdn, exist_ok=True)
            write_table(tab, P, mode, "// dn1 trial %g V, this run only" % dn)
            sub = os.path.join(pdn, "run%d" % k)
            icarus(sub, "dn1_%d" % k, "tb_glitch", {"MODE_FAST": mode, "VH": 0.8, "VL": 0.8},
                   tab if fast else other_c, other_c if fast else tab)
            hd, d = glitch_trace(os.path.join(sub, "glitch.txt"))
            g, v = resample(d, h, hd["t_end"] * 1e-9)
            areas.append(glitch_area(g, v, hd["tc2"] * 1e-9, hd["tc3"] * 1e-9))
        if areas[1] == areas[0]:
            fail("dn1: the model's glitch area does not move with dn1")
        P["dn1"] = DN1_TRY * (area_t - areas[0]) / (areas[1] - areas[0])
        print("fit: MQ back into this mode, VOUT's glitch area %.4g V.ns (transistors); model %.4g at dn1 0, "
              "%.4g at %g V: dn1 %.4g V" % (area_t * 1e9, areas[0] * 1e9, areas[1] * 1e9, DN1_TRY, P["dn1"]))
    write_table(os.path.join(pdir, tname), P, mode, first)
    write_table(other, P, 1 - mode, "// copy of %s for the other index, this run only" % tname)

    # ---------------- the transistor macro on the settle steps (the settle bench's deck)
    log = ngspice("macro", bench_deck("settle.sp", "wrdata macro.txt v(vout)\n"))
    fig = {}
    for mm in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", log, re.M):
        fig[mm.group(1)] = float(mm.group(2))
    for k in ("settle_ns", "settle_rise_ns", "settle_fall_ns", "step_mv", "v_mq", "v_eq", "slew_rise_vus",
              "slew_fall_vus", "wake_00_ns", "wake_ff_ns"):
        if k not in fig:
            fail("the settle deck printed no %s" % k)
    tm, (vm,) = wrdata(os.path.join(OUT, "macro.txt"), 1)
    tcs = []
    # the CLK edges as the deck measures them: v(clk) = vdd/2, rising (from the deck's own meas)
    for i in (1, 2, 3, 4, 5):
        mm = re.search(r"^tc%d\s*=\s*([-+0-9.eE]+)" % i, log, re.M)
        if not mm:
            fail("the settle deck's tc%d is not in its log" % i)
        tcs.append(float(mm.group(1)))
    tw = 1e-6 if fast else 6e-6
    t1 = 200e-9
    chk, _, _, _ = settle_rule(tm, vm, tcs[1], tcs[2], tcs[3], tw)
    if abs(chk - fig["settle_ns"]) > 0.05:
        fail("this script's rule reads %.3f ns on the macro, the settle deck %.3f ns" % (chk, fig["settle_ns"]))
    st = fig["settle_ns"]
    wt = (fig["wake_00_ns"], fig["wake_ff_ns"])
    chk = wake_rule(tm, vm, tcs[0], tcs[1], tcs[4], tm[-1], tw)
    if max(abs(a_ - b_) for a_, b_ in zip(chk, wt)) > 0.05:
        fail("this script's rule reads wake-ups of %.3f and %.3f ns on the macro, the settle deck %.3f and %.3f ns"
             % (chk + wt))

    # ---------------- the model on the settle bench's steps: with this run's fit, and with the
    # committed tables stepped as shipped and on the fixed-step reference (TOL = 0)
    def model_settle(name, pf, ps, params):
        wd = os.path.join(OUT, name)
        out = icarus(wd, name, "tb_settle", dict({"MODE_FAST": mode}, **params), pf, ps)
        g, v = resample(trace(os.path.join(wd, "vout.txt")), h, t1 + 5 * tw)
        r = settle_rule(g, v, t1 + tw, t1 + 2 * tw, t1 + 3 * tw, tw)
        wk = wake_rule(g, v, t1, t1 + tw, t1 + 4 * tw, t1 + 5 * tw, tw)
        if not all(np.isfinite(r)) or not all(np.isfinite(wk)):
            fail("%s: settling or wake-up is not a number" % name)
        mm = re.search(r"model steps=(\d+) rejected=(\d+) cut=(\d+) derivs=(\d+) jacobians=(\d+)", out)
        if not mm:
            fail("%s: no count of the model's steps in its log" % name)
        return r, wk, g, v, [int(x) for x in mm.groups()]
    (sf, sfr, sff, fit_step_mv), wf, _, _, _ = model_settle("model_settle_fit", pf, ps, {})
    fit_err = abs(sf - st) / st * 100.0
    wake_fit_err = wake_error(wf, wt)
    if have_c:
        (sm, smr, smf, model_step_mv), wm, gm, vgm, cnt = model_settle("model_settle", pf_c, ps_c, {})
        (sx, _, _, _), wx, _, _, cnt_x = model_settle("model_settle_fixed", pf_c, ps_c, {"TOL": 0, "STEP_NS": h * 1e9})
        err = abs(sm - st) / st * 100.0
        step_err = abs(sm - sx) / sx * 100.0
        wake_err = wake_error(wm, wt)
        # the model's and the transistors' VOUT on one time grid (the same clocking), for the
        # datasheet's plot of the steps (scripts/plots.py): model_steps.csv in this run's folder
        tg = np.arange(t1, t1 + 3 * tw, 1e-9 if fast else 4e-9)
        with open(os.path.join(OUT, "model_steps.csv"), "w") as f:
            f.write("t_ns,vout_model_v,vout_tran_v\n")
            for a_, b_, c_ in zip(tg, np.interp(tg, gm, vgm), np.interp(tg, tm, vm)):
                f.write("%.4f,%.7g,%.7g\n" % (a_ * 1e9, b_, c_))

    # ---------------- sfdr (fast mode): a full-scale sine from the model at 4 MHz updates
    sfdr_db = None
    if fast and have_c:
        N, M, OS = 512, 13, 16
        wd = os.path.join(OUT, "sfdr")
        icarus(wd, "model_sfdr", "tb_sfdr", {"N": N, "M": M}, pf_c, ps_c)
        d = trace(os.path.join(wd, "sfdr.txt"))
        # the samples: from 16 update periods (250 ns) after the first edge at 200 ns, OS a period
        ts = 200.0 + 16 * 250.0 + (1 + np.arange(N * OS)) * 250.0 / OS
        if d[0, 0] > ts[0] or d[-1, 0] < ts[-1]:
            fail("sfdr: the record (%g to %g ns) does not hold the samples" % (d[0, 0], d[-1, 0]))
        sfdr_db = sfdr_of(np.interp(ts, d[:, 0], d[:, 1]), N, M, OS)

    # ---------------- the model after reference steps (finding G1: its level follows them)
    lim_ns = 250.0 if fast else 1500.0
    icarus(os.path.join(OUT, "refstep"), "model_refstep", "tb_refstep", {"MODE_FAST": mode}, pf, ps)
    refstep_lsb = refstep_error(os.path.join(OUT, "refstep", "refstep.txt"), lim_ns)

    # ---------------- the committed table against this run's fit, by what the model does
    table_lsb = table_vos_lsb = None
    if have_c:
        table_lsb, where, table_vos_lsb = table_check(os.path.join(OUT, "check"), os.path.join(pdir, tname),
                                                      committed, other_c, mode)
        print("table check: largest difference in %s" % where)

    # ---------------- report
    print("fit: ladder Ra %.4g Rb %.4g Ohm, C1 %.4g C2 %.4g F, break %.3f ns after B7, make %.3f ns (to VREFH) "
          "%.3f ns (to VREFL), register %.3f ns, fit cost %.2g"
          % (fl["ra"], fl["rb"], fl["c1l"], fl["c2l"], fl["td"] * 1e9, fl["tmh"] * 1e9, fl["tml"] * 1e9, t_cq * 1e9, fl["cost"]))
    print("fit: ladder alone, carry up %.1f mV (fit %.1f), down %.1f mV (fit %.1f)" % (fl["peaks"][0] + fl["peaks"][1]))
    print("fit: nominal transfer (inl deck, 30 Ohm references): INL %.4f LSB, DNL %.4f LSB, hold drift %.2f uV"
          % (nom["inl_lsb"], nom["dnl_lsb"], nom.get("hold_drift_uv", float("nan"))))
    for key in ("b", "t"):
        L = lin[key]
        print("fit: section at %s: wu/2pi %.3f MHz, gm5 %.4g S, C1 %.4g F, Rz %.4g Ohm, rms %.1f uV"
              % ("0.2 V" if key == "b" else "0.8 V", L["wu"] / 2 / math.pi / 1e6, L["gm5"], L["c1"], L["rz"], L["rms"] * 1e6))
    print("fit: rise SR %.3f V/us k %.3g vt %.3g V; fall SR %.3f V/us k %.3g vt %.3g V; mirror %.3g ns; weighted rms %.3f mV"
          % (edge["sr_r"] / 1e6, edge["k_r"], edge["vt_r"], edge["sr_f"] / 1e6, edge["k_f"], edge["vt_f"],
             edge["tm"] * 1e9, large_rms_mv))
    print("fit: buffer alone, from the input edge: rise %.1f ns (model %.1f), fall %.1f ns (model %.1f)"
          % tuple(buf_settle))
    print("fit: input charge over +/-0.6 V %.2f / %.2f fC, fixed input C %.1f fF; bias tau %.1f ns (this mode), %.1f ns (other)"
          % (qtab[0] * 1e15, qtab[-1] * 1e15, cfix * 1e15, tbias_this * 1e9, tbias_other * 1e9))
    print("fit: wake-up, buffer alone: M6 %.1f uA, N1 held %+.1f mV, PB at threshold %.1f ns after EQ, progress %.1f ns, "
          "N1 let go %.1f ns after EQ; from EQ to the band: to 0.2 V %.1f ns (fit %.1f), to 0.8 V %.1f ns (fit %.1f); "
          "rms %.2f mV" % ((fw["i6"] * 1e6, fw["nh"] * 1e3, fw["twd"] * 1e9, fw["tpb"] * 1e9, fw["twn"] * 1e9)
                          + tuple(fw["times"]) + (fw["rms_mv"],)))
    print("model (this run's fit): settle %.2f ns; transistors: rise %.2f ns, fall %.2f ns"
          % (sf, fig["settle_rise_ns"], fig["settle_fall_ns"]))
    print("model (this run's fit): wake-up to 0x00 %.1f ns, to 0xFF %.1f ns; transistors %.1f ns, %.1f ns"
          % (wf + wt))
    if have_c:
        print("model (committed tables): rise %.2f ns, fall %.2f ns; %d steps (%d taken again, %d cut at an "
              "input), %d derivatives, %d jacobians; fixed step %.3g ns: %.2f ns, %d steps, %d derivatives"
              % (smr, smf, cnt[0], cnt[1], cnt[2], cnt[3], cnt[4], h * 1e9, sx, cnt_x[0], cnt_x[3]))
        print("model (committed tables): wake-up to 0x00 %.1f ns, to 0xFF %.1f ns; fixed step %.1f ns, %.1f ns"
              % (wm + wx))
    tot = 0.0
    for name, c in CPU:
        print("cpu: %s %.2f s" % (name, c))
        tot += c
    own = resource.getrusage(resource.RUSAGE_SELF)
    tot += own.ru_utime + own.ru_stime
    print("cpu: python %.2f s; wall %.1f s" % (own.ru_utime + own.ru_stime, time.time() - t_start))
    print("mode = %d" % mode)
    print("v_mq = %.6g" % fig["v_mq"])
    print("v_eq = %.6g" % fig["v_eq"])
    print("buf_v_mq = %.6g" % v_mq)
    print("buf_v_eq = %.6g" % buf_v_eq)
    print("step_mv = %.6g" % fig["step_mv"])
    print("settle_tran_ns = %.6g" % st)
    print("settle_fit_ns = %.6g" % sf)
    print("fit_err_pct = %.6g" % fit_err)
    print("refstep_err_lsb = %.6g" % refstep_lsb)
    print("wake_tran_ns = %.6g" % max(wt))
    print("wake_fit_err_pct = %.6g" % wake_fit_err)
    cpu_t = sum(c for name, c in CPU if name == "macro")
    print("cpu_tran_settle_s = %.4g" % cpu_t)
    if have_c:
        print("model_step_mv = %.6g" % model_step_mv)
        print("settle_model_ns = %.6g" % sm)
        print("settle_err_pct = %.6g" % err)
        print("settle_fixed_ns = %.6g" % sx)
        print("step_err_pct = %.6g" % step_err)
        print("wake_model_ns = %.6g" % max(wm))
        print("wake_err_pct = %.6g" % wake_err)
        print("model_steps = %d" % cnt[0])
        print("fixed_steps = %d" % cnt_x[0])
        # the work of a step: each derivative, and each jacobian with its factoring, as one
        work, work_x = cnt[3] + cnt[4], cnt_x[3] + cnt_x[4]
        print("work_ratio = %.6g" % (work_x / work))
        cpu_m = sum(c for name, c in CPU if name == "model_settle")
        cpu_x = sum(c for name, c in CPU if name == "model_settle_fixed")
        print("cpu_model_settle_s = %.4g" % cpu_m)
        print("cpu_fixed_settle_s = %.4g" % cpu_x)
        print("cpu_ratio = %.6g" % (cpu_t / cpu_m))
        if sfdr_db is not None:
            print("sfdr_db = %.6g" % sfdr_db)
        print("table_lsb = %.6g" % table_lsb)
        print("table_vos_lsb = %.6g" % table_vos_lsb)
    print("cpu_s = %.6g" % tot)


if __name__ == "__main__":
    main()
