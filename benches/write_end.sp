write end: one row written while wde falls from 300 ps after to 300 ps before its word line

.include spice/wires.sp
.include spice/array_loads.sp
.include spice/row_decoder.sp

.param shift=0

* supplies, the bench buffers run from their own
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* Each 7 ns cycle writes the row: wde rises at 0.3 ns, wwl from 0.8 ns to 3.8 ns, and
* wde falls at 3.8 ns plus the skew, from +300 ps down to -300 ps in 50 ps steps.
* Every skew writes 1 then 0 into the even columns and the inverse into the odd ones.
* shift is set from a first write, so that the skew holds between the nets, not the sources.
vd d_in 0 pulse(0 {vdd} 5n 0.1n 0.1n 6.9n 14n)
vdb db_in 0 pulse({vdd} 0 5n 0.1n 0.1n 6.9n 14n)
vsel sel_in 0 pulse(0 {vdd} 5.8n 0.1n 0.1n 2.9n 7n)
vwde wde_in 0 pwl(
+ 0 0 5.3n 0 5.4n {vdd} {8.8e-9+300e-12+shift} {vdd} {8.9e-9+300e-12+shift} 0
+ 12.3n 0 12.4n {vdd} {15.8e-9+300e-12+shift} {vdd} {15.9e-9+300e-12+shift} 0 19.3n 0 19.4n {vdd} {22.8e-9+250e-12+shift} {vdd} {22.9e-9+250e-12+shift} 0
+ 26.3n 0 26.4n {vdd} {29.8e-9+250e-12+shift} {vdd} {29.9e-9+250e-12+shift} 0 33.3n 0 33.4n {vdd} {36.8e-9+200e-12+shift} {vdd} {36.9e-9+200e-12+shift} 0
+ 40.3n 0 40.4n {vdd} {43.8e-9+200e-12+shift} {vdd} {43.9e-9+200e-12+shift} 0 47.3n 0 47.4n {vdd} {50.8e-9+150e-12+shift} {vdd} {50.9e-9+150e-12+shift} 0
+ 54.3n 0 54.4n {vdd} {57.8e-9+150e-12+shift} {vdd} {57.9e-9+150e-12+shift} 0 61.3n 0 61.4n {vdd} {64.8e-9+100e-12+shift} {vdd} {64.9e-9+100e-12+shift} 0
+ 68.3n 0 68.4n {vdd} {71.8e-9+100e-12+shift} {vdd} {71.9e-9+100e-12+shift} 0 75.3n 0 75.4n {vdd} {78.8e-9+50e-12+shift} {vdd} {78.9e-9+50e-12+shift} 0
+ 82.3n 0 82.4n {vdd} {85.8e-9+50e-12+shift} {vdd} {85.9e-9+50e-12+shift} 0 89.3n 0 89.4n {vdd} {92.8e-9+0e-12+shift} {vdd} {92.9e-9+0e-12+shift} 0
+ 96.3n 0 96.4n {vdd} {99.8e-9+0e-12+shift} {vdd} {99.9e-9+0e-12+shift} 0 103.3n 0 103.4n {vdd} {106.8e-9-50e-12+shift} {vdd} {106.9e-9-50e-12+shift} 0
+ 110.3n 0 110.4n {vdd} {113.8e-9-50e-12+shift} {vdd} {113.9e-9-50e-12+shift} 0 117.3n 0 117.4n {vdd} {120.8e-9-100e-12+shift} {vdd} {120.9e-9-100e-12+shift} 0
+ 124.3n 0 124.4n {vdd} {127.8e-9-100e-12+shift} {vdd} {127.9e-9-100e-12+shift} 0 131.3n 0 131.4n {vdd} {134.8e-9-150e-12+shift} {vdd} {134.9e-9-150e-12+shift} 0
+ 138.3n 0 138.4n {vdd} {141.8e-9-150e-12+shift} {vdd} {141.9e-9-150e-12+shift} 0 145.3n 0 145.4n {vdd} {148.8e-9-200e-12+shift} {vdd} {148.9e-9-200e-12+shift} 0
+ 152.3n 0 152.4n {vdd} {155.8e-9-200e-12+shift} {vdd} {155.9e-9-200e-12+shift} 0 159.3n 0 159.4n {vdd} {162.8e-9-250e-12+shift} {vdd} {162.9e-9-250e-12+shift} 0
+ 166.3n 0 166.4n {vdd} {169.8e-9-250e-12+shift} {vdd} {169.9e-9-250e-12+shift} 0 173.3n 0 173.4n {vdd} {176.8e-9-300e-12+shift} {vdd} {176.9e-9-300e-12+shift} 0
+ 180.3n 0 180.4n {vdd} {183.8e-9-300e-12+shift} {vdd} {183.9e-9-300e-12+shift} 0)
vlow low_in 0 0
vhigh high_in 0 {vdd}

