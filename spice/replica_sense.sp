.subckt replica_sense rrbl pre_n rd_en rdone rdone_bus sae saeb vdd vss

* precharge and keeper
* precharge twice a data column's, for the delay capacitor; on in standby, so short
xpre rrbl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkeep rrbl rdone vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* delay capacitor, 162 fF of MIM over the replica column
* Four replica cells discharge rrbl, so their mismatch averages out, and this load
* makes rrbl fall about twice as slowly as a data bitline read by one cell. At ss,
* -40 C, 1.35 V both inverters trip only near the end of the swing, and the extra
* time covers 3 sigma of cell and sense mismatch.
xdelay rrbl vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* replica inverter, trip point below the data sense inverters
xdone_p rdone rrbl vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdone_n rdone rrbl vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* sae gate
xgate_p1 gate rdone vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate_p2 gate rd_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate_n1 gate rdone gate_mid vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgate_n2 gate_mid rd_en vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sae and saeb drivers for 16 latches
* saeb has its own first stage, so it does not wait for the loaded sae edge
xsae_p sae gate vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsae_n sae gate vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xearly_p early gate vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xearly_n early gate vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsaeb_p saeb early vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsaeb_n saeb early vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* rdone to the decoder's read-enable flip-flop, across the array
* A buffer drives the 93 um bus, so the sae gate's rdone stays light and its trip point
* is set by the replica inverter alone.
xbus rdone rdone_bus vdd vss rdone_buffer

.ends

* the output pFET is off in standby, so 0.25 um long
.subckt rdone_buffer rdone rdone_bus vdd vss
xbus1_p done_n rdone vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbus1_n done_n rdone vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbus2_p rdone_bus done_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbus2_n rdone_bus done_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends
