# ==============================================================================
# constraint.sdc         clock and ports of ph4bank
# ==============================================================================

current_design ph4bank

set clk_period   1.5
set io_delay     0.3

create_clock -name clk -period $clk_period [get_ports clk]

set_input_delay  $io_delay -clock clk [get_ports din*]
set_output_delay $io_delay -clock clk [get_ports dout*]

# The resets are held steady while the bank runs, so their removal checks
# against the late phases are not timed.
set_input_delay  $io_delay -clock clk [get_ports rst_*_n]
set_false_path -from [get_ports rst_*_n]