xbuf_d d_in 0 0 vbench vbench d_even sky130_fd_sc_hd__buf_2
xbuf_db db_in 0 0 vbench vbench d_odd sky130_fd_sc_hd__buf_2
xbuf_wde wde_in 0 0 vbench vbench wde sky130_fd_sc_hd__buf_2
xbuf_sel sel_in 0 0 vbench vbench wsel sky130_fd_sc_hd__buf_2
xbuf_idle low_in 0 0 vbench vbench wwl_idle sky130_fd_sc_hd__buf_2
xbuf_rwl low_in 0 0 vbench vbench rwl sky130_fd_sc_hd__buf_2
xbuf_rbl high_in 0 0 vbench vbench rbl sky130_fd_sc_hd__buf_2

* word line from the decoder's own driver
xwwl wsel wwl vdd 0 wwl_driver
xwire_wwl wwl 0 wwl_wire

* the row, checkerboard data from one write driver a column
xc0 wbl0 wblb0 wwl rwl rbl vdd 0 bitcell
xc1 wbl1 wblb1 wwl rwl rbl vdd 0 bitcell
xc2 wbl2 wblb2 wwl rwl rbl vdd 0 bitcell
xc3 wbl3 wblb3 wwl rwl rbl vdd 0 bitcell
xc4 wbl4 wblb4 wwl rwl rbl vdd 0 bitcell
xc5 wbl5 wblb5 wwl rwl rbl vdd 0 bitcell
xc6 wbl6 wblb6 wwl rwl rbl vdd 0 bitcell
xc7 wbl7 wblb7 wwl rwl rbl vdd 0 bitcell
xc8 wbl8 wblb8 wwl rwl rbl vdd 0 bitcell
xc9 wbl9 wblb9 wwl rwl rbl vdd 0 bitcell
xc10 wbl10 wblb10 wwl rwl rbl vdd 0 bitcell
xc11 wbl11 wblb11 wwl rwl rbl vdd 0 bitcell
xc12 wbl12 wblb12 wwl rwl rbl vdd 0 bitcell
xc13 wbl13 wblb13 wwl rwl rbl vdd 0 bitcell
xc14 wbl14 wblb14 wwl rwl rbl vdd 0 bitcell
xc15 wbl15 wblb15 wwl rwl rbl vdd 0 bitcell
.ic v(xc0.q)=0 v(xc0.qb)={vdd}
.ic v(xc1.q)={vdd} v(xc1.qb)=0
.ic v(xc2.q)=0 v(xc2.qb)={vdd}
.ic v(xc3.q)={vdd} v(xc3.qb)=0
.ic v(xc4.q)=0 v(xc4.qb)={vdd}
.ic v(xc5.q)={vdd} v(xc5.qb)=0
.ic v(xc6.q)=0 v(xc6.qb)={vdd}
.ic v(xc7.q)={vdd} v(xc7.qb)=0
.ic v(xc8.q)=0 v(xc8.qb)={vdd}
.ic v(xc9.q)={vdd} v(xc9.qb)=0
.ic v(xc10.q)=0 v(xc10.qb)={vdd}
.ic v(xc11.q)={vdd} v(xc11.qb)=0
.ic v(xc12.q)=0 v(xc12.qb)={vdd}
.ic v(xc13.q)={vdd} v(xc13.qb)=0
.ic v(xc14.q)=0 v(xc14.qb)={vdd}
.ic v(xc15.q)={vdd} v(xc15.qb)=0
xwrite0 d_even wde wbl0 wblb0 vdd 0 write_driver
xwrite1 d_odd wde wbl1 wblb1 vdd 0 write_driver
xwrite2 d_even wde wbl2 wblb2 vdd 0 write_driver
xwrite3 d_odd wde wbl3 wblb3 vdd 0 write_driver
xwrite4 d_even wde wbl4 wblb4 vdd 0 write_driver
xwrite5 d_odd wde wbl5 wblb5 vdd 0 write_driver
xwrite6 d_even wde wbl6 wblb6 vdd 0 write_driver
xwrite7 d_odd wde wbl7 wblb7 vdd 0 write_driver
xwrite8 d_even wde wbl8 wblb8 vdd 0 write_driver
xwrite9 d_odd wde wbl9 wblb9 vdd 0 write_driver
xwrite10 d_even wde wbl10 wblb10 vdd 0 write_driver
xwrite11 d_odd wde wbl11 wblb11 vdd 0 write_driver
xwrite12 d_even wde wbl12 wblb12 vdd 0 write_driver
xwrite13 d_odd wde wbl13 wblb13 vdd 0 write_driver
xwrite14 d_even wde wbl14 wblb14 vdd 0 write_driver
xwrite15 d_odd wde wbl15 wblb15 vdd 0 write_driver
xwire_wde wde 0 column_bus_wire
xwire_d d_even 0 data_wire
xwire_db d_odd 0 data_wire
xwire_wbl0 wbl0 0 wbl_wire
xwire_wblb0 wblb0 0 wblb_wire
xwire_wbl1 wbl1 0 wbl_wire
xwire_wblb1 wblb1 0 wblb_wire
xwire_wbl2 wbl2 0 wbl_wire
xwire_wblb2 wblb2 0 wblb_wire
xwire_wbl3 wbl3 0 wbl_wire
xwire_wblb3 wblb3 0 wblb_wire
xwire_wbl4 wbl4 0 wbl_wire
xwire_wblb4 wblb4 0 wblb_wire
xwire_wbl5 wbl5 0 wbl_wire
xwire_wblb5 wblb5 0 wblb_wire
xwire_wbl6 wbl6 0 wbl_wire
xwire_wblb6 wblb6 0 wblb_wire
xwire_wbl7 wbl7 0 wbl_wire
xwire_wblb7 wblb7 0 wblb_wire
xwire_wbl8 wbl8 0 wbl_wire
xwire_wblb8 wblb8 0 wblb_wire
xwire_wbl9 wbl9 0 wbl_wire
xwire_wblb9 wblb9 0 wblb_wire
xwire_wbl10 wbl10 0 wbl_wire
xwire_wblb10 wblb10 0 wblb_wire
xwire_wbl11 wbl11 0 wbl_wire
xwire_wblb11 wblb11 0 wblb_wire
xwire_wbl12 wbl12 0 wbl_wire
xwire_wblb12 wblb12 0 wblb_wire
xwire_wbl13 wbl13 0 wbl_wire
xwire_wblb13 wblb13 0 wblb_wire
xwire_wbl14 wbl14 0 wbl_wire
xwire_wblb14 wblb14 0 wblb_wire
xwire_wbl15 wbl15 0 wbl_wire
xwire_wblb15 wblb15 0 wblb_wire

