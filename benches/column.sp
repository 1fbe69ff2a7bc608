column: one data column and the replica column through write, read and sense

.include spice/wires.sp
.include spice/array_loads.sp

* read-stack gates of the addressed row's other 15 cells
.subckt read_line_rest wl vss
x0 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x1 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x3 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x4 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x5 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x6 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x7 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x8 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x9 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x10 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x11 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x12 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x13 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x14 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends read_line_rest

* write access gates of the addressed row's other 15 cells
.subckt write_line_rest wl vss
x0 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
x1 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
x2 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
x3 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
x4 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
x5 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
x6 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
x7 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
x8 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
x9 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
x10 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
x11 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
x12 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
x13 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
x14 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
x15 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
x16 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
x17 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
x18 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
x19 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
x20 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
x21 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
x22 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
x23 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
x24 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
x25 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
x26 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
x27 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
x28 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
x29 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
.ends write_line_rest

* read stack of a dummy-row tile on a data bitline: its storage node is strapped high,
* so the lower device is off
.subckt dummy_read_stack rwlr rbl vss
xrx mid vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrw rbl rwlr mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dummy_read_stack

* supplies, the bench buffers run from their own
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* stimulus, 100 ps edges into buf_2 cells
* Row 0 is written and read; rows 1 to 15 start at 1 by .ic and are then written to 0
* one row at a time, as the macro writes them, so that read 3 reads a 1 against the
* leakage of 15 read stacks that are on. wde stays high across those fifteen writes,
* and each of their word lines is high for 2.1 ns, against 2.5 ns for row 0.
* Each read holds rd_en for 6.5 ns, because at ss, -40 C, 1.35 V rdone comes up to 4.1 ns
* after RWL with the drawn loads, and sae fires only while rd_en is high.
vd d_in 0 pwl(0 {vdd} 14n {vdd} 14.1n 0 69n 0 69.1n {vdd} 83n {vdd} 83.1n 0)
vwde wde_in 0 pwl(0 0 0.5n 0 0.6n {vdd} 5n {vdd} 5.1n 0 14.5n 0 14.6n {vdd} 19n {vdd} 19.1n 0 28.5n 0 28.6n {vdd} 67n {vdd} 67.1n 0 69.5n 0 69.6n {vdd} 74n {vdd} 74.1n 0 83.5n 0 83.6n {vdd} 88n {vdd} 88.1n 0)
vwwl wwl_in 0 pwl(0 0 1.5n 0 1.6n {vdd} 4n {vdd} 4.1n 0 15.5n 0 15.6n {vdd} 18n {vdd} 18.1n 0 70.5n 0 70.6n {vdd} 73n {vdd} 73.1n 0 84.5n 0 84.6n {vdd} 87n {vdd} 87.1n 0)
vpre pre_in 0 pwl(0 0 6.5n 0 6.6n {vdd} 14n {vdd} 14.1n 0 20.5n 0 20.6n {vdd} 28n {vdd} 28.1n 0 75.5n 0 75.6n {vdd} 83n {vdd} 83.1n 0 89.5n 0 89.6n {vdd} 97n {vdd} 97.1n 0)
vrd rd_in 0 pwl(0 0 6.5n 0 6.6n {vdd} 13n {vdd} 13.1n 0 20.5n 0 20.6n {vdd} 27n {vdd} 27.1n 0 75.5n 0 75.6n {vdd} 82n {vdd} 82.1n 0 89.5n 0 89.6n {vdd} 96n {vdd} 96.1n 0)
vrwl rwl_in 0 pwl(0 0 7n 0 7.1n {vdd} 13.5n {vdd} 13.6n 0 21n 0 21.1n {vdd} 27.5n {vdd} 27.6n 0 76n 0 76.1n {vdd} 82.5n {vdd} 82.6n 0 90n 0 90.1n {vdd} 96.5n {vdd} 96.6n 0)
* rows 1 to 15, one 2.1 ns write each in 2.5 ns slots from 29.5 ns
vwwl1 wwl1_in 0 pulse(0 {vdd} 29.5n 0.1n 0.1n 1.9n 1u)
vwwl2 wwl2_in 0 pulse(0 {vdd} 32n 0.1n 0.1n 1.9n 1u)
vwwl3 wwl3_in 0 pulse(0 {vdd} 34.5n 0.1n 0.1n 1.9n 1u)
vwwl4 wwl4_in 0 pulse(0 {vdd} 37n 0.1n 0.1n 1.9n 1u)
vwwl5 wwl5_in 0 pulse(0 {vdd} 39.5n 0.1n 0.1n 1.9n 1u)
vwwl6 wwl6_in 0 pulse(0 {vdd} 42n 0.1n 0.1n 1.9n 1u)
vwwl7 wwl7_in 0 pulse(0 {vdd} 44.5n 0.1n 0.1n 1.9n 1u)
vwwl8 wwl8_in 0 pulse(0 {vdd} 47n 0.1n 0.1n 1.9n 1u)
vwwl9 wwl9_in 0 pulse(0 {vdd} 49.5n 0.1n 0.1n 1.9n 1u)
vwwl10 wwl10_in 0 pulse(0 {vdd} 52n 0.1n 0.1n 1.9n 1u)
vwwl11 wwl11_in 0 pulse(0 {vdd} 54.5n 0.1n 0.1n 1.9n 1u)
vwwl12 wwl12_in 0 pulse(0 {vdd} 57n 0.1n 0.1n 1.9n 1u)
vwwl13 wwl13_in 0 pulse(0 {vdd} 59.5n 0.1n 0.1n 1.9n 1u)
vwwl14 wwl14_in 0 pulse(0 {vdd} 62n 0.1n 0.1n 1.9n 1u)
vwwl15 wwl15_in 0 pulse(0 {vdd} 64.5n 0.1n 0.1n 1.9n 1u)

