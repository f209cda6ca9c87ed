# ============================================================================
# constraint.sdc   Clock and port timing of the sinc3 decimator
# ============================================================================

current_design ts_sinc3

set clk_period 1000.0

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# bs changes at most 3.3 ns after CLK falls in the whole-IP runs, held to
# 150 ns by the row bs_valid, and stays until the next fall, while the
# decimator samples it on CLK rising
set_input_delay -clock clk -clock_fall -max 150.0 [get_ports bs]
set_input_delay -clock clk -clock_fall -min 0.0   [get_ports bs]

# rst_n is RSTN of the IP, asserted asynchronously. With 2 ns CLK edges it
# rises 0.52 to 1.26 ns after CLK in the whole-IP runs, held to 0.4 to 5.0 ns
# by the rows rstn_release_early and rstn_release_late, and earlier with
# sharper edges (down to 0.27 ns at fast_hot with 0.1 ns edges and 5 fF on
# RSTN, bench rstn_edge). rst_n reaches only the register that retimes the
# release to the falling edge, about 500 ns from this one, so the minimum
# delay decides no check.
set_input_delay -clock clk -max 5.0   [get_ports rst_n]
set_input_delay -clock clk -min 0.4   [get_ports rst_n]

# dout and dvalid are read on the next CLK rising edge
set_output_delay -clock clk -max 500.0 [all_outputs]
set_output_delay -clock clk -min 0.0   [all_outputs]
