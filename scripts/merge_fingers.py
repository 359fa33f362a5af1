#!/usr/bin/env python3
# usage: python3 scripts/merge_fingers.py EXTRACTED.spice MERGED.spice
# A drawn block's C-extracted netlist (Magic, through `signoff extract`) with its parallel MOS
# fingers merged: fingers of one model, W and L on the same gate, bulk and source/drain pair (in
# either orientation) become m copies of one finger, whose ad, as, pd and ps are the fingers'
# mean, so that the junction areas and perimeters add up to the drawn ones. Each finger keeps its
# own width, and with it its model bin and the unit that a mirror or a replica matches (a summed
# width moved the tail current of the core's bias mirror: 4 ns of fast settling at tt, design
# notes). The copies share one mismatch draw; mult = m, the kit's own multiplier of the mismatch
# area (its fets' threshold shift is a draw over sqrt(l w mult)), gives that draw the spread of
# the fingers' mean, as m independent fingers would have.
# Everything else (resistors, MIM units, wiring capacitors) is copied as it is. The netlist that
# the macro's rows simulate then has the schematic's device count and all of Magic's capacitance.
import re
import sys

MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
PARAM = re.compile(r"^(\w+)=(\S+)$")
AREAS = ("ad", "as", "pd", "ps")


class Broken(Exception):
    pass


def number(text, what):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    m = re.match(r"^([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnumk]?)$", text, re.I)
    if not m:
        raise Broken("%s: not a number: %r" % (what, text))
    return float(m.group(1)) * scale.get(m.group(2).lower(), 1.0)


def fmt(v):
    return "%.6g" % v


def logical_lines(text):
    out = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not out:
                raise Broken("a continuation line with nothing before it")
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def parse_mos(line):
    tok = line.split()
    if len(tok) < 6:
        raise Broken("a MOS line with too few fields: %r" % line)
    name, d, g, s, b, model = tok[:6]
    params = {}
    for t in tok[6:]:
        m = PARAM.match(t)
        if not m:
            raise Broken("a MOS parameter that is not NAME=VALUE: %r in %r" % (t, line))
        params[m.group(1).lower()] = m.group(2)
    for key in ("w", "l"):
        if key not in params:
            raise Broken("a MOS line without %s: %r" % (key, line))
    return name, d, g, s, b, model, params


def merge(text):
    """the merged netlist's text, and (fingers read, instances written)"""
    lines = logical_lines(text)
    if not any(x.lower().startswith(".subckt") for x in lines):
        raise Broken("no .subckt line")
    if not any(x.lower().startswith(".ends") for x in lines):
        raise Broken("no .ends line")
    out, groups, order = [], {}, []
    read = 0
    for line in lines:
        tok = line.split()
        if not tok or line.startswith("*") or tok[0].lower() in (".subckt", ".ends", ".end"):
            out.append(("text", line))
            continue
        kind = tok[0][0].upper()
        if kind == "X" and len(tok) >= 6 and MOS.match(tok[5]):
            name, d, g, s, b, model, p = parse_mos(line)
            read += 1
            if "mult" in p:
                raise Broken("%s: a mult of its own: %r" % (name, line))
            mult = number(p.get("m", "1"), name + " m")
            if mult != int(mult) or mult < 1:
                raise Broken("%s: m=%s is not a whole count" % (name, p.get("m")))
            w, l = number(p["w"], name + " w"), number(p["l"], name + " l")
            extra = tuple(sorted((k, v) for k, v in p.items() if k not in AREAS + ("w", "l", "m")))
            key = (model, g, b, tuple(sorted((d, s))), fmt(w), fmt(l), extra)
            areas = {k: number(p.get(k, "0"), "%s %s" % (name, k)) for k in AREAS}
            if key not in groups:
                groups[key] = {"name": name, "d": d, "s": s, "n": 0, "sum": dict.fromkeys(AREAS, 0.0),
                               "w": p["w"], "l": p["l"], "extra": extra}
                order.append(key)
                out.append(("mos", key))
            grp = groups[key]
            if d != grp["d"]:
                areas = {"ad": areas["as"], "as": areas["ad"], "pd": areas["ps"], "ps": areas["pd"]}
            grp["n"] += int(mult)
            for k in AREAS:
                grp["sum"][k] += areas[k] * mult
        elif kind in "XCR":
            if len(tok) < 3:
                raise Broken("an element line with too few fields: %r" % line)
            out.append(("text", line))
        else:
            raise Broken("a line that is neither a device, a capacitor, a resistor nor a comment: %r" % line)
    if read == 0:
        raise Broken("no MOS device in the netlist")
    text_out = []
    for kind, item in out:
        if kind == "text":
            text_out.append(item)
            continue
        g = groups[item]
        model, gate, bulk = item[0], item[1], item[2]
        mean = {k: g["sum"][k] / g["n"] for k in AREAS}
        fields = [g["name"], g["d"], gate, g["s"], bulk, model]
        fields += ["%s=%s" % (k, fmt(mean[k])) for k in AREAS]
        fields += ["w=%s" % g["w"], "l=%s" % g["l"]] + ["%s=%s" % kv for kv in g["extra"]]
        if g["n"] > 1:
            fields += ["m=%d" % g["n"], "mult=%d" % g["n"]]
        text_out.append(" ".join(fields))
    return "\n".join(text_out) + "\n", read, len(order)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    src, dst = argv[1], argv[2]
    try:
        with open(src) as f:
            text = f.read()
        merged, read, written = merge(text)
    except (OSError, Broken) as ex:
        sys.exit("merge_fingers: %s: %s" % (src, ex))
    with open(dst, "w") as f:
        f.write("* generated by scripts/merge_fingers.py from %s: parallel fingers merged\n" % src)
        f.write(merged)
    print("merge_fingers: %s: %d MOS fingers into %d instances" % (dst, read, written))


if __name__ == "__main__":
    main(sys.argv)