xbuf_d d_in 0 0 vbench vbench d sky130_fd_sc_hd__buf_2
xbuf_wde wde_in 0 0 vbench vbench wde sky130_fd_sc_hd__buf_2
xbuf_wwl wwl_in 0 0 vbench vbench wwl sky130_fd_sc_hd__buf_2
xbuf_pre pre_in 0 0 vbench vbench pre_n sky130_fd_sc_hd__buf_2
xbuf_rd rd_in 0 0 vbench vbench rd_en sky130_fd_sc_hd__buf_2
xbuf_rwl rwl_in 0 0 vbench vbench rwl sky130_fd_sc_hd__buf_2
xbuf_rwlr rwl_in 0 0 vbench vbench rwlr sky130_fd_sc_hd__buf_2
xbuf_rwl_other 0 0 0 vbench vbench rwl_other sky130_fd_sc_hd__buf_2
xbuf_wwl1 wwl1_in 0 0 vbench vbench wwl1 sky130_fd_sc_hd__buf_2
xbuf_wwl2 wwl2_in 0 0 vbench vbench wwl2 sky130_fd_sc_hd__buf_2
xbuf_wwl3 wwl3_in 0 0 vbench vbench wwl3 sky130_fd_sc_hd__buf_2
xbuf_wwl4 wwl4_in 0 0 vbench vbench wwl4 sky130_fd_sc_hd__buf_2
xbuf_wwl5 wwl5_in 0 0 vbench vbench wwl5 sky130_fd_sc_hd__buf_2
xbuf_wwl6 wwl6_in 0 0 vbench vbench wwl6 sky130_fd_sc_hd__buf_2
xbuf_wwl7 wwl7_in 0 0 vbench vbench wwl7 sky130_fd_sc_hd__buf_2
xbuf_wwl8 wwl8_in 0 0 vbench vbench wwl8 sky130_fd_sc_hd__buf_2
xbuf_wwl9 wwl9_in 0 0 vbench vbench wwl9 sky130_fd_sc_hd__buf_2
xbuf_wwl10 wwl10_in 0 0 vbench vbench wwl10 sky130_fd_sc_hd__buf_2
xbuf_wwl11 wwl11_in 0 0 vbench vbench wwl11 sky130_fd_sc_hd__buf_2
xbuf_wwl12 wwl12_in 0 0 vbench vbench wwl12 sky130_fd_sc_hd__buf_2
xbuf_wwl13 wwl13_in 0 0 vbench vbench wwl13 sky130_fd_sc_hd__buf_2
xbuf_wwl14 wwl14_in 0 0 vbench vbench wwl14 sky130_fd_sc_hd__buf_2
xbuf_wwl15 wwl15_in 0 0 vbench vbench wwl15 sky130_fd_sc_hd__buf_2

