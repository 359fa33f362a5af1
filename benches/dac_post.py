#!/usr/bin/env python3
"""After-run figures of the dac bench: worst update error against each code's settled level.

Reads VOUT as the deck wrote it ($SIGNOFF_DIR/dac_vout.txt, from ngspice's wrdata) and the
sequence from scripts/dac_sequence.py. For each of the 100 updates of phase A, VOUT 1 ns before
the next CLK rising edge is compared with the settled level of the same code (the mean of VOUT
over the last 5% of its hold in phase B). Prints worst_err_lsb, the update where it occurs, and
min_step_mv (the full-scale step seen in phase A, as the state that the run reached). Also
carry_glitch_mv, a figure of the datasheet and not a row: over the 0x7F/0x80 updates of phase A,
the largest excursion of VOUT beyond the two codes' settled levels between an edge and the next.
"""
import bisect
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import dac_sequence as seq  # noqa: E402

LSB = 0.6 / 256


def load(path):
    times, volts = [], []
    with open(path) as stream:
        for line in stream:
            parts = line.split()
            if len(parts) < 2:
                continue
            try:
                t, v = float(parts[0]), float(parts[1])
            except ValueError:
                sys.exit(f"dac_post: {path}: a line that is not two numbers: {line.strip()[:60]}")
            if not (math.isfinite(t) and math.isfinite(v)):
                sys.exit(f"dac_post: {path}: a value that is not a number at {parts[0]}")
            if times and t <= times[-1]:
                continue
            times.append(t)
            volts.append(v)
    if len(times) < 100:
        sys.exit(f"dac_post: {path} holds {len(times)} points, too few for the run")
    return times, volts


def at(times, volts, t):
    i = bisect.bisect_left(times, t)
    if i <= 0 or i >= len(times):
        sys.exit(f"dac_post: {t:g} s lies outside the simulated time")
    t0, t1, v0, v1 = times[i - 1], times[i], volts[i - 1], volts[i]
    return v0 + (v1 - v0) * (t - t0) / (t1 - t0)


def mean(times, volts, start, stop, n=200):
    return sum(at(times, volts, start + (stop - start) * (k + 0.5) / n) for k in range(n)) / n


def main():
    mode = int(float(os.environ["SIGNOFF_MODE"]))
    times, volts = load(os.path.join(os.environ["SIGNOFF_DIR"], "dac_vout.txt"))
    a, b, end = seq.rising_edges(mode)
    th = seq.HOLD[mode]
    if times[-1] < end - 1e-9:
        sys.exit(f"dac_post: the run stops at {times[-1]:g} s, before the sequence ends at {end:g} s")
    settled = {c: mean(times, volts, t + 0.95 * th, t + th) for t, c in b}
    stops = [t for t, _ in a[1:]] + [b[0][0]]
    errors = [(abs(at(times, volts, stop - 1e-9) - settled[c]) / LSB, k, c) for k, ((_, c), stop) in enumerate(zip(a, stops))]
    worst, k, c = max(errors)
    glitch = None
    for j in range(1, len(a)):
        prev, code = a[j - 1][1], a[j][1]
        if {prev, code} != {0x7F, 0x80}:
            continue
        lo, hi = min(settled[prev], settled[code]), max(settled[prev], settled[code])
        i0, i1 = bisect.bisect_left(times, a[j][0]), bisect.bisect_left(times, stops[j])
        g = max(max(v - hi, lo - v, 0.0) for v in volts[i0:i1])
        glitch = g if glitch is None else max(glitch, g)
    if glitch is None:
        sys.exit("dac_post: the sequence holds no 0x7F/0x80 update")
    print(f"worst_err_lsb = {worst:.6g}")
    print(f"worst_update = {k}")
    print(f"worst_code = {c}")
    print(f"min_step_mv = {(settled[0xFF] - settled[0x00]) * 1e3:.6g}")
    print(f"carry_glitch_mv = {glitch * 1e3:.6g}")


if __name__ == "__main__":
    main()
