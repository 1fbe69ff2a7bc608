bit cell butterfly in hold, read and write-port conditions

* The half cells and read buffer are taken from the bit cell's own file, since the
* bitcell subcircuit itself cannot open the loop.
.include spice/bitcell.sp
.param wwl_on=0 rwl_on=0

* The sparse solver, not the KLU of the configuration: in these DC sweeps KLU left
* single points at a false solution after gmin stepping (q near 0 V for one 2 mV step
* of a falling curve, in 12 of 150 samples); the sparse solver gave a smooth curve for
* such a sample.
.option sparse

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* word lines and read bitline precharge from bench buffers
vwwl_in wwl_in 0 {vdd*wwl_on}
vrwl_in rwl_in 0 {vdd*rwl_on}
vhigh_in high_in 0 {vdd}
xwwl wwl_in 0 0 vbench vbench wwl sky130_fd_sc_hd__buf_2
xrwl rwl_in 0 0 vbench vbench rwl sky130_fd_sc_hd__buf_2
xrbl high_in 0 0 vbench vbench rbl sky130_fd_sc_hd__buf_2

* Write bitlines are held stiff at vdd. Through a buffer they sag under the
* access current and flatter the write-port figure.
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}

* loop opened: each half cell on the swept node, read buffer on q
vsweep sweep 0 0
xhalf_q sweep q wbl wwl vdd 0 half_cell
xhalf_qb sweep qb wblb wwl vdd 0 half_cell
xread q rwl rbl vdd 0 read_buffer

* read stack current into a held rbl, q = 0
vrbl_held rbl_held 0 {vdd}
xstack 0 rwl rbl_held vdd 0 read_buffer

.control
set wr_singlescale
set wr_vecnames

* values kept in variables, since vectors do not outlive their plot
op
let top = v(vdd)
let points = floor(top / 2m + 0.5) + 1
set top = $&top
set points = $&points
dc vsweep 0 $top 2m
if length(v(q)) = $points
  wrdata snm_hold.dat v(q) v(qb)
else
  echo "error: the hold sweep did not finish"
end

alterparam rwl_on=1
reset
op
if v(rwl) > 0.95 * $top
  let i_read_ua = -i(vrbl_held) * 1e6
  print i_read_ua
else
  echo "error: rwl did not rise for the read current"
end
dc vsweep 0 $top 2m
if length(v(q)) = $points
  wrdata snm_read.dat v(q) v(qb)
else
  echo "error: the read sweep did not finish"
end

alterparam rwl_on=0
alterparam wwl_on=1
reset
dc vsweep 0 $top 2m
if length(v(q)) = $points & v(wwl)[0] > 0.95 * $top
  wrdata snm_write.dat v(q) v(qb)
else
  echo "error: the write-port sweep did not finish"
end
.endc

.end