* rest of each row: the drawn wire and the access gates of 15 more cells
* Rows 1 to 15 are written only to set up read 3, so their gates are lumped, to keep 450
* devices out of the bench: 30 access gates took 28 fF from 0 to 1.35 V at fs, 125 C.
xwire_wwl wwl 0 wwl_wire
xgap_wwl wwl 0 decoder_gap_wire
xrest_wwl wwl 0 write_line_rest
xwire_wwl1 wwl1 0 wwl_wire
xgap_wwl1 wwl1 0 decoder_gap_wire
cgates_wwl1 wwl1 0 28f
xwire_wwl2 wwl2 0 wwl_wire
xgap_wwl2 wwl2 0 decoder_gap_wire
cgates_wwl2 wwl2 0 28f
xwire_wwl3 wwl3 0 wwl_wire
xgap_wwl3 wwl3 0 decoder_gap_wire
cgates_wwl3 wwl3 0 28f
xwire_wwl4 wwl4 0 wwl_wire
xgap_wwl4 wwl4 0 decoder_gap_wire
cgates_wwl4 wwl4 0 28f
xwire_wwl5 wwl5 0 wwl_wire
xgap_wwl5 wwl5 0 decoder_gap_wire
cgates_wwl5 wwl5 0 28f
xwire_wwl6 wwl6 0 wwl_wire
xgap_wwl6 wwl6 0 decoder_gap_wire
cgates_wwl6 wwl6 0 28f
xwire_wwl7 wwl7 0 wwl_wire
xgap_wwl7 wwl7 0 decoder_gap_wire
cgates_wwl7 wwl7 0 28f
xwire_wwl8 wwl8 0 wwl_wire
xgap_wwl8 wwl8 0 decoder_gap_wire
cgates_wwl8 wwl8 0 28f
xwire_wwl9 wwl9 0 wwl_wire
xgap_wwl9 wwl9 0 decoder_gap_wire
cgates_wwl9 wwl9 0 28f
xwire_wwl10 wwl10 0 wwl_wire
xgap_wwl10 wwl10 0 decoder_gap_wire
cgates_wwl10 wwl10 0 28f
xwire_wwl11 wwl11 0 wwl_wire
xgap_wwl11 wwl11 0 decoder_gap_wire
cgates_wwl11 wwl11 0 28f
xwire_wwl12 wwl12 0 wwl_wire
xgap_wwl12 wwl12 0 decoder_gap_wire
cgates_wwl12 wwl12 0 28f
xwire_wwl13 wwl13 0 wwl_wire
xgap_wwl13 wwl13 0 decoder_gap_wire
cgates_wwl13 wwl13 0 28f
xwire_wwl14 wwl14 0 wwl_wire
xgap_wwl14 wwl14 0 decoder_gap_wire
cgates_wwl14 wwl14 0 28f
xwire_wwl15 wwl15 0 wwl_wire
xgap_wwl15 wwl15 0 decoder_gap_wire
cgates_wwl15 wwl15 0 28f
xwire_rwl rwl 0 rwl_wire
xgap_rwl rwl 0 decoder_gap_wire
xrest_rwl rwl 0 read_line_rest
xwire_rwl_other rwl_other 0 rwl_wire
* RWLR: its wire in the array, its run from the decoder, and the dummy row's other ten
* read stacks on data bitlines (the bench's own column and the replica column have theirs)
xwire_rwlr rwlr 0 rwlr_wire
xrun_rwlr rwlr 0 rwlr_run_wire
xdummy_stack0 rwlr vdd 0 dummy_read_stack
xdummy_stack1 rwlr vdd 0 dummy_read_stack
xdummy_stack2 rwlr vdd 0 dummy_read_stack
xdummy_stack3 rwlr vdd 0 dummy_read_stack
xdummy_stack4 rwlr vdd 0 dummy_read_stack
xdummy_stack5 rwlr vdd 0 dummy_read_stack
xdummy_stack6 rwlr vdd 0 dummy_read_stack
xdummy_stack7 rwlr vdd 0 dummy_read_stack
xdummy_stack8 rwlr vdd 0 dummy_read_stack
xdummy_stack9 rwlr vdd 0 dummy_read_stack

* data column, row 0 addressed, rows 1 to 15 start at 1, and the dummy row's tile
xwrite d wde wbl wblb vdd 0 write_driver
xcell0 wbl wblb wwl rwl rbl vdd 0 bitcell
xcell1 wbl wblb wwl1 rwl_other rbl vdd 0 bitcell
xcell2 wbl wblb wwl2 rwl_other rbl vdd 0 bitcell
xcell3 wbl wblb wwl3 rwl_other rbl vdd 0 bitcell
xcell4 wbl wblb wwl4 rwl_other rbl vdd 0 bitcell
xcell5 wbl wblb wwl5 rwl_other rbl vdd 0 bitcell
xcell6 wbl wblb wwl6 rwl_other rbl vdd 0 bitcell
xcell7 wbl wblb wwl7 rwl_other rbl vdd 0 bitcell
xcell8 wbl wblb wwl8 rwl_other rbl vdd 0 bitcell
xcell9 wbl wblb wwl9 rwl_other rbl vdd 0 bitcell
xcell10 wbl wblb wwl10 rwl_other rbl vdd 0 bitcell
xcell11 wbl wblb wwl11 rwl_other rbl vdd 0 bitcell
xcell12 wbl wblb wwl12 rwl_other rbl vdd 0 bitcell
xcell13 wbl wblb wwl13 rwl_other rbl vdd 0 bitcell
xcell14 wbl wblb wwl14 rwl_other rbl vdd 0 bitcell
xcell15 wbl wblb wwl15 rwl_other rbl vdd 0 bitcell
xdum wbl wblb 0 rwlr rbl vdd 0 replica_load
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd}
.ic v(xcell1.q)={vdd} v(xcell1.qb)=0
.ic v(xcell2.q)={vdd} v(xcell2.qb)=0
.ic v(xcell3.q)={vdd} v(xcell3.qb)=0
.ic v(xcell4.q)={vdd} v(xcell4.qb)=0
.ic v(xcell5.q)={vdd} v(xcell5.qb)=0
.ic v(xcell6.q)={vdd} v(xcell6.qb)=0
.ic v(xcell7.q)={vdd} v(xcell7.qb)=0
.ic v(xcell8.q)={vdd} v(xcell8.qb)=0
.ic v(xcell9.q)={vdd} v(xcell9.qb)=0
.ic v(xcell10.q)={vdd} v(xcell10.qb)=0
.ic v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)={vdd} v(xcell12.qb)=0
.ic v(xcell13.q)={vdd} v(xcell13.qb)=0
.ic v(xcell14.q)={vdd} v(xcell14.qb)=0
.ic v(xcell15.q)={vdd} v(xcell15.qb)=0
xread rbl pre_n sae saeb q vdd 0 read_column
xwire_wbl wbl 0 wbl_wire
xwire_wblb wblb 0 wblb_wire
xwire_rbl rbl 0 rbl_wire

