# one clock buffer for every sink
insert_buffer -net clk -buffer_cell sky130_fd_sc_hd__clkbuf_4 -buffer_name clkbuf_root -net_name clk_root

# clock gates
# Repair leaves clock nets alone, so the gates of wr_en and of the data clock, which drive
# the decoder and the 16 data flip-flops directly, are sized here. The data clock's gate is
# the kit's integrated clock gate, instantiated in the RTL at this size.
foreach {net cell} {wr_en sky130_fd_sc_hd__and3_4 data_clk sky130_fd_sc_hd__dlclkp_4} {
    set gate [get_cells -quiet -of_objects [get_pins -quiet -of_objects [get_nets -quiet $net] \
        -filter "direction == output"]]
    if {[llength $gate] != 1} {
        error "clock_tree.tcl: no single driver of $net"
    }
    replace_cell [get_full_name $gate] $cell
}

# TritonCTS would put an H-tree of a root and two leaf buffers on each clock net
set_cts_config -skip_nets {clk data_clk}
