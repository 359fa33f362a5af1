#!/usr/bin/env python3
"""Writes doc/figures.csv, every figure of one whole sign-off run, for the datasheet and the README.

    python3 scripts/figures.py BUILD_DIR RUN_NAME [OUT]       (make figures RUN="..." BUILD=...)

BUILD_DIR holds the run's folders of every configuration in signoff/ (wendac/, and each drawn
block's: wendac_opamp/, wendac_ladder/, wendac_comp/), as build/signoff/ after `make test`; RUN_NAME names the run, e.g. "CI-7, commit 8ca9fd0". It reads,
and judges nothing itself:
  - spec/values.csv of each configuration: every row's value by corner, parameters and sample;
  - spec/BENCH/RUN/run.log, post.log and (a command bench) command.log: every `name = number` line that each run printed, the
    figures that are no row (slew, unity-gain frequency, loop gain, glitch, model parameters ...);
  - spec/BENCH/RUN/cells.spice: which blocks the run simulated from their extracted layouts (a
    subcircuit extracted by Magic, or by the project from Magic's netlist), for the source of each
    figure: "extracted: opamp+ladder+comp" naming them, else "schematic"; every run of the bench
    "model" is "model";
  - report.json: signoff's verdict on each row (met, missed, not measured) with its text and, for a
    row on signoff/pending, the pending reason; the checks and figures of the op-amp core.
Rows, limits and descriptions come from the configurations (signoff/wendac.toml and what it
includes, and the drawn blocks' own). The first line of the file names this script and the run.

Columns: config, kind, name, figure, unit, corner, at, n, least, mean, greatest, source, limit,
status, pending, text. Kinds:
  row      one row's values at one corner and one set of parameters (at), over n samples or
           prints; a 3-sigma row's two values are signoff's mean -/+ 3 sigma
  figure   BENCH.NAME as printed, at one corner and one set of parameters, over n runs or prints
  verdict  one row over the run: limit, status, pending reason, signoff's text
  check    a check of a configuration (DRC, LVS, extraction) with signoff's status and text
  value    a figure of report.json (a drawn block's area, its extracted wiring capacitance)
Exits non-zero when a file is missing or a line cannot be read.
"""
import csv
import glob
import json
import math
import os
import re
import sys
import tomllib