* Column 0 has its other 15 cells. The other columns carry their wire alone, a lighter
* load that returns the write bitlines faster and so is the harsher case.
xu1 wbl0 wblb0 wwl_idle rwl rbl vdd 0 bitcell
xu2 wbl0 wblb0 wwl_idle rwl rbl vdd 0 bitcell
xu3 wbl0 wblb0 wwl_idle rwl rbl vdd 0 bitcell
xu4 wbl0 wblb0 wwl_idle rwl rbl vdd 0 bitcell
xu5 wbl0 wblb0 wwl_idle rwl rbl vdd 0 bitcell
xu6 wbl0 wblb0 wwl_idle rwl rbl vdd 0 bitcell
xu7 wbl0 wblb0 wwl_idle rwl rbl vdd 0 bitcell
xu8 wbl0 wblb0 wwl_idle rwl rbl vdd 0 bitcell
xu9 wbl0 wblb0 wwl_idle rwl rbl vdd 0 bitcell
xu10 wbl0 wblb0 wwl_idle rwl rbl vdd 0 bitcell
xu11 wbl0 wblb0 wwl_idle rwl rbl vdd 0 bitcell
xu12 wbl0 wblb0 wwl_idle rwl rbl vdd 0 bitcell
xu13 wbl0 wblb0 wwl_idle rwl rbl vdd 0 bitcell
xu14 wbl0 wblb0 wwl_idle rwl rbl vdd 0 bitcell
xu15 wbl0 wblb0 wwl_idle rwl rbl vdd 0 bitcell
.ic v(xu1.q)=0 v(xu1.qb)={vdd}
.ic v(xu2.q)={vdd} v(xu2.qb)=0
.ic v(xu3.q)=0 v(xu3.qb)={vdd}
.ic v(xu4.q)={vdd} v(xu4.qb)=0
.ic v(xu5.q)=0 v(xu5.qb)={vdd}
.ic v(xu6.q)={vdd} v(xu6.qb)=0
.ic v(xu7.q)=0 v(xu7.qb)={vdd}
.ic v(xu8.q)={vdd} v(xu8.qb)=0
.ic v(xu9.q)=0 v(xu9.qb)={vdd}
.ic v(xu10.q)={vdd} v(xu10.qb)=0
.ic v(xu11.q)=0 v(xu11.qb)={vdd}
.ic v(xu12.q)={vdd} v(xu12.qb)=0
.ic v(xu13.q)=0 v(xu13.qb)={vdd}
.ic v(xu14.q)={vdd} v(xu14.qb)=0
.ic v(xu15.q)=0 v(xu15.qb)={vdd}

