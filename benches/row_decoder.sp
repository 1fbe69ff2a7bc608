row decoder, every address transition, reads and writes alternating at 50 MHz

.include spice/wires.sp

* Word-line loads: the write access gates (two a cell) or read-stack gates (one a
* cell) of 16 cells, and the drawn wire's capacitance from the extracted array.

.subckt wwl_load wl vss
x0 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x1 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x2 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x3 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x4 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x5 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x6 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x7 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x8 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x9 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x10 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x11 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x12 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x13 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x14 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x15 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x16 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x17 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x18 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x19 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x20 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x21 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x22 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x23 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x24 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x25 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x26 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x27 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x28 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x29 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x30 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
x31 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drawn word-line wire, from the extracted array
cwire wl vss 27f
.ends

.subckt rwl_load wl vss
x0 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
x1 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
x2 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
x3 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
x4 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
x5 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
x6 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
x7 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
x8 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
x9 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
x10 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
x11 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
x12 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
x13 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
x14 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
x15 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* drawn word-line wire, from the extracted array (rwl0 to rwl15 23 to 25 fF, rwlr 25 fF)
cwire wl vss 25f
.ends

* read enable load: the precharge driver's and the sae gate's inputs, and the column bus wire
.subckt enable_load en vss vdd
xpre_p vdd en vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_n vss en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_p vdd en vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate_n vss en vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwire en vss column_bus_wire
.ends

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vref vref 0 {vdd}

