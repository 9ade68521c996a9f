# ==============================================================================
# phase_nets.tcl         phase nets of ph4bank kept unbuffered
# ==============================================================================
# PRE_FLOORPLAN_TCL of ph4bank, run after the hook of flow/jigdelay.mk. A buffer
# on a phase net would add to the phase step that the study measures.

set phase_nets [get_nets {clk_a clk_b}]
if { [llength $phase_nets] != 2 } {
    error "ph4bank: the phase nets clk_a and clk_b are not both in the design"
}
set_dont_touch $phase_nets
