import os
import sys

from common import ROOT, check, must_fail, near, run, scratch, figures

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import dac_sequence as seq  # noqa: E402

LSB = 0.6 / 256
RAMP = 2e-9
TAIL = 5 * LSB          # still moving over the first half of each period
NAMES = ["worst_err_lsb", "worst_update", "worst_code", "min_step_mv", "carry_glitch_mv"]
CODES = seq.codes()
CARRY = [j for j in range(1, len(CODES)) if {CODES[j - 1], CODES[j]} == {0x7F, 0x80}]


def vout(mode, err=None, gain=1.0, spikes=None):
    """VOUT as ngspice's wrdata writes it: each update ramps in 2 ns to its level plus err[k] plus a
    tail that ends at mid-period, and holds level plus err[k] up to the next CLK edge; phase B holds
    each code's level exactly. spikes[k] = (dt, dv): one sample dv off the level, dt after edge k."""
    err, spikes = err or {}, spikes or {}
    a, b, end = seq.rising_edges(mode)
    tp = seq.PERIOD[mode]
    level = [0.2 + gain * c * LSB for c in range(256)]
    pts = [(0.0, level[0])]
    now = level[0]
    stops = [t for t, _ in a[1:]] + [b[0][0]]
    for k, ((t, c), stop) in enumerate(zip(a, stops)):
        v = level[c] + err.get(k, 0.0)
        tail = 0.0 if k in CARRY else TAIL
        seg = [(t, now), (t + RAMP, v + tail), (t + tp / 2, v + tail), (t + tp / 2 + RAMP, v)]
        if k in spikes:
            # dv beyond the nearer edge of the band that the two codes span
            dt, dv = spikes[k]
            ref = v + tail if dt < tp / 2 else v
            peak = (max if dv > 0 else min)(level[CODES[k - 1]], level[c]) + dv
            seg += [(t + dt - 5e-9, ref), (t + dt, peak), (t + dt + 5e-9, ref)]
        pts += sorted(seg)
        now = v
        pts.append((stop, now))
    for t, c in b:
        pts += [(t, now), (t + RAMP, level[c])]
        now = level[c]
    pts.append((end, now))
    out, last = [], -1.0
    for t, v in pts:
        if t > last:
            out.append((t, v))
            last = t
    return out


def write(folder, pts, edit=None):
    lines = ["%.9e %.9e" % p for p in pts]
    if edit:
        lines = edit(lines)
    with open(os.path.join(folder, "dac_vout.txt"), "w") as f:
        f.write("\n".join(lines) + "\n")


def post(pts, mode=1, edit=None, env=None):
    with scratch() as d:
        if pts is not None:
            write(d, pts, edit)
        e = {"SIGNOFF_DIR": d, "SIGNOFF_MODE": str(mode)}
        e.update(env or {})
        return run(["benches/dac_post.py"], env=e)


def ok(status, out):
    check(status == 0, "exit %d: %s" % (status, out.strip()[-300:]))
    return figures(out)


def worst(err, k, mode=1):
    def case():
        fig = ok(*post(vout(mode, err), mode))
        near(fig.get("worst_err_lsb"), max(abs(e) for e in err.values()) / LSB, 1e-4, "worst_err_lsb")
        check(fig.get("worst_update") == k, "worst_update %s, planted at %d" % (fig.get("worst_update"), k))
        check(fig.get("worst_code") == CODES[k], "worst_code %s, not %d" % (fig.get("worst_code"), CODES[k]))
        near(fig.get("min_step_mv"), 255 * LSB * 1e3, 1e-3, "min_step_mv")
        near(fig.get("carry_glitch_mv"), 0.0, 1e-6, "carry_glitch_mv")
    return case


def base_err():
    # every update a little off, alternating in sign; the carry updates and those before them exact
    quiet = set(CARRY) | {k - 1 for k in CARRY}
    return {k: (0.02 if k % 2 else -0.02) * LSB for k in range(len(CODES)) if k not in quiet}


def err_with(planted):
    e = base_err()
    e.update({k: x * LSB for k, x in planted.items()})
    return e


def step_gain():
    fig = ok(*post(vout(1, base_err(), gain=0.99)))
    near(fig.get("min_step_mv"), 0.99 * 255 * LSB * 1e3, 1e-3, "min_step_mv")
    near(fig.get("worst_err_lsb"), 0.02, 1e-4, "worst_err_lsb, in the ideal LSB")


def glitch(planted, want_mv):
    def case():
        fig = ok(*post(vout(1, base_err(), spikes=planted)))
        near(fig.get("carry_glitch_mv"), want_mv, 1e-6, "carry_glitch_mv")
    return case


def broken(pts=None, edit=None, mode=1, env=None):
    def case():
        must_fail(*post(pts, mode, edit, env), NAMES)
    return case


def garble(index, text):
    def edit(lines):
        lines[index] = text
        return lines
    return edit


def nan_at_read(lines):
    # the sample that the read of update 40 interpolates from
    a, _, _ = seq.rising_edges(1)
    t = a[41][0]
    for i, line in enumerate(lines):
        if abs(float(line.split()[0]) - t) < 1e-12:
            lines[i] = line.split()[0] + " nan"
    return lines


FULL = vout(1, base_err())
# update 12 (0x80 -> 0x81) is not a carry update: its 50 mV spike must not count
CASES = [
    ("dac_worst_early", worst(err_with({3: 0.31, 90: -0.17}), 3)),
    ("dac_worst_late", worst(err_with({3: 0.17, 90: -0.31}), 90)),
    ("dac_worst_slow_mode", worst(err_with({20: -0.12, 55: 0.4}), 55, mode=0)),
    ("dac_min_step", step_gain),
    ("dac_glitch_first_larger", glitch({CARRY[0]: (10e-9, -20e-3), CARRY[-1]: (10e-9, 12e-3), 12: (10e-9, 50e-3)}, 20.0)),
    ("dac_glitch_last_larger", glitch({CARRY[0]: (10e-9, 12e-3), CARRY[-1]: (10e-9, -20e-3), 12: (10e-9, 50e-3)}, 20.0)),
    ("dac_missing_file", broken(None)),
    ("dac_missing_mode", broken(FULL, env={"SIGNOFF_MODE": None})),
    ("dac_empty_file", broken([])),
    ("dac_run_stops_early", broken(FULL[:-40])),
    ("dac_garbled_line", broken(FULL, edit=garble(300, "2.5e-05 0.5x"))),
    ("dac_nan_at_read", broken(FULL, edit=nan_at_read)),
]
