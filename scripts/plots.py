#!/usr/bin/env python3
"""The datasheet's plots, from simulations that this script runs itself (`make datasheet`).

    python3 scripts/plots.py            (needs matplotlib and numpy; `make datasheet` provides them)

Each plot comes from runs of the project's own benches through `signoff sim` at the typical corner
(tt: 1.8 V, 27 C) on nominal devices, the drawn blocks (op-amp core, ladder, compensation) from their extracted layouts as in every row
(so `make views` first), each into its own folder under build/datasheet/. No waveform is kept in
the project: the benches write the vectors that a plot needs into their run folders (wrdata), and
this script reads them from there.
  doc/datasheet_steps.png  VOUT on the settle bench's full-scale steps, 0x00 to 0xFF and 0xFF to
                           0x00, in each mode, against time from the CLK edge that loads the code
                           (settle_vout.txt: time, VOUT, time, CLK). Over them, where the
                           configuration has a bench "model", the model's VOUT from a CSV that the
                           model bench writes into its run folder with the columns t_ns,
                           vout_model_v and vout_tran_v; each of its steps is placed in time by the
                           mid-scale crossing of its own vout_tran_v against this run's VOUT.
  doc/datasheet_loop.png   loop gain and phase of the unity-gain buffer into 10 pF || 20 kOhm, in
                           each mode, at the stab bench's three output levels (stab_loop.txt: three
                           blocks, 0.2, 0.5 and 0.8 V, each frequency, gain in dB, frequency, phase)
  doc/datasheet_inl.png    INL and DNL against code, fast mode, references behind 30 Ohm, from the
                           inl bench's VOUT at each code (inl_vout.txt), with the specification's
                           endpoint line; the largest magnitudes must equal what the bench printed
Every figure in a title is one that the run printed. The script exits non-zero when a run fails,
prints no figure, or leaves its data incomplete.
"""
import csv
import glob
import os
import re
import subprocess
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CONFIG = "signoff/wendac.toml"
OUT = "build/datasheet"
SIGNOFF = os.environ.get("SIGNOFF", "signoff")
MODES = {1: "fast", 0: "slow"}
SETTLE_LIMIT_NS = {1: 250, 0: 1500}          # the locked rows settle_fast and settle_slow
PNG = {"dpi": 100, "metadata": {"Software": None}}
MODEL_COLUMNS = ("t_ns", "vout_model_v", "vout_tran_v")


def fail(msg):
    sys.exit("plots.py: " + msg)


def has_bench(name):
    with open(CONFIG, "rb") as f:
        return any(b.get("name") == name for b in tomllib.load(f).get("bench", []))


def sim(tag, bench, *args):
    """One `signoff sim` of BENCH at tt into build/datasheet/TAG; returns its only run folder."""
    out = os.path.join(OUT, tag)
    cmd = [SIGNOFF, "sim", CONFIG, bench, "--corner", "tt", "-j", "1", "--out", out] + list(args)
    print("+ " + " ".join(cmd), flush=True)
    res = subprocess.run(cmd, capture_output=True, text=True)
    with open(os.path.join(OUT, tag + ".log"), "w") as f:
        f.write(res.stdout + res.stderr)
    # signoff sim exits 1 when a row of the bench is missed in this one setting (a mode row of the
    # other mode); a run that failed shows as missing figures or data below
    if res.returncode not in (0, 1) or "ngspice:" in res.stdout:
        fail("%s failed (exit %d); see %s.log" % (" ".join(cmd), res.returncode, os.path.join(OUT, tag)))
    runs = [r for r in glob.glob(os.path.join(out, "spec", bench, "*")) if os.path.isdir(r)]
    if len(runs) != 1:
        fail("%s: expected one run folder under %s/spec/%s, found %d" % (tag, out, bench, len(runs)))
    return runs[0]


def printed(run, *names):
    """The figures that the run printed as `name = number`; each must be there."""
    found = {}
    with open(os.path.join(run, "run.log"), errors="replace") as f:
        for line in f:
            m = re.match(r"^(\w+) = ([-+0-9.eE]+)\s*$", line)
            if m:
                found[m.group(1)] = float(m.group(2))
    missing = [n for n in names if n not in found]
    if missing:
        fail("%s printed no %s" % (run, ", ".join(missing)))
    return found


def table(path, columns, rows_min):
    if not os.path.exists(path):
        fail("%s is missing: the bench wrote no data" % path)
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns or data.shape[0] < rows_min:
        fail("%s holds %s values, expected %d columns and at least %d rows" % (path, data.shape, columns, rows_min))
    return data


def edges(t, v, level, rising):
    s = np.sign(v - level)
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0))[0]
    return [t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]) for i in idx]