.save v(vdd) v(wwl) v(wde) v(xc0.qb) v(xc1.qb) v(xc2.qb) v(xc3.qb) v(xc4.qb) v(xc5.qb) v(xc6.qb) v(xc7.qb) v(xc8.qb) v(xc9.qb) v(xc10.qb) v(xc11.qb) v(xc12.qb) v(xc13.qb) v(xc14.qb) v(xc15.qb) v(xc0.q) v(xc1.q) v(xc2.q) v(xc3.q) v(xc4.q) v(xc5.q) v(xc6.q) v(xc7.q) v(xc8.q) v(xc9.q) v(xc10.q) v(xc11.q) v(xc12.q) v(xc13.q) v(xc14.q) v(xc15.q)

.control
* first write alone, to find the source shift that puts the first skew at +300 ps
tran 50p 12n
let top = v(vdd)[0]
let half = top/2
let t_wwl = -1
let t_wde = -1
meas tran t_wwl when v(wwl)=half fall=1 from=5n to=12n > /dev/null
meas tran t_wde when v(wde)=half fall=1 from=5n to=12n > /dev/null
set ready = 1
if t_wwl < 0 or t_wde < 0
  echo "error: the first write had no word-line or wde fall"
  set ready = 0
end
let shift = 300e-12 - (t_wde - t_wwl)
set shift = $&shift
set top = $&top

if $ready = 1
  alterparam shift = $shift
  reset
  tran 50p 187n
end

let half = $top/2
let lost = 0
let unwritten = 0
let bump = 0
let bad = 1 - $ready
let first_fail = -1
let k = 0
while k < 26 and bad = 0
  let t0 = 5e-9 + k*7e-9
  let t1 = t0 + 7e-9
  let skew_set = 300e-12 - 50e-12*floor(k/2)
  let t_wwl = -1
  let t_wde = -1
  meas tran t_wwl when v(wwl)=half fall=1 from=$&t0 to=$&t1 > /dev/null
  meas tran t_wde when v(wde)=half fall=1 from=$&t0 to=$&t1 > /dev/null
  if t_wwl < 0 or t_wde < 0
    echo "error: write $&k had no word-line or wde fall"
    let bad = 1
  end
  let skew = t_wde - t_wwl
  if abs(skew - skew_set) > 20e-12
    echo "error: write $&k skew $&skew s against $&skew_set s"
    let bad = 1
  end

  * each cell just before the first falling edge, then at the end of the cycle
  let t_written = t_wwl - 100e-12
  if t_wde < t_wwl
    let t_written = t_wde - 100e-12
  end
  let t_end = t0 + 6.8e-9
  let lost_here = 0
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let want = 1 - ($c + k - 2*floor(($c + k)/2))
    let q_written = -100
    let q_end = -100
    let low_peak = -100
    meas tran q_written find v(xc{$c}.q) at=$&t_written > /dev/null
    meas tran q_end find v(xc{$c}.q) at=$&t_end > /dev/null
    if want = 1
      meas tran low_peak max v(xc{$c}.qb) from=$&t_written to=$&t_end > /dev/null
    else
      meas tran low_peak max v(xc{$c}.q) from=$&t_written to=$&t_end > /dev/null
    end
    if q_written < -50 or q_end < -50 or low_peak < -50
      let bad = 1
    end
    if low_peak > bump
      let bump = low_peak
    end
    let written = (q_written gt half) eq want
    let kept = (q_end gt half) eq want
    if written = 0
      let unwritten = unwritten + 1
    end
    if written = 1 and kept = 0
      let lost_here = lost_here + 1
    end
  end
  let skew_ps = skew_set*1e12
  echo "skew $&skew_ps ps, write $&k: $&lost_here lost"
  if lost_here > 0 and first_fail < -0.5e-9
    let first_fail = skew_set
  end
  let lost = lost + lost_here
  let k = k + 1
end

* low_node_peak_mv is the highest that a storage node at 0 rose after its write, so it
* shows how near the sweep came to a flip
if bad = 0
  echo "lost_bits = $&lost"
  echo "unwritten_bits = $&unwritten"
  let bump_mv = bump*1000
  echo "low_node_peak_mv = $&bump_mv"
end
if bad = 0 and lost > 0
  let first_fail_ps = first_fail*1e12
  echo "first_fail_skew_ps = $&first_fail_ps"
end
.endc

.end
