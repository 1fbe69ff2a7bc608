# one clock buffer for every sink
insert_buffer -net clk -buffer_cell sky130_fd_sc_hd__clkbuf_4 -buffer_name clkbuf_root -net_name clk_root

# clock gates
# Repair leaves clock nets alone, so the gates of wr_en and of the data clock, which drive
# the decoder and the 16 data flip-flops directly, are sized here.
foreach net {wr_en data_clk} {
    set gate [get_cells -quiet -of_objects [get_pins -quiet -of_objects [get_nets -quiet $net] \
        -filter "direction == output"]]
    if {[llength $gate] != 1} {
        error "clock_tree.tcl: no single driver of $net"
    }
    replace_cell [get_full_name $gate] sky130_fd_sc_hd__and2_4
}

# TritonCTS would put an H-tree of a root and two leaf buffers on each clock net
set_cts_config -skip_nets {clk data_clk}
