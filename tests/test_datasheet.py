import os
import sys

from common import ROOT, call, check, must_raise, scratch

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet  # noqa: E402


def pick(order):
    """min and max with their corner: ss_hot lowest, ff_cold highest, given in either order"""
    def fn():
        vals = {"tt": (1, 1.0, 1.5, 2.0, "extracted"), "ss_hot": (1, 0.5, 0.6, 0.7, "extracted"),
                "ff_cold": (1, 2.5, 2.6, 3.0, "schematic")}
        items = list(vals.items())
        if order:
            items.reverse()
        lo, typ, hi, src = datasheet.spread(dict(items))
        check(lo == "0.5 (ss_hot)", "min read %s" % lo)
        check(hi == "3 (ff_cold)", "max read %s" % hi)
        check(typ == "1.5", "typ read %s" % typ)
        check(src == "extracted, schematic", "sources read %s" % src)
    return fn


def no_tt():
    lo, typ, hi, _ = datasheet.spread({"ss_cold": (1, -2.0, -1.0, 4.0, "model")})
    check((lo, typ, hi) == ("-2", "-", "4"), "one corner without tt read %s %s %s" % (lo, typ, hi))


def csv_without_generator():
    with scratch() as d:
        p = os.path.join(d, "figures.csv")
        with open(p, "w") as f:
            f.write("config,kind,name\nwendac,row,x\n")
        must_raise(datasheet.Figures, p)


def csv_missing():
    must_raise(datasheet.Figures, "/nonexistent/figures.csv")


def fmt_values():
    got = [datasheet.fmt(x) for x in (0, 2.5e-4, -7.24e-5, 123.456, 0.012345)]
    check(got == ["0", "2.5e-04", "-7.2e-05", "123.5", "0.01235"], "fmt read %s" % got)


CASES = [("datasheet_spread_in_order", pick(False)),
         ("datasheet_spread_reversed", pick(True)),
         ("datasheet_spread_one_corner", no_tt),
         ("datasheet_csv_without_generator", csv_without_generator),
         ("datasheet_csv_missing", csv_missing),
         ("datasheet_fmt", fmt_values)]
