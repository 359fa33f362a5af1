# wendac_ctrl through OpenROAD-flow-scripts on sky130hd (architecture, "Layout and views").
#
# Run it with `make flow` from the project's root: the Makefile writes the mapped netlist into
# build/flow/ and calls the flow's Makefile ($FLOW_HOME) with DESIGN_CONFIG set to this file and
# WORK_HOME=build/flow, so that nothing is written into $FLOW_HOME or the source tree;
# flow/report.py then prints the figures that signoff/wendac.toml judges.

# This file's folder, taken as the flow's Makefile includes it; the project's root above it.
WENDAC_FLOW  := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
WENDAC_ROOT  := $(abspath $(WENDAC_FLOW)/..)
WENDAC_BUILD := $(WENDAC_ROOT)/build/flow

export DESIGN_NAME = wendac_ctrl
export PLATFORM    = sky130hd

# The register as the project maps it: synth/wendac_ctrl.ys through scripts/ctrl_netlist.py,
# written as Verilog by `make flow`. The flow lays out that very netlist (ten dfrtp_1 flops and
# the eight and2_0 gates of D AND EN at the B flops' inputs), the one that spice/wendac_ctrl.spice
# is generated from and that `make logic` simulates at gate level, so the flow's own synthesis is
# skipped. VERILOG_FILES only names the RTL that it comes from.
export VERILOG_FILES       = $(WENDAC_ROOT)/rtl/wendac_ctrl.sv
export SYNTH_NETLIST_FILES = $(WENDAC_BUILD)/wendac_ctrl.v
export SDC_FILE            = $(WENDAC_FLOW)/constraint.sdc

# Two timing corners, repaired both (setup at the slow one, hold at the fast one), at the
# kit's Liberty nearest outside the specification's range of 1.7 to 1.9 V and -40 to 85 C:
# slow 1.60 V, 100 C; fast 1.95 V, -40 C.
WENDAC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WENDAC_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(WENDAC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Ten flops of 25 um^2 and eight and2_0 of 6.3 um^2: a core of 39.1 x 38.08 um (14 rows of
# unithd) holds them with the tap cells and the clock tree at about 24% utilisation, and each of
# the met4 and met5 power grids' pitches (27.14 and 27.2 um) crosses it with one strap of each
# net. The die leaves 5 um around the core for the 22 signal pins on met2 and met3.
export DIE_AREA      = 0 0 50.14 48.96
export CORE_AREA     = 5.52 5.44 44.62 43.52
export PLACE_DENSITY = 0.35

# No port buffers: B7..B0, MQ and EQ drive the ladder's, the bias's and the replica's inputs
# inside the macro, as the SPICE view has them, and the inputs come from buf_2 cells
# (Specification, "Bench conditions"). The flow's default put a clkdlybuf4s15_1 on each port but
# CLK (19 of them before EN and EQ: 190 um^2, and its delay between each flop and its pin).
export DONT_BUFFER_PORTS = 1

# One thread: the sign-off's CPU budget counts every thread (architecture, "Benches and make
# targets").
export NUM_CORES = 1