* output load
xq_load q 0 0 vdd vdd q_next sky130_fd_sc_hd__inv_2
cq q 0 5f

* replica column: four discharging tiles, twelve loads and the dummy row's tile
xreplica0 0 0 0 rwlr rrbl vdd 0 replica_cell
xreplica1 0 0 0 rwlr rrbl vdd 0 replica_cell
xreplica2 0 0 0 rwlr rrbl vdd 0 replica_cell
xreplica3 0 0 0 rwlr rrbl vdd 0 replica_cell
xreplica_load4 0 0 0 rwl_other rrbl vdd 0 replica_load
xreplica_load5 0 0 0 rwl_other rrbl vdd 0 replica_load
xreplica_load6 0 0 0 rwl_other rrbl vdd 0 replica_load
xreplica_load7 0 0 0 rwl_other rrbl vdd 0 replica_load
xreplica_load8 0 0 0 rwl_other rrbl vdd 0 replica_load
xreplica_load9 0 0 0 rwl_other rrbl vdd 0 replica_load
xreplica_load10 0 0 0 rwl_other rrbl vdd 0 replica_load
xreplica_load11 0 0 0 rwl_other rrbl vdd 0 replica_load
xreplica_load12 0 0 0 rwl_other rrbl vdd 0 replica_load
xreplica_load13 0 0 0 rwl_other rrbl vdd 0 replica_load
xreplica_load14 0 0 0 rwl_other rrbl vdd 0 replica_load
xreplica_load15 0 0 0 rwl_other rrbl vdd 0 replica_load
xreplica_dum 0 0 0 rwlr rrbl vdd 0 replica_load
xsense rrbl pre_n rd_en rdone rdone_bus sae saeb vdd 0 replica_sense
xwire_rrbl rrbl 0 rrbl_wire

