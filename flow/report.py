#!/usr/bin/env python3
"""Print the figures of the register's OpenROAD flow (`make flow`) from its reports.

Usage, from the project's root:  python3 flow/report.py [build/flow]

Reads, under WORK_HOME (default build/flow), the flow's files for platform sky130hd and design
wendac_ctrl, and prints as `name = number`:

  setup_slack_ns        worst setup slack after routing and extraction, over the flow's corners
                        (slow and fast): the `finish report_worst_slack` section of
                        reports/.../6_finish.rpt (`worst slack max`)
  hold_slack_ns         worst hold slack, the least slack of the paths in its
                        `finish report_checks -path_delay min` section (the worst path of each
                        group, register and asynchronous, each over both corners)
  route_drc_violations  violations left by the detailed router (reports/.../5_route_drc.rpt)
  drc_violations        violations of the kit deck that the flow's `make drc` runs in KLayout
                        on the final GDS (reports/.../6_drc.lyrdb)
  antenna_violations    nets and pins that break the antenna rule, from the check after detailed
                        routing (logs/.../5_2_route.log; reports/.../drt_antennas.log lists them)
  core_area_um2         the core's area, from the floorplan (logs/.../2_1_floorplan.log)
  design_area_um2       cell area after routing, and its utilisation of the core
  utilisation_pct       (logs/.../6_report.log)

Exits non-zero when a file or a section is missing or a line cannot be parsed: a figure that
cannot be read is never printed as zero.
"""

import os
import re
import sys
import xml.etree.ElementTree as ET

PLATFORM = "sky130hd"
DESIGN = "wendac_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")


def fail(msg):
    sys.exit(f"flow/report.py: {msg}")


def read(path):
    if not os.path.isfile(path):
        fail(f"missing: {path}")
    with open(path, errors="replace") as f:
        return f.read()


def section(text, title, path):
    """The lines of one `=====`-headed section of an OpenROAD metrics report."""
    m = re.search(r"^=+\n" + re.escape(title) + r"\n-+\n(.*?)(?=^=+\n|\Z)", text, re.M | re.S)
    if not m:
        fail(f"no section '{title}' in {path}")
    return m.group(1)


def number(pattern, text, what, path):
    m = re.search(pattern, text, re.M)
    if not m:
        fail(f"cannot read {what} in {path}")
    try:
        return float(m.group(1))
    except ValueError:
        fail(f"cannot read {what} in {path}: '{m.group(1)}'")


def main():
    work = sys.argv[1] if len(sys.argv) > 1 else "build/flow"
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, VARIANT)
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, VARIANT)
    figures = {}

    # Slack, over every corner the flow defined: both must appear in the report (its power
    # section names each), or the flow ran one corner only.
    path = os.path.join(reports, "6_finish.rpt")
    text = read(path)
    for corner in CORNERS:
        if not re.search(r"^Corner: " + corner + r"\s*$", text, re.M):
            fail(f"corner {corner} does not appear in {path}")
    sec = section(text, "finish report_worst_slack", path)
    figures["setup_slack_ns"] = number(r"^worst slack max (\S+)\s*$", sec, "the setup slack", path)
    sec = section(text, "finish report_checks -path_delay min", path)
    slacks = re.findall(r"^\s*(-?[\d.]+)\s+slack \((?:MET|VIOLATED)\)\s*$", sec, re.M)
    if not slacks:
        fail(f"no hold path with its slack in {path}")
    figures["hold_slack_ns"] = min(float(s) for s in slacks)

    # The detailed router's DRC report: one 'violation type:' block a violation; an empty file
    # when there is none (the router always writes it).
    path = os.path.join(reports, "5_route_drc.rpt")
    text = read(path)
    count = len(re.findall(r"^\s*violation type:", text, re.M))
    if count == 0 and text.strip():
        fail(f"{path} is not empty, but no violation can be read from it")
    figures["route_drc_violations"] = count

    # KLayout's run of the platform's DRC deck on 6_final.gds: a marker database, one <item> a
    # violation.
    path = os.path.join(reports, "6_drc.lyrdb")
    read(path)
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        fail(f"cannot parse {path}: {e}")
    items = root.find("items")
    if items is None:
        fail(f"no <items> in {path}")
    figures["drc_violations"] = len(items.findall("item"))

    # check_antennas after detailed routing: its report file lists each violation (empty when
    # there is none), and its last 'Found N net violations.' and 'Found N pin violations.' lines
    # in the routing log give the counts.
    read(os.path.join(reports, "drt_antennas.log"))
    path = os.path.join(logs, "5_2_route.log")
    text = read(path)
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", text, re.M)
    pins = re.findall(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", text, re.M)
    if not nets or not pins:
        fail(f"cannot read the antenna check in {path}")
    figures["antenna_violations"] = int(nets[-1]) + int(pins[-1])

    # The core's area, from the floorplan's log.
    path = os.path.join(logs, "2_1_floorplan.log")
    text = read(path)
    m = re.search(r"IFP-0102\] Core area:\s*([\d.]+) um\^2", text)
    if not m:
        fail(f"cannot read the core area in {path}")
    figures["core_area_um2"] = float(m.group(1))

    path = os.path.join(logs, "6_report.log")
    text = read(path)
    m = re.findall(r"^Design area ([\d.]+) um\^2 ([\d.]+)% utilization", text, re.M)
    if not m:
        fail(f"cannot read the design area in {path}")
    figures["design_area_um2"] = float(m[-1][0])
    figures["utilisation_pct"] = float(m[-1][1])

    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
