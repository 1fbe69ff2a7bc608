array read: one column of the extracted array, a read of 0 and a read of 1

* Row 0 of column 0 holds 0 and row 1 holds 1, both set by .ic. The column's
* precharge is a pfet on rbl0 and another on rrbl, and rwlr rises with each word
* line, as in the macro. The other read bitlines and every write bitline are held
* at the supply, and every write word line is low.
vdd vdd 0 {vdd}

* word-line and precharge drivers, a final decoder stage each
.subckt bench_driver in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* inputs of the drivers, inverted: precharge off at 1 ns, read row 0 from 1.2 ns,
* precharge again from 2.9 ns, read row 1 from 4.2 ns
vpre pre_in 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 2.9n 0 3n {vdd} 4n {vdd} 4.1n 0)
vrwl0 rwl0_in 0 pwl(0 {vdd} 1.2n {vdd} 1.3n 0 2.7n 0 2.8n {vdd})
vrwl1 rwl1_in 0 pwl(0 {vdd} 4.2n {vdd} 4.3n 0 5.7n 0 5.8n {vdd})
vrwlr rwlr_in 0 pwl(0 {vdd} 1.2n {vdd} 1.3n 0 2.7n 0 2.8n {vdd} 4.2n {vdd} 4.3n 0 5.7n 0 5.8n {vdd})
xdpre pre_in pre_n vdd 0 bench_driver
xdrwl0 rwl0_in rwl0 vdd 0 bench_driver
xdrwl1 rwl1_in rwl1 vdd 0 bench_driver
xdrwlr rwlr_in rwlr vdd 0 bench_driver

xarr 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl0 rwl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwlr vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rbl0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rrbl vdd 0 sram_array

xpre rbl0 pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprer rrbl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sense inverter input of the read column
crbl rbl0 0 2f
crrbl rrbl 0 2f

.ic v(xarr.xr0c0.q)=0 v(xarr.xr0c0.qb)={vdd}
.ic v(xarr.xr1c0.q)={vdd} v(xarr.xr1c0.qb)=0

.control
save v(vdd) v(rbl0) v(rrbl) v(xarr.xr0c0.q) v(xarr.xr1c0.q)
tran 10p 6n

let supply = v(vdd)[0]
let failed = 0

* bitlines at the end of each word line pulse
let rbl_read0 = -100
let rbl_read1 = -100
let rrbl_read0 = -100
let rrbl_read1 = -100
meas tran rbl_read0 find v(rbl0) at=2.7n
meas tran rbl_read1 find v(rbl0) at=5.7n
meas tran rrbl_read0 find v(rrbl) at=2.7n
meas tran rrbl_read1 find v(rrbl) at=5.7n
if rbl_read0 lt -50 or rbl_read1 lt -50 or rrbl_read0 lt -50 or rrbl_read1 lt -50
  let failed = 1
end

* the cells keep their data through the reads
let cell0 = -100
let cell1 = -100
meas tran cell0 find v(xarr.xr0c0.q) at=5.9n
meas tran cell1 find v(xarr.xr1c0.q) at=5.9n
if cell0 lt -50 or cell1 lt -50 or cell0 gt 0.1*supply or cell1 lt 0.9*supply
  echo "error: a read disturbed the cell that it read"
  let failed = 1
end

let reads_ok = (rbl_read0 lt 0.5*supply) + (rbl_read1 gt 0.9*supply) + (rrbl_read0 lt 0.5*supply) + (rrbl_read1 lt 0.5*supply)
let rbl_held_mv = rbl_read1*1000
let rbl_swing_mv = (supply - rbl_read0)*1000
if failed eq 0
  echo "reads_ok = $&reads_ok"
  echo "rbl_swing_mv = $&rbl_swing_mv"
  echo "rbl_held_mv = $&rbl_held_mv"
end
.endc

.end
