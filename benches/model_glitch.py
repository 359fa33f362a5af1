#!/usr/bin/env python3
import os
import re
import sys

sys.dont_write_bytecode = True    # no cache beside the sources
import model  # noqa: E402
from model import (CORNER, MODE_S, OUT, ROOT, bench_deck, fail, glitch_trace, icarus, ngspice,  # noqa: E402
                   resample, step_figures, wrdata)


# apart from the model bench, so that the planted fault of the bias, which reruns that bench at
# every corner, does not rerun the glitch deck
def main():
    for k, v in (("SIGNOFF_DIR", OUT), ("SIGNOFF_HEADER", model.HEADER), ("SIGNOFF_NETLIST", model.NETLIST),
                 ("SIGNOFF_CORNER", CORNER), ("SIGNOFF_MODE", MODE_S)):
        if not v:
            fail("%s is not set (run through signoff)" % k)
    mode = 1 if float(MODE_S) > 0.5 else 0
    fast = mode == 1
    h = 0.1e-9 if fast else 0.25e-9
    pdir = os.path.join(ROOT, "model/params")
    pf, ps = (os.path.join(pdir, "%s_%s.svh" % (CORNER, m)) for m in ("fast", "slow"))
    for p in (pf, ps):
        if not os.path.exists(p):
            fail("no committed table %s (make model-params)" % p)

    log = ngspice("glitch", bench_deck("glitch.sp"))
    gt = {}
    for k in ("tc1", "tc2", "tc3", "tc4", "v_mq", "v_mq_other", "v_eq"):
        mm = re.search(r"^%s\s*=\s*([-+0-9.eE]+)" % k, log, re.M)
        if not mm:
            fail("the glitch deck printed no %s" % k)
        gt[k] = float(mm.group(1))
    tgl, (vgl,) = wrdata(os.path.join(OUT, "glitch_vout.txt"), 1)
    wd = os.path.join(OUT, "model")
    icarus(wd, "model_glitch", "tb_glitch", {"MODE_FAST": mode}, pf, ps)
    hd, d = glitch_trace(os.path.join(wd, "glitch.txt"))
    gg, vg = resample(d, h, hd["t_end"] * 1e-9)
    et = [gt["tc%d" % k] for k in range(1, 5)] + [tgl[-1]]
    em = [hd["tc%d" % k] * 1e-9 for k in range(1, 5)] + [hd["t_end"] * 1e-9]
    figs = {}
    for k, what in ((1, "mode into this one"), (2, "carry up"), (3, "carry down")):
        ft = step_figures(tgl, vgl, et[k - 1], et[k], et[k + 1])
        fm = step_figures(gg, vg, em[k - 1], em[k], em[k + 1])
        figs[what] = (ft, fm)
        print("glitch: %s: transistors settle %.1f ns, peak %+.2f mV, step %+.2f mV; model %.1f ns, %+.2f mV, %+.2f mV"
              % ((what,) + ft + fm))
    (cu_t, cu_m), (cd_t, cd_m), (mo_t, mo_m) = figs["carry up"], figs["carry down"], figs["mode into this one"]
    for ft in (cu_t, cd_t, mo_t):
        if not ft[0] > 0 or ft[1] == 0:
            fail("the transistors' step shows no settling time or no glitch: %s" % (ft,))
    print("mode = %d" % mode)
    print("v_mq = %.6g" % gt["v_mq"])
    print("v_mq_other = %.6g" % gt["v_mq_other"])
    print("v_eq = %.6g" % gt["v_eq"])
    print("carry_tran_ns = %.6g" % max(cu_t[0], cd_t[0]))
    print("carry_model_ns = %.6g" % max(cu_m[0], cd_m[0]))
    print("carry_err_pct = %.6g" % max(abs(m_[0] - t_[0]) / t_[0] * 100 for t_, m_ in ((cu_t, cu_m), (cd_t, cd_m))))
    print("carry_glitch_tran_mv = %.6g" % max(abs(cu_t[1]), abs(cd_t[1])))
    print("carry_glitch_err_pct = %.6g" % max(abs(m_[1] - t_[1]) / abs(t_[1]) * 100
                                              for t_, m_ in ((cu_t, cu_m), (cd_t, cd_m))))
    print("mode_glitch_tran_mv = %.6g" % abs(mo_t[1]))
    print("mode_glitch_model_mv = %.6g" % abs(mo_m[1]))
    print("mode_glitch_err_pct = %.6g" % (abs(mo_m[1] - mo_t[1]) / abs(mo_t[1]) * 100))
    print("mode_settle_tran_ns = %.6g" % mo_t[0])
    print("mode_settle_model_ns = %.6g" % mo_m[0])
    print("cpu_s = %.6g" % sum(c for _, c in model.CPU))


if __name__ == "__main__":
    main()