* the decoder's input inverter on rdone_bus, and the column bus
xrdone_p vdd rdone_bus vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.493 as=0.493 pd=3.98 ps=3.98
xrdone_n 0 rdone_bus 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwire_rdone_bus rdone_bus 0 column_bus_wire

* the other 15 latches on sae, with a bitline that stays high
xidle1 rbl_idle pre_n sae saeb q_idle1 vdd 0 read_column
xidle2 rbl_idle pre_n sae saeb q_idle2 vdd 0 read_column
xidle3 rbl_idle pre_n sae saeb q_idle3 vdd 0 read_column
xidle4 rbl_idle pre_n sae saeb q_idle4 vdd 0 read_column
xidle5 rbl_idle pre_n sae saeb q_idle5 vdd 0 read_column
xidle6 rbl_idle pre_n sae saeb q_idle6 vdd 0 read_column
xidle7 rbl_idle pre_n sae saeb q_idle7 vdd 0 read_column
xidle8 rbl_idle pre_n sae saeb q_idle8 vdd 0 read_column
xidle9 rbl_idle pre_n sae saeb q_idle9 vdd 0 read_column
xidle10 rbl_idle pre_n sae saeb q_idle10 vdd 0 read_column
xidle11 rbl_idle pre_n sae saeb q_idle11 vdd 0 read_column
xidle12 rbl_idle pre_n sae saeb q_idle12 vdd 0 read_column
xidle13 rbl_idle pre_n sae saeb q_idle13 vdd 0 read_column
xidle14 rbl_idle pre_n sae saeb q_idle14 vdd 0 read_column
xidle15 rbl_idle pre_n sae saeb q_idle15 vdd 0 read_column
xwire_sae sae 0 column_bus_wire
xwire_saeb saeb 0 column_bus_wire

.control
save v(vbench) v(rwl) v(q) v(rdone) v(xread.sense) v(xcell0.q) v(xcell1.q) v(xcell15.q)
* largest step 50 ps: the simulator still adapts its step to the edges; a cap of 20 ps forced
* 4,925 steps through the idle time and gave the same figures within 1 ps (sense margin) and 5 ps
* (RWL to Q) in 2.5 times the CPU time
tran 20p 98.5n 0 50p

let supply = v(vbench)[0]
let half = supply/2
let high = 0.8*supply
let low = 0.2*supply
let failed = 0

* read values after each read, 1 0 1 0
let q_read1 = -100
let q_read2 = -100
let q_read3 = -100
let q_read4 = -100
meas tran q_read1 find v(q) at=15n
meas tran q_read2 find v(q) at=29n
meas tran q_read3 find v(q) at=84n
meas tran q_read4 find v(q) at=98n
if q_read1 lt -50 or q_read2 lt -50 or q_read3 lt -50 or q_read4 lt -50
  let failed = 1
