current_design sram_ctrl

set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pins of the macro, fed by buf_2 (clock by buf_4) in the macro benches
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n cs we d[*]}]
set_load 0.02 [all_outputs]

set_input_delay -clock clk -max 4.0 [get_ports {cs we d[*]}]

# The input holds are the datasheet's. They cover the clock buffer at both corners, and for D
# also the data clock gate, so that no delay cell is needed on an input.
set_input_delay -clock clk -min 0.7 [get_ports {cs we}]
set_input_delay -clock clk -min 2.2 [get_ports {d[*]}]

# wr_en must have settled when the dummy row's valid rises, 2.2 ns after CLK at ss, -40 C,
# 1.35 V, ahead of the write delay
set_output_delay -clock clk -max [expr {$period - 2.2}] [get_ports wr_en]

# the write data and wde must lead WWL, 4.8 ns after CLK behind the decoder's write delay,
# by the write driver's 0.45 ns
set_output_delay -clock clk -max [expr {$period - 4.3}] [get_ports {wde din[*]}]
set_output_delay -clock clk -min 0.0 [all_outputs]

# rst_ok holds the decoder's read-enable flip-flop clear. Its release must settle within
# the cycle, and must not reach that flip-flop before the edge that launched it has
# closed the master, about 0.3 ns after CLK at the fast corner.
set_output_delay -clock clk -max [expr {$period - 10.0}] [get_ports rst_ok]
set_output_delay -clock clk -min -0.3 [get_ports rst_ok]

# rst_n asserts at any time and is released through the two-flop synchroniser, so it
# keeps a bound on its recovery path and has no hold check
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# RST_N also cuts wr_en, so that the write word line falls before rst_ok clears din and wde.
# OpenSTA adds the port's output delay to a max delay, so the 1.5 ns bound is set past it.
set_max_delay [expr {$period - 2.2 + 1.5}] -from [get_ports rst_n] -to [get_ports wr_en]

# wr_en is CLK gated by the write latch, which is closed while CLK is high. OpenSTA infers
# no gating check on a gate that drives a port, so the latch output is held to settle
# within the low phase at the gate's input instead, and is no path to the port. OpenSTA
# warns that the gate's input is not a valid endpoint, and times it all the same.
set_max_delay [expr {$period / 2 - 1.0}] -from [get_cells wr_gate*] \
    -to [get_pins -of_objects [get_nets wr_gate] -filter "direction == input"]
set_false_path -from [get_cells wr_gate*] -to [get_ports wr_en]

# wr_en falls with CLK falling by design, and only its rise races the word line
set_false_path -fall_from [get_clocks clk] -to [get_ports wr_en]
