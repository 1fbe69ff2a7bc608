* sram16x16 read-decoupled 10T bit cell
* drawn by scripts/draw_array.py: 5.48 um along the word lines by 3.26 um along the bitlines, 17.9 um^2

.subckt half_cell in out bl wl vdd vss
* pull-up long and narrow: off in standby, and weak against the access device on a write
xpu out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-down wider than the access device, so a write-port access (wwl high, bl at vdd) cannot flip the cell
xpd out in vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* widened write access for the write margin
xpg out wl bl vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
.ends

.subckt read_buffer q rwl rbl vdd vss
* sense inverter
xsp x q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn x q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* read stack, minimum width: about 70 uA at ss, -40 C, 1.62 V
xrx mid x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrw rbl rwl mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt bitcell wbl wblb wwl rwl rbl vdd vss
xleft qb q wbl wwl vdd vss half_cell
xright q qb wblb wwl vdd vss half_cell
xread q rwl rbl vdd vss read_buffer
.ends

* Replica and dummy tiles are the bit cell itself with q strapped, so that every read
* stack on rrbl sits in the same layout as a data cell's.
.subckt replica_cell wbl wblb wwl rwl rbl vdd vss
xleft qb vss wbl wwl vdd vss half_cell
xright vss qb wblb wwl vdd vss half_cell
xread vss rwl rbl vdd vss read_buffer
.ends

.subckt replica_load wbl wblb wwl rwl rbl vdd vss
xleft qb vdd wbl wwl vdd vss half_cell
xright vdd qb wblb wwl vdd vss half_cell
xread vdd rwl rbl vdd vss read_buffer
.ends
