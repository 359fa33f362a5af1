# wendac_ctrl: timing constraints for the OpenROAD flow (flow/config.mk).
#
# The update clock at the fast mode's period: 250 ns, 4 MHz (Specification, "Bench conditions":
# SFDR row; architecture, "Benches and make targets": the dac bench's 250 ns updates).

current_design wendac_ctrl

set clk_period 250.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.25 [get_clocks clk]

# Every digital input is driven by a sky130_fd_sc_hd__buf_2 on VDD, and D and MODE change at the
# CLK falling edge (Specification, "Bench conditions"): half a period after the rising edge. EN,
# the power-down enable, is driven and timed as MODE (architecture, "Modes beyond the
# specification"). RST_N falls at any time (an asynchronous clear) and is released by the chip's
# reset logic, here taken at the same falling edge, so that recovery and removal are timed.
set data_inputs [get_ports {D[*] MODE EN RST_N}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_input_delay [expr {$clk_period / 2.0}] -clock clk $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports CLK]

# B7..B0 drive the ladder's break-before-make cells (an inverter, a NAND and a NOR on each bit:
# about 5 um of gate width, under 10 fF), MQ the bias mirror's switches and EQ the power-down
# switches of the bias and the replica, loaded as MQ; 20 fF each, with the wire to the next
# block. The plan gives the register and the ladder's drivers together 3 ns from the CLK edge
# (architecture, "Budgets"); the register alone is held to all of it here: its outputs reach the
# pins within 3 ns of the edge at the CLK pin. They must not change before the edge (hold 0).
set outputs [get_ports {B[*] MQ EQ}]
set_load 0.02 $outputs
set_output_delay -max [expr {$clk_period - 3.0}] -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs

# Transitions of at most 1.5 ns on every net (the kit Liberty's own default limit).
set_max_transition 1.5 [current_design]

# A 5% derate on every cell and net delay at both Liberty corners (Specification, "The check":
# flow_setup_slack and flow_hold_slack): late paths 5% slower, early paths 5% faster.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