end
let reads_ok = (q_read1 gt high) + (q_read2 lt low) + (q_read3 gt high) + (q_read4 lt low)

* cell 0 after each write, 0 1 0
let cell_write1 = -100
let cell_write2 = -100
let cell_write3 = -100
meas tran cell_write1 find v(xcell0.q) at=19.8n
meas tran cell_write2 find v(xcell0.q) at=74.8n
meas tran cell_write3 find v(xcell0.q) at=88.8n
if cell_write1 lt -50 or cell_write2 lt -50 or cell_write3 lt -50
  let failed = 1
end
let writes_ok = (cell_write1 lt 0.05*supply) + (cell_write2 gt 0.95*supply) + (cell_write3 lt 0.05*supply)

* row 15 holds 1 through reads 1 and 2; rows 1 and 15, the first and last written, hold 0 before read 3
let other_held = -100
let other_first = -100
let other_last = -100
meas tran other_held find v(xcell15.q) at=29n
meas tran other_first find v(xcell1.q) at=68.5n
meas tran other_last find v(xcell15.q) at=68.5n
if other_held lt 0.95*supply or other_first lt -50 or other_last lt -50 or other_first gt 0.05*supply or other_last gt 0.05*supply
  echo "error: rows 1 and 15 were not in the state that the reads assume"
  let failed = 1
end

* word line to q, reads 2 to 4 each change q
let rwl_read2 = -1
let rwl_read3 = -1
let rwl_read4 = -1
let q_edge2 = -1
let q_edge3 = -1
let q_edge4 = -1
meas tran rwl_read2 when v(rwl)=half rise=1 from=20n to=29.5n
meas tran rwl_read3 when v(rwl)=half rise=1 from=75n to=84.5n
meas tran rwl_read4 when v(rwl)=half rise=1 from=89n to=98.5n
meas tran q_edge2 when v(q)=half fall=1 from=20n to=29.5n
meas tran q_edge3 when v(q)=half rise=1 from=75n to=84.5n
meas tran q_edge4 when v(q)=half fall=1 from=89n to=98.5n
let timing_failed = 0
if rwl_read2 lt 0 or rwl_read3 lt 0 or rwl_read4 lt 0 or q_edge2 lt 0 or q_edge3 lt 0 or q_edge4 lt 0
  let timing_failed = 1
end
let t_rwl_q = vector(3)
let t_rwl_q[0] = q_edge2 - rwl_read2
let t_rwl_q[1] = q_edge3 - rwl_read3
let t_rwl_q[2] = q_edge4 - rwl_read4
let t_rwl_q_ns = vecmax(t_rwl_q)*1e9

* replica against data sense output, reads of a 0
let sense_read2 = -1
let sense_read4 = -1
let done_read2 = -1
let done_read4 = -1
meas tran sense_read2 when v(xread.sense)=half rise=1 from=20n to=29.5n
meas tran sense_read4 when v(xread.sense)=half rise=1 from=89n to=98.5n
meas tran done_read2 when v(rdone)=half rise=1 from=20n to=29.5n
meas tran done_read4 when v(rdone)=half rise=1 from=89n to=98.5n
let margin_failed = 0
if sense_read2 lt 0 or sense_read4 lt 0 or done_read2 lt 0 or done_read4 lt 0
  let margin_failed = 1
end
let margin2 = done_read2 - sense_read2
let margin4 = done_read4 - sense_read4
let sense_margin_ps = margin2*1e12
if margin4 lt margin2
  let sense_margin_ps = margin4*1e12
end

if failed eq 0
  echo "reads_ok = $&reads_ok"
  echo "writes_ok = $&writes_ok"
end
if failed eq 0 and margin_failed eq 0
  echo "sense_margin_ps = $&sense_margin_ps"
end
if failed eq 0 and timing_failed eq 0
  echo "t_rwl_q_ns = $&t_rwl_q_ns"
end
.endc

.end
