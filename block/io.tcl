# ==============================================================================
# io.tcl                 pin sides of ph4bank
# ==============================================================================

set west_pins [list clk rst_a_n rst_b_n rst_c_n rst_d_n]
set east_pins [list]
for {set bit 0} {$bit < 16} {incr bit} {
    lappend west_pins "din\[$bit\]"
    lappend east_pins "dout\[$bit\]"
}
set_io_pin_constraint -pin_names $west_pins -region left:*
set_io_pin_constraint -pin_names $east_pins -region right:*
