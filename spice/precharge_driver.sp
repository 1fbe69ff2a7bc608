.subckt precharge_driver rd_en rwlr pre_n vdd vss

* pre is high, precharge on, until a read is enabled, and stays low until its word line is back down
* rd_en also drives the read word-line enable gate and the sae gate, so this input is kept small
* series pFETs are on in standby, so they keep minimum length
xp1 pmid rd_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 pre rwlr pmid vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the falling edge of pre releases precharge, so its nFETs are the stronger side
xn1 pre rd_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 pre rwlr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bus driver: 18 um of precharge gate and 93 um of column bus, about 47 fF
* the pFET pulls pre_n up to release precharge, and is off in standby, so 0.25 um long
xout_p pre_n pre vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xout_n pre_n pre vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