def model_overlay(mode):
    """The model bench's CSV at tt in this mode: (t_ns, vout_model_v, vout_tran_v) arrays."""
    run = sim("model_" + MODES[mode], "model", "--at", "mode=%d" % mode)
    for path in sorted(glob.glob(os.path.join(run, "*.csv"))):
        with open(path) as f:
            rows = list(csv.DictReader(f))
        if rows and all(c in rows[0] for c in MODEL_COLUMNS):
            return [np.array([float(r[c]) for r in rows]) for c in MODEL_COLUMNS]
    fail("the model bench's run %s wrote no CSV with the columns %s" % (run, ", ".join(MODEL_COLUMNS)))


def overlay(ax, shown, tm, vm, vt):
    """The model's VOUT over the transistors' steps. Each step of the CSV is placed in time by the
    mid-scale crossing of its own vout_tran_v against this run's VOUT, so the CSV's time origin
    does not matter; a step that the CSV does not hold is left out, and a CSV with neither fails."""
    drawn = 0
    for k, rising in ((0, True), (1, False)):
        ref = edges(shown[k][0], shown[k][1], 0.5, rising)
        own = edges(tm, vt, 0.5, rising)
        if not ref or not own:
            continue
        shift = ref[0] - own[0]
        sel = (tm + shift >= shown[k][0][0]) & (tm + shift <= shown[k][0][-1])
        ax.plot(tm[sel] + shift, vm[sel], color="k", ls="--", lw=1, label="model" if drawn == 0 else None)
        drawn += 1
    if not drawn:
        fail("the model bench's CSV holds no full-scale step (vout_tran_v never crosses 0.5 V)")


def steps():
    with_model = has_bench("model")
    fig, axes = plt.subplots(1, 2, figsize=(8, 5))
    for ax, mode in zip(axes, (1, 0)):
        run = sim("settle_" + MODES[mode], "settle", "--at", "mode=%d" % mode)
        fig_ = printed(run, "settle_rise_ns", "settle_fall_ns", "slew_rise_vus", "slew_fall_vus", "step_mv")
        d = table(os.path.join(run, "settle_vout.txt"), 4, 1000)
        t, v, clk = d[:, 0], d[:, 1], d[:, 3]
        clk_edges = edges(t, clk, clk.max() / 2, True)
        # the settle deck's five edges: the wake-up to 0x00, the two steps, off, the wake-up to 0xFF
        if len(clk_edges) != 5:
            fail("%s: expected five CLK rising edges, found %d" % (run, len(clk_edges)))
        limit = SETTLE_LIMIT_NS[mode]
        shown = {}
        for k, (tc, name, colour) in enumerate(((clk_edges[1], "0x00 to 0xFF", "tab:blue"),
                                                (clk_edges[2], "0xFF to 0x00", "tab:red"))):
            end = clk_edges[k + 2]
            sel = (t >= tc - 0.05 * limit * 1e-9) & (t <= end)
            tn = (t[sel] - tc) * 1e9
            ax.plot(tn, v[sel], color=colour, lw=1.4, label=name + ", transistors")
            shown[k] = (tn, v[sel])
            ts = fig_["settle_rise_ns" if k == 0 else "settle_fall_ns"]
            ax.axvline(ts, color=colour, ls=":", lw=1)
        ax.axvline(limit, color="k", ls="--", lw=1)
        ax.text(limit, 0.835, "limit %d ns " % limit, va="top", ha="right", fontsize=8)
        if with_model:
            overlay(ax, shown, *model_overlay(mode))
        ax.set_xlim(-0.05 * limit, 1.1 * limit)
        ax.set_ylim(0.15, 0.85)
        ax.set_xlabel("time from the CLK edge (ns)")
        ax.set_title("%s mode: settled in %.0f / %.0f ns\nslew %.1f / %.1f V/us (rise / fall)"
                     % (MODES[mode], fig_["settle_rise_ns"], fig_["settle_fall_ns"],
                        fig_["slew_rise_vus"], fig_["slew_fall_vus"]), fontsize=9)
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("VOUT (V)")
    axes[0].legend(fontsize=7, loc="center right")
    note = ("model dashed over the transistors" if with_model else
            "no model overlay: the configuration has no bench \"model\" yet")
    fig.suptitle("Full-scale steps into 10 pF || 20 kOhm, tt, drawn blocks extracted; dotted: settled to "
                 "+/-1.2 mV\n%s" % note, fontsize=9)
    fig.tight_layout()
    fig.savefig("doc/datasheet_steps.png", **PNG)
    plt.close(fig)


