# ==============================================================================
# constraint.sdc       clocks, ports and crossings of lo_cal
# ==============================================================================

set ref_period 62.5
set lo_period  3.333
set io_delay   [expr {0.2 * $ref_period}]

# clocks
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name lo_div  -period $lo_period  [get_ports lo_div]

# Divided LO clocks sit on the kit buffers after the dividers, because the
# clock tree builder fails on a clock defined at a register output.
create_generated_clock -name lo_half    -source [get_ports lo_div] -divide_by 2 \
    [get_pins half_buffer/X]
create_generated_clock -name lo_quarter -source [get_pins half_buffer/X] -divide_by 2 \
    [get_pins quarter_buffer/X]

# derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ports
set_input_delay  $io_delay -clock clk_ref [get_ports {rst_n start}]
set_output_delay $io_delay -clock clk_ref [get_ports {code* cal_done cal_fail count_mhz*}]

# The reference side's enable enters the counter's two-flip-flop synchroniser,
# and the count bus returns after it has been still for eight reference cycles.
# Both are bounded rather than cut, and their hold checks are meaningless.
set lo_clocks [get_clocks {lo_div lo_half lo_quarter}]
set_max_delay -ignore_clock_latency $lo_period -from [get_cells {enable$*}] \
    -to [get_clocks lo_quarter]
set_max_delay -ignore_clock_latency [expr {4 * $lo_period}] -from [get_clocks lo_quarter] \
    -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to $lo_clocks
set_false_path -hold -from [get_clocks lo_quarter] -to [get_clocks clk_ref]

# Reset release reaches the dividers and the counter at any LO phase. Nothing
# counts before enable, so a release one LO cycle apart is harmless; its net
# is still bounded to one lo_div period beyond the port's delay.
set_max_delay -ignore_clock_latency [expr {$io_delay + $lo_period}] -from [get_ports rst_n] \
    -to $lo_clocks