* clock and inputs
vclk clk_in 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xbclk clk_in 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4
vwr wr_in 0 pulse(0 {vdd} 10n 100p 100p 9.9n 40n)
xbwr wr_in 0 0 vbench vbench wr_en sky130_fd_sc_hd__buf_2
* cs high throughout, we high on the write edges (10 ns, 50 ns, ...), and rdone pulsed
* where the read ends, short reads first, then reads held to CLK falling
vcs cs_in 0 {vdd}
xbcs cs_in 0 0 vbench vbench cs sky130_fd_sc_hd__buf_2
vwe we_in 0 pulse({vdd} 0 20n 100p 100p 19.9n 40n)
xbwe we_in 0 0 vbench vbench we sky130_fd_sc_hd__buf_2
* rst_ok also falls 1 ns into the last write, at 690 ns
vrst rst_in 0 pwl(0 0 2n 0 2.1n {vdd} 690.9n {vdd} 691n 0)
xbrst rst_in 0 0 vbench vbench rst_ok sky130_fd_sc_hd__buf_2
vrdone rdone_in 0 pwl(0 0 35.7n 0 35.8n {vdd} 37.7n {vdd} 37.8n 0 
+ 75.7n 0 75.8n {vdd} 77.7n {vdd} 77.8n 0 115.7n 0 115.8n {vdd} 117.7n {vdd} 117.8n 0 
+ 155.7n 0 155.8n {vdd} 157.7n {vdd} 157.8n 0 195.7n 0 195.8n {vdd} 197.7n {vdd} 197.8n 0 
+ 235.7n 0 235.8n {vdd} 237.7n {vdd} 237.8n 0 275.7n 0 275.8n {vdd} 277.7n {vdd} 277.8n 0 
+ 315.7n 0 315.8n {vdd} 317.7n {vdd} 317.8n 0 359.6n 0 359.7n {vdd} 361.6n {vdd} 361.7n 0 
+ 399.6n 0 399.7n {vdd} 401.6n {vdd} 401.7n 0 439.6n 0 439.7n {vdd} 441.6n {vdd} 441.7n 0 
+ 479.6n 0 479.7n {vdd} 481.6n {vdd} 481.7n 0 519.6n 0 519.7n {vdd} 521.6n {vdd} 521.7n 0 
+ 559.6n 0 559.7n {vdd} 561.6n {vdd} 561.7n 0 599.6n 0 599.7n {vdd} 601.6n {vdd} 601.7n 0 
+ 639.6n 0 639.7n {vdd} 641.6n {vdd} 641.7n 0 679.6n 0 679.7n {vdd} 681.6n {vdd} 681.7n 0)
xbrdone rdone_in 0 0 vbench vbench rdone sky130_fd_sc_hd__buf_2
va0 a0_in 0 pwl(
+ 0n 0 22n 0 22.1n {vdd} 42n {vdd} 42.1n 0 62n 0 62.1n {vdd} 82n {vdd}
+ 82.1n 0 122n 0 122.1n {vdd} 162n {vdd} 162.1n 0 202n 0 202.1n {vdd} 242n {vdd}
+ 242.1n 0 282n 0 282.1n {vdd} 322n {vdd} 322.1n 0 362n 0 362.1n {vdd} 382n {vdd}
+ 382.1n 0 402n 0 402.1n {vdd} 422n {vdd} 422.1n 0 462n 0 462.1n {vdd} 502n {vdd}
+ 502.1n 0 542n 0 542.1n {vdd} 582n {vdd} 582.1n 0 622n 0 622.1n {vdd} 662n {vdd}
+ 662.1n 0)
xba0 a0_in 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_2
va1 a1_in 0 pwl(
+ 0n 0 22n 0 22.1n {vdd} 42n {vdd} 42.1n 0 82n 0 82.1n {vdd} 122n {vdd}
+ 122.1n 0 142n 0 142.1n {vdd} 162n {vdd} 162.1n 0 202n 0 202.1n {vdd} 222n {vdd}
+ 222.1n 0 242n 0 242.1n {vdd} 282n {vdd} 282.1n 0 302n 0 302.1n {vdd} 322n {vdd}
+ 322.1n 0 362n 0 362.1n {vdd} 382n {vdd} 382.1n 0 422n 0 422.1n {vdd} 462n {vdd}
+ 462.1n 0 482n 0 482.1n {vdd} 502n {vdd} 502.1n 0 542n 0 542.1n {vdd} 562n {vdd}
+ 562.1n 0 582n 0 582.1n {vdd} 622n {vdd} 622.1n 0 642n 0 642.1n {vdd} 662n {vdd}
+ 662.1n 0)
xba1 a1_in 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_2
va2 a2_in 0 pwl(
+ 0n 0 22n 0 22.1n {vdd} 42n {vdd} 42.1n 0 82n 0 82.1n {vdd} 102n {vdd}
+ 102.1n 0 122n 0 122.1n {vdd} 142n {vdd} 142.1n 0 162n 0 162.1n {vdd} 202n {vdd}
+ 202.1n 0 222n 0 222.1n {vdd} 242n {vdd} 242.1n 0 262n 0 262.1n {vdd} 282n {vdd}
+ 282.1n 0 302n 0 302.1n {vdd} 322n {vdd} 322.1n 0 362n 0 362.1n {vdd} 382n {vdd}
+ 382.1n 0 422n 0 422.1n {vdd} 442n {vdd} 442.1n 0 462n 0 462.1n {vdd} 482n {vdd}
+ 482.1n 0 502n 0 502.1n {vdd} 542n {vdd} 542.1n 0 562n 0 562.1n {vdd} 582n {vdd}
+ 582.1n 0 602n 0 602.1n {vdd} 622n {vdd} 622.1n 0 642n 0 642.1n {vdd} 662n {vdd}
+ 662.1n 0)
xba2 a2_in 0 0 vbench vbench a2 sky130_fd_sc_hd__buf_2
va3 a3_in 0 pwl(
+ 0n 0 22n 0 22.1n {vdd} 42n {vdd} 42.1n 0 82n 0 82.1n {vdd} 102n {vdd}
+ 102.1n 0 122n 0 122.1n {vdd} 142n {vdd} 142.1n 0 162n 0 162.1n {vdd} 182n {vdd}
+ 182.1n 0 202n 0 202.1n {vdd} 222n {vdd} 222.1n 0 242n 0 242.1n {vdd} 262n {vdd}
+ 262.1n 0 282n 0 282.1n {vdd} 302n {vdd} 302.1n 0 322n 0 322.1n {vdd} 342n {vdd}
+ 342.1n 0 362n 0 362.1n {vdd} 382n {vdd} 382.1n 0 422n 0 422.1n {vdd} 442n {vdd}
+ 442.1n 0 462n 0 462.1n {vdd} 482n {vdd} 482.1n 0 502n 0 502.1n {vdd} 522n {vdd}
+ 522.1n 0 542n 0 542.1n {vdd} 562n {vdd} 562.1n 0 582n 0 582.1n {vdd} 602n {vdd}
+ 602.1n 0 622n 0 622.1n {vdd} 642n {vdd} 642.1n 0 662n 0 662.1n {vdd})
xba3 a3_in 0 0 vbench vbench a3 sky130_fd_sc_hd__buf_2