DRAWN = ["opamp", "ladder", "comp"]
EXTRACTED = re.compile(r"^\* wendac_(\w+), extracted by (?:Magic|the project)\s*$", re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(" + NUMBER + r")(?:\s.*)?$")
COLUMNS = ["config", "kind", "name", "figure", "unit", "corner", "at", "n", "least", "mean",
           "greatest", "source", "limit", "status", "pending", "text"]


def fail(msg):
    sys.exit("figures.py: " + msg)


def load_config(path):
    """A configuration with its includes: corners, benches and rows."""
    with open(path, "rb") as f:
        cfg = tomllib.load(f)
    out = {"corner": [], "bench": [], "spec": []}
    inc = cfg.get("include")
    for p in ([inc] if isinstance(inc, str) else inc or []):
        sub = load_config(p)
        for k in out:
            out[k] += sub[k]
    for k in out:
        out[k] += cfg.get(k, [])
    return out


def num(text):
    """A parameter value as printed in folder names and values.csv: 1.0 and 1 are one value."""
    try:
        return "%g" % float(text)
    except ValueError:
        return text


def where_key(corner, params):
    return corner, " ".join("%s=%s" % (k, num(v)) for k, v in sorted(params.items()))


def parse_where(where, corners):
    """values.csv's where: 'tt mode=1 sample 3', 'ss_cold mode=0, 3sigma of 50 samples', 'ss_hot'."""
    head = where.split(",")[0].split()
    if not head or head[0] not in corners:
        fail("cannot read where %r in values.csv" % where)
    params, i = {}, 1
    while i < len(head):
        if "=" in head[i]:
            k, v = head[i].split("=", 1)
            params[k] = v
            i += 1
        elif head[i] == "sample" and i + 1 < len(head):
            i += 2
        else:
            fail("cannot read where %r in values.csv" % where)
    return where_key(head[0], params)


def parse_folder(name, corners):
    """A run folder's name: CORNER[_KEY_VALUE...][_sample_N]."""
    corner = max((c for c in corners if name == c or name.startswith(c + "_")), key=len, default=None)
    if corner is None:
        fail("run folder %r starts with no corner of the configuration" % name)
    rest = name[len(corner):].lstrip("_")
    rest = re.sub(r"(^|_)sample_\d+$", "", rest)
    toks = rest.split("_") if rest else []
    if len(toks) % 2:
        fail("cannot read the parameters of run folder %r" % name)
    return where_key(corner, dict(zip(toks[0::2], toks[1::2])))


def printed(path):
    out = []
    if os.path.exists(path):
        with open(path, errors="replace") as f:
            for line in f:
                m = PRINTED.match(line)
                if m:
                    out.append((m.group(1), float(m.group(2))))
    return out


def source_of(bench, folder):
    if bench == "model":
        return "model"
    cells = os.path.join(folder, "cells.spice")
    if not os.path.exists(cells):
        return "command"
    with open(cells, errors="replace") as f:
        found = set(EXTRACTED.findall(f.read()))
    if not found:
        return "schematic"
    unknown = found - set(DRAWN)
    if unknown:
        fail("%s: an extracted block that is not drawn: %s" % (cells, ", ".join(sorted(unknown))))
    return "extracted: " + "+".join(b for b in DRAWN if b in found)


def limit_text(row):
    lo, hi = row.get("min"), row.get("max")
    s = "%g to %g" % (lo, hi) if lo is not None and hi is not None else \
        (">= %g" % lo if lo is not None else "<= %g" % hi)
    if row.get("statistic"):
        s += " (%s)" % row["statistic"]
    return s


def agg(values):
    return len(values), min(values), sum(values) / len(values), max(values)


def collect(config, folder, cfg, rows_out):
    corners = [c["name"] for c in cfg["corner"]]
    spec = os.path.join(folder, "spec")
    report = os.path.join(folder, "report.json")
    for p in (spec, report, os.path.join(spec, "values.csv")):
        if not os.path.exists(p):
            fail("%s is missing: not a whole sign-off run's folder" % p)
    # every run folder: its printed figures and its source
    sources = {}          # (bench, corner, at) -> set of sources
    printed_by = {}       # (bench, name, corner, at) -> values
    for run in sorted(glob.glob(os.path.join(spec, "*", "*", ""))):
        run = run.rstrip("/")
        bench = os.path.basename(os.path.dirname(run))
        if bench == "faults":
            continue
        corner, at = parse_folder(os.path.basename(run), corners)
        src = source_of(bench, run)
        sources.setdefault((bench, corner, at), set()).add(src)
        for log in ("run.log", "post.log", "command.log"):
            for name, value in printed(os.path.join(run, log)):
                printed_by.setdefault((bench, name, corner, at), []).append(value)
    for (bench, name, corner, at), vals in sorted(printed_by.items()):
        n, lo, mean, hi = agg(vals)
        rows_out.append({"config": config, "kind": "figure", "name": "%s.%s" % (bench, name),
                         "corner": corner, "at": at, "n": n, "least": lo, "mean": mean, "greatest": hi,
                         "source": "/".join(sorted(sources[(bench, corner, at)]))})
    # the rows' values
    rowdef = {r["name"]: r for r in cfg["spec"]}
    values = {}
    with open(os.path.join(spec, "values.csv")) as f:
        for rec in csv.DictReader(f):
            if rec["row"] not in rowdef:
                fail("values.csv names row %r, which the configuration does not have" % rec["row"])
            corner, at = parse_where(rec["where"], corners)
            try:
                val = float(rec["value"])
            except (TypeError, ValueError):
                fail("values.csv: row %s has the value %r, not a number" % (rec["row"], rec["value"]))
            if not math.isfinite(val):
                fail("values.csv: row %s has the value %s, not a finite number" % (rec["row"], rec["value"]))
            values.setdefault((rec["row"], corner, at), []).append(val)
    for (row, corner, at), vals in values.items():
        bench = rowdef[row]["figure"].split(".")[0]
        src = sources.get((bench, corner, at))
        if src is None:
            fail("row %s at %s %s has values but no run folder under spec/%s" % (row, corner, at, bench))
        n, lo, mean, hi = agg(vals)
        rows_out.append({"config": config, "kind": "row", "name": row, "figure": rowdef[row]["figure"],
                         "unit": rowdef[row].get("unit", ""), "corner": corner, "at": at, "n": n,
                         "least": lo, "mean": mean, "greatest": hi, "source": "/".join(sorted(src))})
    # signoff's verdicts
    with open(report) as f:
        rep = json.load(f)
    checks = rep["checks"]
    items = {it["name"]: it for it in checks.get("spec", {}).get("items", [])}
    notes = {}
    for note in checks.get("spec", {}).get("notes", []):
        m = re.match(r"stretch row (\w+), ([^:]+): (.*)$", note)
        if m:
            notes[m.group(1)] = (m.group(2), m.group(3))
    for row in cfg["spec"]:
        name = row["name"]
        measured = any(k[0] == name for k in values)
        pending = ""
        if name in items:
            it = items[name]
            text, pending = it.get("text", ""), it.get("pending", "")
            status = "met" if it["status"] == "pass" else ("missed" if measured else "not measured")
        elif name in notes:
            state, text = notes[name]
            status = "met" if state.startswith("met") else ("missed" if measured else "not measured")
        else:
            fail("report.json gives no verdict for row %s" % name)
        if status == "met" and not measured:
            fail("report.json says row %s is met, but values.csv holds no value of it" % name)
        rows_out.append({"config": config, "kind": "verdict", "name": name, "figure": row["figure"],
                         "unit": row.get("unit", ""), "at": json.dumps(row.get("at", {}), sort_keys=True),
                         "limit": limit_text(row), "status": status + (" (stretch)" if row.get("stretch") else ""),
                         "pending": pending, "text": text})
    for check in ("drc", "lvs", "pex"):
        for it in checks.get(check, {}).get("items", []):
            rows_out.append({"config": config, "kind": "check", "name": "%s:%s" % (check, it["name"]),
                             "status": it["status"], "text": it.get("text", "")})
    for name, value in sorted(rep.get("figures", {}).items()):
        if not name.startswith("spec."):
            rows_out.append({"config": config, "kind": "value", "name": name, "n": 1, "least": value,
                             "mean": value, "greatest": value})


def configs():
    """wendac first, then every drawn block's configuration in signoff/"""
    names = sorted(os.path.basename(p)[:-5] for p in glob.glob("signoff/*.toml") if not p.endswith(".limits.toml"))
    if "wendac" not in names:
        fail("there is no signoff/wendac.toml")
    return ["wendac"] + [n for n in names if n != "wendac"]


def main():
    if len(sys.argv) not in (3, 4):
        fail("usage: scripts/figures.py BUILD_DIR RUN_NAME [OUT]")
    build, run_name = sys.argv[1], sys.argv[2]
    out = sys.argv[3] if len(sys.argv) > 3 else "doc/figures.csv"
    if "\n" in run_name or not run_name.strip():
        fail("RUN_NAME must be one line, e.g. \"CI-7, commit 8ca9fd0\"")
    rows = []
    names = configs()
    for config in names:
        collect(config, os.path.join(build, config), load_config("signoff/%s.toml" % config), rows)
    with open(out, "w", newline="") as f:
        f.write("# generated by scripts/figures.py from the sign-off folders %s of the " % ", ".join(names) +
                "run %s; do not edit: make figures RUN=\"...\" BUILD=build/signoff\n" % run_name)
        w = csv.DictWriter(f, COLUMNS, lineterminator="\n")
        w.writeheader()
        for r in rows:
            w.writerow({k: ("%.6g" % v if isinstance(v, float) else v) for k, v in r.items()})
    print("wrote %s: %d lines from %s, run %s" % (out, len(rows), build, run_name))


if __name__ == "__main__":
    main()