def loop():
    fig, axes = plt.subplots(2, 2, figsize=(8, 5), sharex=True)
    levels = (0.2, 0.5, 0.8)
    colours = ("tab:blue", "tab:green", "tab:red")
    for col, mode in enumerate((1, 0)):
        run = sim("stab_" + MODES[mode], "stab", "--at", "mode=%d" % mode, "--at", "cload=10p")
        fig_ = printed(run, "pm_deg", "ugf_mhz", "gain_db")
        d = table(os.path.join(run, "stab_loop.txt"), 4, 300)
        f = d[:, 0]
        starts = [0] + [i + 1 for i in range(len(f) - 1) if f[i + 1] < f[i]] + [len(f)]
        if len(starts) != len(levels) + 1:
            fail("%s: stab_loop.txt holds %d sweeps, expected %d" % (run, len(starts) - 1, len(levels)))
        for k, (lev, colour) in enumerate(zip(levels, colours)):
            s = slice(starts[k], starts[k + 1])
            axes[0, col].semilogx(f[s], d[s, 1], color=colour, lw=1.2, label="VOUT %.1f V" % lev)
            axes[1, col].semilogx(f[s], d[s, 3], color=colour, lw=1.2)
        axes[0, col].axhline(0, color="k", lw=0.8)
        axes[1, col].axhline(-180, color="k", lw=0.8)
        axes[0, col].set_title("%s mode: PM %.1f deg, UGF %.2f MHz (least)\nlow-frequency gain %.1f dB (least)"
                               % (MODES[mode], fig_["pm_deg"], fig_["ugf_mhz"], fig_["gain_db"]), fontsize=9)
        axes[1, col].set_xlabel("frequency (Hz)")
        axes[0, col].set_ylim(-40, 70)
        axes[1, col].set_ylim(-240, 10)
        for ax in axes[:, col]:
            ax.grid(alpha=0.3, which="both")
    axes[0, 0].set_ylabel("loop gain (dB)")
    axes[1, 0].set_ylabel("phase (deg)")
    axes[0, 0].legend(fontsize=7, loc="lower left")
    fig.suptitle("Loop gain of the unity-gain buffer into 10 pF || 20 kOhm, tt, drawn blocks extracted",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig("doc/datasheet_loop.png", **PNG)
    plt.close(fig)


def inl():
    # rows with samples left out (--samples 0): the nominal transfer of the rows inl_ref and dnl_ref,
    # here with the rated 30 Ohm references
    run = sim("inl_fast", "inl", "--samples", "0", "--at", "mode=1", "--at", "rref=30")
    fig_ = printed(run, "inl_lsb", "dnl_lsb", "rref_ohm")
    if fig_["rref_ohm"] != 30:
        fail("%s ran with rref %g Ohm, not 30" % (run, fig_["rref_ohm"]))
    vv = table(os.path.join(run, "inl_vout.txt"), 2, 256)[:, 1]
    if len(vv) != 256:
        fail("%s: inl_vout.txt holds %d codes" % (run, len(vv)))
    code = np.arange(256)
    lsb = (vv[255] - vv[0]) / 255
    inl_ = (vv - vv[0]) / lsb - code
    dnl_ = np.diff(vv) / lsb - 1
    for name, got in (("inl_lsb", np.abs(inl_).max()), ("dnl_lsb", np.abs(dnl_).max())):
        if abs(got - fig_[name]) > 1e-4:
            fail("%s: %s from inl_vout.txt is %.6f, the bench printed %.6f" % (run, name, got, fig_[name]))
    fig, axes = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    axes[0].plot(code, inl_, color="tab:blue", lw=1)
    axes[0].set_ylabel("INL (LSB)")
    axes[0].set_title("INL %.3f LSB (limit 1), endpoint line" % fig_["inl_lsb"], fontsize=9)
    axes[1].step(code[1:], dnl_, where="mid", color="tab:red", lw=1)
    axes[1].set_ylabel("DNL (LSB)")
    axes[1].set_title("DNL %.3f LSB (limit 0.5)" % fig_["dnl_lsb"], fontsize=9)
    axes[1].set_xlabel("code")
    axes[1].set_xlim(0, 255)
    axes[1].set_xticks(range(0, 257, 32))
    for ax in axes:
        ax.axhline(0, color="k", lw=0.6)
        ax.grid(alpha=0.3)
    fig.suptitle("Static transfer, fast mode, tt, nominal devices, references behind 30 Ohm, "
                 "drawn blocks extracted", fontsize=9)
    fig.tight_layout()
    fig.savefig("doc/datasheet_inl.png", **PNG)
    plt.close(fig)


def main():
    if not os.path.exists("build/layout/wendac_opamp.gds"):
        fail("build/layout/wendac_opamp.gds is missing: make layout first")
    os.makedirs(OUT, exist_ok=True)
    steps()
    loop()
    inl()
    for p in ("doc/datasheet_steps.png", "doc/datasheet_loop.png", "doc/datasheet_inl.png"):
        print("wrote %s (%d bytes)" % (p, os.path.getsize(p)))


if __name__ == "__main__":
    main()
