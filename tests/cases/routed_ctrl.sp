* routed-style controller for the timing search's flip-flop finder
* Kit cells are empty stubs with the kit's pin order.
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends sky130_fd_sc_hd__dfrtp_1
.subckt sky130_fd_sc_hd__dfrtp_4 CLK D RESET_B VGND VNB VPB VPWR Q
.ends sky130_fd_sc_hd__dfrtp_4
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends sky130_fd_sc_hd__conb_1
.subckt sky130_fd_sc_hd__dlygate4sd3_1 A VGND VNB VPB VPWR X
.ends sky130_fd_sc_hd__dlygate4sd3_1
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
.ends sky130_fd_sc_hd__buf_2
.subckt sky130_fd_sc_hd__clkbuf_16 A VGND VNB VPB VPWR X
.ends sky130_fd_sc_hd__clkbuf_16
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends sky130_fd_sc_hd__inv_1

.subckt sram_ctrl clk rst_n cs we rst_ok wde vdd vss
xroot clk vss vss vdd vdd clk_tree sky130_fd_sc_hd__clkbuf_16
xtie vss vss vdd vdd tie_high tie_low sky130_fd_sc_hd__conb_1
xhold rst_n vss vss vdd vdd rst_n_late sky130_fd_sc_hd__dlygate4sd3_1
xfanout rst_n_late vss vss vdd vdd rst_n_bus sky130_fd_sc_hd__buf_2
xinvert rst_n vss vss vdd vdd rst_n_low sky130_fd_sc_hd__inv_1

* the first stage, split over a continuation line
XAlpha clk_tree tie_high
+ rst_n_bus vss vss vdd vdd first_stage sky130_fd_sc_hd__dfrtp_1
* the second stage, D from the first
xbeta clk_tree first_stage rst_n_bus vss vss vdd vdd rst_ok sky130_fd_sc_hd__dfrtp_1

* D held high, but reset from rst_ok, from an inverter or D at the tie's low side
xgamma clk_tree tie_high rst_ok vss vss vdd vdd wde sky130_fd_sc_hd__dfrtp_4
xdelta clk_tree vdd rst_n_low vss vss vdd vdd spare_one sky130_fd_sc_hd__dfrtp_1
xepsilon clk_tree tie_low rst_n vss vss vdd vdd spare_two sky130_fd_sc_hd__dfrtp_1
cwire first_stage vss 0.9f
.ends sram_ctrl

* a matching flip-flop outside the controller
.subckt elsewhere clk rst_n vdd vss
xzeta clk vdd rst_n vss vss vdd vdd outside sky130_fd_sc_hd__dfrtp_1
.ends elsewhere
