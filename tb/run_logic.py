#!/usr/bin/env python3
"""Run the register's testbench (tb/wendac_ctrl_tb.sv) on the RTL and at gate level.

Usage, from the project's root (`make logic`; the sign-off's bench logic):
    python3 tb/run_logic.py [--build build/logic]

1. Maps rtl/wendac_ctrl.sv onto sky130_fd_sc_hd with the project's own synthesis
   (scripts/ctrl_netlist.py, which runs synth/wendac_ctrl.ys) into BUILD/synth, writing the SPICE
   view to BUILD/wendac_ctrl.spice, and writes Yosys's mapped netlist as Verilog
   (BUILD/wendac_ctrl_gates.v): the netlist that spice/wendac_ctrl.spice is generated from.
2. Compiles and runs the testbench in Icarus Verilog (-g2012) on the RTL, and with GATE defined on
   that netlist and the kit's Verilog cell models ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/
   verilog: primitives.v, sky130_fd_sc_hd.v, with FUNCTIONAL and UNIT_DELAY=#1, so that each cell
   switches 1 ns after its input).
3. Prints, as `name = number`:
     vectors, failures              the RTL run's checked updates and failed checks
     gate_vectors, gate_failures    the same at gate level
     spice_differs                  1 when the SPICE view just generated differs from the committed
                                    spice/wendac_ctrl.spice (the analog benches would simulate
                                    another netlist than the one checked here), else 0

A run with failed checks still prints its figures and exits 0, so that the sign-off judges them.
Exits non-zero, with no figure of that run, when a tool is missing, synthesis or compilation
fails, a simulation crashes or times out, or the testbench does not print its figures and its
closing line. Standard library only.
"""

import argparse
import filecmp
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TB = "tb/wendac_ctrl_tb.sv"
RTL = "rtl/wendac_ctrl.sv"
SPICE = "spice/wendac_ctrl.spice"
CELLS_REL = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
CELL_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
DONE = "wendac_ctrl_tb: done"
TIMEOUT_S = 120


def fail(msg):
    sys.exit(f"run_logic: {msg}")


def run(cmd, cwd, log):
    """Runs a command, its output into log; fails on a non-zero exit or a time-out."""
    try:
        res = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        fail(f"timed out after {TIMEOUT_S} s: {' '.join(cmd)}")
    with open(log, "w") as f:
        f.write(res.stdout)
    if res.returncode != 0:
        sys.stderr.write(res.stdout[-3000:])
        fail(f"exit {res.returncode}: {' '.join(cmd)} (log: {log})")
    return res.stdout


def simulate(name, sources, defines, build, prefix):
    """Compiles and runs the testbench; returns its figures {vectors, failures}."""
    vvp = os.path.join(build, f"{name}.vvp")
    if os.path.exists(vvp):
        os.remove(vvp)
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", *defines, "-o", vvp, *sources],
        ROOT, os.path.join(build, f"{name}_compile.log"))
    out = run(["vvp", "-n", vvp], ROOT, os.path.join(build, f"{name}.log"))
    if DONE not in out.splitlines():
        fail(f"{name}: the testbench did not finish (no '{DONE}')")
    figures = {}
    for key in ("vectors", "failures"):
        found = re.findall(rf"^{prefix}{key} = (\d+)$", out, re.M)
        if len(found) != 1:
            fail(f"{name}: '{prefix}{key} = N' printed {len(found)} times, not once")
        figures[key] = int(found[0])
    for line in out.splitlines():
        if line.startswith("FAIL"):
            sys.stderr.write(f"{name}: {line}\n")
    return figures


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", default="build/logic", help="working folder")
    args = ap.parse_args()
    build = os.path.abspath(os.path.join(ROOT, args.build))

    for tool in ("iverilog", "vvp", "yosys", sys.executable):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    cells = os.path.join(pdk, CELLS_REL)
    models = [os.path.join(cells, f) for f in ("primitives.v", "sky130_fd_sc_hd.v")]
    for f in models:
        if not os.path.isfile(f):
            fail(f"kit file not found: {f}")

    if os.path.isdir(build):
        shutil.rmtree(build)
    os.makedirs(build)

    # 1. The project's synthesis, into the build folder; the committed view is left alone.
    synth = os.path.join(build, "synth")
    spice = os.path.join(build, "wendac_ctrl.spice")
    run([sys.executable, "scripts/ctrl_netlist.py", "--build", synth, "--out", spice], ROOT,
        os.path.join(build, "ctrl_netlist.log"))
    gates = os.path.join(build, "wendac_ctrl_gates.v")
    run(["yosys", "-q", "-p", f"read_json wendac_ctrl.json; write_verilog -noattr {gates}"],
        synth, os.path.join(build, "write_verilog.log"))
    if not os.path.isfile(gates):
        fail(f"Yosys wrote no {gates}")

    # 2. The testbench on the RTL, then on the mapped netlist.
    rtl = simulate("rtl", [TB, RTL], [], build, "")
    gate = simulate("gate", [TB, gates, *models], ["-DGATE", *CELL_DEFINES], build, "gate_")

    # 3. Figures.
    print(f"vectors = {rtl['vectors']}")
    print(f"failures = {rtl['failures']}")
    print(f"gate_vectors = {gate['vectors']}")
    print(f"gate_failures = {gate['failures']}")
    print(f"spice_differs = {0 if filecmp.cmp(spice, os.path.join(ROOT, SPICE), shallow=False) else 1}")


if __name__ == "__main__":
    main()
