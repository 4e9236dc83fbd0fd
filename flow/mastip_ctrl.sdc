# Control logic constraints

set ref_period 20.0

# div_out at its shortest period over every search and hop. The top band at the fast corner
# (ff_m40C_1v89 band table, band 7) runs at 536.79 MHz at 0.7 V and 739.14 MHz at 1.1 V, so
# 789.73 MHz when extrapolated to 1.2 V. The modulator presents at least N_INT - 1 = 5, since
# N_INT is clamped to 6 or more and RATIO_MIN (4) is never reached. 5 / 789.73 MHz = 6.331 ns,
# rounded down. The damping count with cal on (830.52 MHz at 1.1 V, integer ratio of 6 or more,
# 7.22 ns) and the search counts (739.14 MHz over 6, 8.12 ns) are slower than this.
set div_period 6.33

# One clk_fb cycle at that frequency (1 / 789.73 MHz)
set clk_fb_period 1.27

# Clocks
create_clock -name ref_in -period $ref_period [get_ports ref_in]
create_clock -name div_out -period $div_period [get_ports div_out]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# Derate of 5 % on cells and nets at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set host_inputs [list {*}[get_ports address*] {*}[get_ports write_data*] [get_ports write_strobe]]
set host_outputs [get_ports read_data*]
set analog_outputs [list [get_ports en] [get_ports hold] [get_ports vsel] {*}[get_ports band*] \
  {*}[get_ports damp*] [get_ports cal] [get_ports clk_en]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [list {*}$host_inputs [get_ports rst_n]]
set_load 0.02 [all_outputs]

# Host port, synchronous to ref_in
set_input_delay -clock ref_in -max [expr {0.3 * $ref_period}] $host_inputs
set_input_delay -clock ref_in -min 0.0 $host_inputs
set_output_delay -clock ref_in -max [expr {0.3 * $ref_period}] $host_outputs
set_output_delay -clock ref_in -min 0.0 $host_outputs

# Asynchronous reset
# rst_n has no clock of its own. Its paths start at the reference edge, so that the wire to each
# reset synchronizer is bounded, by the reference period in its own domain and by the crossing
# bound below into div_out.
set_input_delay -clock ref_in 0.0 [get_ports rst_n]

# Analog controls
# band, damp, cal, hold, vsel and en are taken by the analog blocks without a clock, and clk_en
# by div2's own synchronizer. Half a reference period bounds the skew between the bits of a code.
set_output_delay -clock ref_in -max [expr {0.5 * $ref_period}] $analog_outputs
set_output_delay -clock ref_in -min 0.0 $analog_outputs

# Ratio into the mmd's register
# The mmd loads its ratio register on mod1 rising, one clk_fb cycle before div_out rises, so a
# ratio launched on edge k must be there a clk_fb cycle ahead of edge k + 1. The budget adds
# 0.73 ns for the kit's ratio buffers, the wire and the TSPC register's setup to that cycle.
# The minimum of 0 is stricter than the register's capture, which comes before the edge.
set_output_delay -clock div_out -max [expr {$clk_fb_period + 0.73}] [get_ports ratio*]
set_output_delay -clock div_out -min 0.0 [get_ports ratio*]

# Cancellation code into the cancel cell
# The cell captures the code on the div_out edge after the one that launched it, so the code has
# the whole period less the same 0.73 ns of buffers, wire and capture setup.
set_output_delay -clock div_out -max 0.73 [get_ports cancel*]
set_output_delay -clock div_out -min 0.0 [get_ports cancel*]

# Crossings between ref_in and div_out
# The Gray count, the window enable, the toggle handshake with its word, the ack and the reset
# release into the div_out domain have no common edge. Each is bounded to the shorter period,
# which keeps the Gray bits within one count of each other, and has no hold check.
set_max_delay -ignore_clock_latency -from [get_clocks ref_in] -to [get_clocks div_out] $div_period
set_max_delay -ignore_clock_latency -from [get_clocks div_out] -to [get_clocks ref_in] $div_period
set_false_path -hold -from [get_clocks ref_in] -to [get_clocks div_out]
set_false_path -hold -from [get_clocks div_out] -to [get_clocks ref_in]