xdut clk a0 a1 a2 a3 cs we rdone rst_ok wr_en rd_en
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlr vdd 0 row_decoder

xlw0 wwl0 0 wwl_load
xlw1 wwl1 0 wwl_load
xlw2 wwl2 0 wwl_load
xlw3 wwl3 0 wwl_load
xlw4 wwl4 0 wwl_load
xlw5 wwl5 0 wwl_load
xlw6 wwl6 0 wwl_load
xlw7 wwl7 0 wwl_load
xlw8 wwl8 0 wwl_load
xlw9 wwl9 0 wwl_load
xlw10 wwl10 0 wwl_load
xlw11 wwl11 0 wwl_load
xlw12 wwl12 0 wwl_load
xlw13 wwl13 0 wwl_load
xlw14 wwl14 0 wwl_load
xlw15 wwl15 0 wwl_load
xlr0 rwl0 0 rwl_load
xlr1 rwl1 0 rwl_load
xlr2 rwl2 0 rwl_load
xlr3 rwl3 0 rwl_load
xlr4 rwl4 0 rwl_load
xlr5 rwl5 0 rwl_load
xlr6 rwl6 0 rwl_load
xlr7 rwl7 0 rwl_load
xlr8 rwl8 0 rwl_load
xlr9 rwl9 0 rwl_load
xlr10 rwl10 0 rwl_load
xlr11 rwl11 0 rwl_load
xlr12 rwl12 0 rwl_load
xlr13 rwl13 0 rwl_load
xlr14 rwl14 0 rwl_load
xlr15 rwl15 0 rwl_load
xlrr rwlr 0 rwl_load
xlen rd_en 0 vdd enable_load

* estimated wires outside the drawn array, as in the macro
xgw0 wwl0 0 decoder_gap_wire
xgw1 wwl1 0 decoder_gap_wire
xgw2 wwl2 0 decoder_gap_wire
xgw3 wwl3 0 decoder_gap_wire
xgw4 wwl4 0 decoder_gap_wire
xgw5 wwl5 0 decoder_gap_wire
xgw6 wwl6 0 decoder_gap_wire
xgw7 wwl7 0 decoder_gap_wire
xgw8 wwl8 0 decoder_gap_wire
xgw9 wwl9 0 decoder_gap_wire
xgw10 wwl10 0 decoder_gap_wire
xgw11 wwl11 0 decoder_gap_wire
xgw12 wwl12 0 decoder_gap_wire
xgw13 wwl13 0 decoder_gap_wire
xgw14 wwl14 0 decoder_gap_wire
xgw15 wwl15 0 decoder_gap_wire
xgr0 rwl0 0 decoder_gap_wire
xgr1 rwl1 0 decoder_gap_wire
xgr2 rwl2 0 decoder_gap_wire
xgr3 rwl3 0 decoder_gap_wire
xgr4 rwl4 0 decoder_gap_wire
xgr5 rwl5 0 decoder_gap_wire
xgr6 rwl6 0 decoder_gap_wire
xgr7 rwl7 0 decoder_gap_wire
xgr8 rwl8 0 decoder_gap_wire
xgr9 rwl9 0 decoder_gap_wire
xgr10 rwl10 0 decoder_gap_wire
xgr11 rwl11 0 decoder_gap_wire
xgr12 rwl12 0 decoder_gap_wire
xgr13 rwl13 0 decoder_gap_wire
xgr14 rwl14 0 decoder_gap_wire
xgr15 rwl15 0 decoder_gap_wire
xgrr rwlr 0 rwlr_run_wire

.save v(vref) v(clk) v(rwlr) v(rd_en) v(xdut.valid) v(xdut.valid_w)
+ v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
+ v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)

.control
tran 50p 700n

let vsup = v(vref)[0]
let half = vsup/2
let high = 0.9*vsup
let per = 20n

let glitch = 0
let glitch_ok = 1
let missing = 0
let missing_ok = 1
let lead = 1
let lead_ok = 1
let reads = 0
let rwl_delay = 0
let rwl_ok = 1
let wwl_delay = 0
let wwl_ok = 1
let enable_lead = 1
let enable_delay = 0
let enable_ok = 1

