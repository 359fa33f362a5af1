# Hook of the flow's floorplan step (PRE_FLOORPLAN_TCL in flow/config.mk), after the netlist is
# loaded: the nine delay cells in front of the register (synth/wendac_ctrl_hold.v: hold margin
# against D and MODE moving at the CLK falling edge) are part of the design, not buffers left by
# synthesis, so the flow's buffer removal and repair must keep them. Stops the flow if the netlist
# does not hold exactly those nine.
set keep [get_cells dly_*]
if { [llength $keep] != 9 } {
  error "keep_delay_cells: [llength $keep] cells named dly_* in the netlist, not 9"
}
set_dont_touch $keep
puts "keep_delay_cells: [llength $keep] delay cells kept (dont_touch)"
