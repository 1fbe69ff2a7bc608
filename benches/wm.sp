bit cell write margin by write-bitline sweeps

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* word lines and read bitline from bench buffers, wwl rising at 2 ns
vwwl_in wwl_in 0 pwl(0 0 2n 0 2.1n {vdd})
vlow_in low_in 0 0
vhigh_in high_in 0 {vdd}
xwwl wwl_in 0 0 vbench vbench wwl sky130_fd_sc_hd__buf_2
xrwl low_in 0 0 vbench vbench rwl sky130_fd_sc_hd__buf_2
xrbl high_in 0 0 vbench vbench rbl sky130_fd_sc_hd__buf_2

* write bitline sweeps: wbl from 6 ns, wblb from 53 ns, 40 ns each
vwbl wbl 0 pwl(0 {vdd} 6n {vdd} 46n 0 48n 0 49n {vdd})
vwblb wblb 0 pwl(0 {vdd} 53n {vdd} 93n 0)

xcell wbl wblb wwl rwl rbl vdd 0 bitcell
.ic v(xcell.q)={vdd} v(xcell.qb)=0

.control
tran 0.1n 95n
set wr_singlescale
set wr_vecnames
wrdata wm_sweep.dat v(wbl) v(wblb) v(xcell.q) v(xcell.qb)
let top = v(vdd)[0]
let half = top / 2
let near_top = 0.9 * top
let ok = 1

* Both sweeps start in a 6T read (wwl high, both write bitlines at vdd). A cell
* that flips there, or as the swept line just leaves vdd, fails instead of
* passing with a margin of vdd.
meas tran q_before_wbl find v(xcell.q) at=6n
if q_before_wbl < half
  echo "write_margin: q fell with wwl high and both write bitlines at vdd (6T read disturb), no margin"
  let ok = 0
end
* A meas that finds no crossing leaves its vector as it was, so each one starts
* from a sentinel: a cell that never flips has no write margin and prints 0.
let write_margin_mv = 0
if ok
  let t_flip_wbl = -1
  meas tran t_flip_wbl when v(xcell.q)=v(xcell.qb) fall=1 from=6n to=48n
  if t_flip_wbl < 0
    echo "write_margin: q never flipped during the wbl sweep, no margin"
    let ok = 0
  end
end
if ok
  meas tran wbl_at_flip find v(wbl) at=t_flip_wbl
  if wbl_at_flip > near_top
    echo "write_margin: q flipped as wbl left vdd (6T read disturb), no margin"
    let ok = 0
  end
end

if ok
  meas tran q_before_wblb find v(xcell.q) at=53n
  if q_before_wblb > half
    echo "write_margin: q rose with wwl high and both write bitlines at vdd (6T read disturb), no margin"
    let ok = 0
  end
end
if ok
  let t_flip_wblb = -1
  meas tran t_flip_wblb when v(xcell.qb)=v(xcell.q) fall=1 from=53n to=93n
  if t_flip_wblb < 0
    echo "write_margin: qb never flipped during the wblb sweep, no margin"
    let ok = 0
  end
end
if ok
  meas tran wblb_at_flip find v(wblb) at=t_flip_wblb
  if wblb_at_flip > near_top
    echo "write_margin: qb flipped as wblb left vdd (6T read disturb), no margin"
    let ok = 0
  end
end

if ok
  let write_margin_mv = 1000 * wbl_at_flip
  if wblb_at_flip < wbl_at_flip
    let write_margin_mv = 1000 * wblb_at_flip
  end
end
print write_margin_mv
.endc

.end