* cycle -1 is the idle start, writes fall on even cycles and reads on odd ones
let c = -1
foreach a -1 0 15 0 1 14 2 13 3 12 4 11 5 10 6 9 7 8 0 15 0 1 14 2 13 3 12 4 11 5 10 6 9 7 8
  let t1 = 8n + c*per
  let t2 = t1 + per
  if c lt 0
    let t1 = 0
    let t2 = 8n
  end
  let write = 1 - (c - 2*floor(c/2))

  * unaddressed lines
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let peak = -1
    meas tran peak max v(wwl$r) from=$&t1 to=$&t2 > /dev/null
    if peak lt -0.5
      let glitch_ok = 0
    end
    if (write eq 0) or ($r ne $a)
      if peak gt glitch
        let glitch = peak
      end
    end
    let peak = -1
    meas tran peak max v(rwl$r) from=$&t1 to=$&t2 > /dev/null
    if peak lt -0.5
      let glitch_ok = 0
    end
    if (write eq 1) or ($r ne $a)
      if peak gt glitch
        let glitch = peak
      end
    end
  end

  * addressed line
  if c ge 0
    if write eq 1
      set line = wwl$a
    else
      set line = rwl$a
    end
    let peak = -1
    meas tran peak max v($line) from=$&t1 to=$&t2 > /dev/null
    if peak lt -0.5
      let missing_ok = 0
    end
    if peak lt high
      let missing = missing + 1
    end
    let tclk = -1
    let tline = -1
    meas tran tclk when v(clk)=$&half rise=1 from=$&t1 to=$&t2 > /dev/null
    meas tran tline when v($line)=$&half rise=1 from=$&t1 to=$&t2 > /dev/null
    let delay = tline - tclk
    if write eq 1
      if (tclk lt t1) or (tline lt t1)
        let wwl_ok = 0
      else
        if delay gt wwl_delay
          let wwl_delay = delay
        end
      end
    else
      let trep = -1
      meas tran trep when v(rwlr)=$&half rise=1 from=$&t1 to=$&t2 > /dev/null
      if (tclk lt t1) or (tline lt t1)
        let rwl_ok = 0
      else
        if delay gt rwl_delay
          let rwl_delay = delay
        end
      end
      let tenable = -1
      let tvalid = -1
      meas tran tenable when v(rd_en)=$&half rise=1 from=$&t1 to=$&t2 > /dev/null
      meas tran tvalid when v(xdut.valid)=$&half rise=1 from=$&t1 to=$&t2 > /dev/null
      if (tenable lt t1) or (tvalid lt t1) or (tclk lt t1)
        let enable_ok = 0
      else
        if tvalid - tenable lt enable_lead
          let enable_lead = tvalid - tenable
        end
        if tenable - tclk gt enable_delay
          let enable_delay = tenable - tclk
        end
      end
      if (trep lt t1) or (tline lt t1)
        let lead_ok = 0
      else
        let reads = reads + 1
        if trep - tline lt lead
          let lead = trep - tline
        end
      end
    end
  end
  let c = c + 1
end

* reset in the last write's clock-high phase: every write word line low from 1.5 ns
* after rst_ok falls until CLK falls
let reset_peak = 0
let reset_ok = 1
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let peak = -1
  meas tran peak max v(wwl$r) from=692.5n to=699.9n > /dev/null
  if peak lt -0.5
    let reset_ok = 0
  end
  if peak gt reset_peak
    let reset_peak = peak
  end
end

* figures, each left out when one of its measures failed
if glitch_ok eq 1
  let glitch_mv = glitch*1000
  echo "glitch_max_mv = $&glitch_mv"
end
if (lead_ok eq 1) and (reads eq 17)
  let lead_ps = lead*1e12
  echo "rwl_lead_ps = $&lead_ps"
end
if rwl_ok eq 1
  let rwl_ns = rwl_delay*1e9
  echo "t_clk_rwl_ns = $&rwl_ns"
end
if wwl_ok eq 1
  let wwl_ns = wwl_delay*1e9
  echo "t_clk_wwl_ns = $&wwl_ns"
end
if enable_ok eq 1
  let enable_lead_ps = enable_lead*1e12
  let enable_ns = enable_delay*1e9
  echo "enable_lead_ps = $&enable_lead_ps"
  echo "t_clk_rd_en_ns = $&enable_ns"
end
if reset_ok eq 1
  let reset_mv = reset_peak*1000
  echo "reset_wwl_max_mv = $&reset_mv"
end
if missing_ok eq 1
  echo "wl_missing = $&missing"
end
.endc

.end
