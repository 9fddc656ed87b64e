# CLOCKS
# 100 ns covers the fastest clock that the specification's 7% allows (8.56 MHz), and its 50 ns
# phases are shorter than a 45% phase of that clock.
create_clock -name clk_osc -period 100 -waveform {0 50} [get_ports clk_osc]
create_clock -name clk_dly -period 100 -waveform {2 52} [get_ports clk_dly]

# The gate latches are open only while both clocks are low, from the clk_dly fall to the next clk_osc
# rise. Their enable gets a clock of its own, because the timer would otherwise check each latch
# against both clocks, opening it at the clk_osc fall and closing it at the clk_dly rise.
create_generated_clock -name window -source [get_ports clk_osc] -master_clock clk_osc \
  -edges {2 3 4} -edge_shift {2 0 2} [all_registers -level_sensitive -clock_pins]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The CLK gate in out_drv takes clk_en with clk_dly, so clk_en must settle before clk_dly rises and
# must not move until it has fallen. rdy leaves its latch in the same window and is held alike.
set_output_delay -clock clk_dly -max 0.5 [get_ports {clk_en rdy}]
set_output_delay -clock clk_dly -clock_fall -min 0 -add_delay [get_ports {clk_en rdy}]

# ASYNCHRONOUS INPUTS
# pd_lv and por_n arrive at any time: the count clears on them and the gate latches take pd_lv
# whenever their window is open. A bound keeps their paths short, and no hold check applies. The
# input delay only gives the timer an arrival to start from, because paths from an unclocked input
# to a register are not timed.
set_input_delay -clock clk_osc 0 [get_ports {pd_lv por_n}]
set_max_delay 5 -from [get_ports {pd_lv por_n}]
set_false_path -hold -from [get_ports {pd_lv por_n}]
