* row decoder of sram16x16
* Every pfet_01v8 here is at least 0.25 um long. Which pFETs are off in standby depends on
* the level the clock stops at and on the last address, so none is left short.

* primitives
.subckt inv a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* passes when on is high
.subckt tgate a b on on_n vdd vss wn=0.42 wp=0.84
xn b on a vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp b on_n a vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* a next to the output, b next to vss
.subckt nand2 a b y vdd vss wn=0.84 wp=1.0
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* a next to the output, c next to vss
.subckt nand3 a b c y vdd vss wn=1.26 wp=1.0
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* a next to vdd, b next to the output
.subckt nor2 a b y vdd vss wn=0.42 wp=1.0
xpa n1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b n1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

* a next to vdd, c next to the output
.subckt nor3 a b c y vdd vss wn=0.42 wp=1.5
xpa n1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb n2 b n1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc y c n2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc y c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

* positive-edge flip-flop
* The slave keeper takes its input from the port hold, so the dummy flop can tie it
* to vss and clear its slave on every low clock phase.
.subckt flop_core d q qn ck ck_n hold fb vdd vss
xin d d_n vdd vss inv wn=0.42 wp=0.84
xt1 d_n m ck_n ck vdd vss tgate wn=0.42 wp=0.84
xm m mb vdd vss inv wn=0.84 wp=1.7
xmk mb mk vdd vss inv wn=0.42 wp=0.42
xt2 mk m ck ck_n vdd vss tgate wn=0.42 wp=0.42
xt3 mb s ck ck_n vdd vss tgate wn=0.84 wp=1.7
xs s qn vdd vss inv wn=1.0 wp=2.0
xsk qn fb vdd vss inv wn=0.42 wp=0.42
xt4 hold s ck_n ck vdd vss tgate wn=0.42 wp=0.42
xq qn q vdd vss inv wn=1.0 wp=2.0
.ends

.subckt address_flop d q qn ck ck_n vdd vss
x1 d q qn ck ck_n fb fb vdd vss flop_core
.ends

* read-enable flip-flop
* A NAND2 of cs and we_n stands in for the input inverter. clr clears the master while
* the clock is high and the slave while it is low, so q stays low after clr has fallen
* until the next rising edge.
.subckt read_flop cs we q ck ck_n clr vdd vss
xwe we we_n vdd vss inv wn=0.42 wp=0.84
xin cs we_n d_n vdd vss nand2 wn=0.84 wp=1.0
xt1 d_n m ck_n ck vdd vss tgate wn=0.42 wp=0.84
* two pFETs in series, so twice the master inverter's width; clr is static through the edge
xm clr m mb vdd vss nor2 wn=0.84 wp=3.4
xmk mb mk vdd vss inv wn=0.42 wp=0.42
xt2 mk m ck ck_n vdd vss tgate wn=0.42 wp=0.42
xt3 mb s ck ck_n vdd vss tgate wn=0.84 wp=1.7
xs s qn vdd vss inv wn=1.0 wp=2.0
xsk clr qn fb vdd vss nor2 wn=0.42 wp=0.84
xt4 fb s ck_n ck vdd vss tgate wn=0.42 wp=0.42
* rd_en: the enable NAND2, the precharge driver, the sae gate and the wire to the replica column
xq qn q vdd vss inv wn=2.0 wp=4.0
.ends

* read-enable flip-flop and its clear
* rdone ends the read and the controller's reset holds it off. A read whose clock-high phase
* ended before rdone loses its word lines when valid falls (pd_n rises), and cut_n then ends
* it as well, so that precharge returns before the next access. cut_n waits for CLK low, so
* a read's own start, while valid is still low, is never cut.
.subckt read_enable cs we rdone rst_ok pd_n rd_en ck ck_n vdd vss
xrdn rdone rdone_n vdd vss inv wn=0.84 wp=1.7
xcut rd_en pd_n ck_n cut_n vdd vss nand3 wn=1.26 wp=1.0
* three nFETs in series, so half as wide again as a two-input clear; its release paces the rdone recovery
xclr rdone_n rst_ok cut_n clr vdd vss nand3 wn=1.5 wp=2.0
xfr cs we rd_en ck ck_n clr vdd vss read_flop
.ends

* write delay
* Half-micrometre channels make each stage slow, so the write word line trails the dummy
* row by 1.6 ns at ss, -40 C, 1.35 V and the controller's data registers, clocked through
* its own clock tree, settle first.
.subckt write_delay a y vdd vss
xn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 y mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* q is low while the clock is low and rises one clock-to-q after each rising edge
.subckt dummy_flop q ck ck_n vdd vss
x1 vdd q qn ck ck_n vss fb vdd vss flop_core
* qn load of a real flop
xl1 qn vdd y1 vdd vss nand2 wn=0.84 wp=1.0
xl2 qn vdd y2 vdd vss nand2 wn=0.84 wp=1.0
.ends

* word-line drivers
.subckt wwl_driver in wl vdd vss
x1 in mid vdd vss inv wn=1.0 wp=1.5
x2 mid wl vdd vss inv wn=3.0 wp=8.0
.ends

.subckt rwl_driver in wl vdd vss
x1 in mid vdd vss inv wn=0.7 wp=1.0
x2 mid wl vdd vss inv wn=2.0 wp=5.0
.ends

* one row
* The enable sits next to the output of each NOR3 because it switches last.
.subckt row pa_n pb_n wen_n ren_n wwl rwl vdd vss
xws pa_n pb_n wen_n wsel vdd vss nor3 wn=0.42 wp=1.5
xwd wsel wwl vdd vss wwl_driver
xrs pa_n pb_n ren_n rsel vdd vss nor3 wn=0.42 wp=1.5
xrd rsel rwl vdd vss rwl_driver
.ends

* estimated metal 2 along the decoder's height until it is drawn: 16 row pitches of 3.26 um
* (52 um) at about 0.19 fF/um with both neighbours at minimum space
.subckt row_span_wire line vss
c1 line vss 10f
.ends

.subckt row_decoder clk a0 a1 a2 a3 cs we rdone rst_ok wr_en rd_en
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlr vdd vss

* clock buffer
xck1 clk ck_n vdd vss inv wn=1.5 wp=3.0
xck2 ck_n ck vdd vss inv wn=1.5 wp=3.0
xwck ck vss row_span_wire
xwck_n ck_n vss row_span_wire

* address flip-flops
xf0 a0 q0 q0_n ck ck_n vdd vss address_flop
xf1 a1 q1 q1_n ck ck_n vdd vss address_flop
xf2 a2 q2 q2_n ck ck_n vdd vss address_flop
xf3 a3 q3 q3_n ck ck_n vdd vss address_flop

* read enable
xre cs we rdone rst_ok pd_n rd_en ck ck_n vdd vss read_enable

* predecoders
xpa0 q1_n q0_n pa_n0 vdd vss nand2 wn=0.84 wp=1.0
xpa1 q1_n q0 pa_n1 vdd vss nand2 wn=0.84 wp=1.0
xpa2 q1 q0_n pa_n2 vdd vss nand2 wn=0.84 wp=1.0
xpa3 q1 q0 pa_n3 vdd vss nand2 wn=0.84 wp=1.0
xpb0 q3_n q2_n pb_n0 vdd vss nand2 wn=0.84 wp=1.0
xpb1 q3_n q2 pb_n1 vdd vss nand2 wn=0.84 wp=1.0
xpb2 q3 q2_n pb_n2 vdd vss nand2 wn=0.84 wp=1.0
xpb3 q3 q2 pb_n3 vdd vss nand2 wn=0.84 wp=1.0

* predecode lines, each the full height so that every row taps the same length
xwpa0 pa_n0 vss row_span_wire
xwpa1 pa_n1 vss row_span_wire
xwpa2 pa_n2 vss row_span_wire
xwpa3 pa_n3 vss row_span_wire
xwpb0 pb_n0 vss row_span_wire
xwpb1 pb_n1 vss row_span_wire
xwpb2 pb_n2 vss row_span_wire
xwpb3 pb_n3 vss row_span_wire

* dummy row
* The dummy flop drives the bottom input of its NAND2, the slower of the two.
xfd dq ck ck_n vdd vss dummy_flop
xdl dq vdd dl vdd vss nand2 wn=0.84 wp=1.0
xpd vdd dq pd_n vdd vss nand2 wn=0.84 wp=1.0
xdn1 vdd pd_n vdd dn1 vdd vss nor3 wn=0.42 wp=1.5
xdn2 vdd pd_n vdd dn2 vdd vss nor3 wn=0.42 wp=1.5
xdn3 vdd pd_n vdd dn3 vdd vss nor3 wn=0.42 wp=1.5
xdn4 vdd pd_n vdd dn4 vdd vss nor3 wn=0.42 wp=1.5
xdn5 vdd pd_n vdd dn5 vdd vss nor3 wn=0.42 wp=1.5
xdn6 vdd pd_n vdd dn6 vdd vss nor3 wn=0.42 wp=1.5
xdn7 vdd pd_n vdd dn7 vdd vss nor3 wn=0.42 wp=1.5
xvalid pd_n valid vdd vss inv wn=1.0 wp=2.0
* The dummy row's gates sit together, but its predecode line gets a real line's wire, so that
* valid is no earlier than the slowest row select.
xwpd pd_n vss row_span_wire

* word-line enables
xwd valid valid_w vdd vss write_delay
* rst_ok ends a write at once when RST_N falls in the clock-high phase, where the
* controller's write latch is closed; three nFETs in series, so half as wide again
xwen valid_w wr_en rst_ok wen_n vdd vss nand3 wn=4.5 wp=3.0
xren valid rd_en ren_n vdd vss nand2 wn=3.0 wp=3.0
xwwen wen_n vss row_span_wire
xwren ren_n vss row_span_wire

* replica read word line
* ren_n enters the dummy NOR3 next to vdd, its slowest input, so RWLR never leads
* the addressed RWL.
xrs ren_n pd_n vss rsel vdd vss nor3 wn=0.42 wp=1.5
xrd rsel rwlr vdd vss rwl_driver

* rows
xr0 pa_n0 pb_n0 wen_n ren_n wwl0 rwl0 vdd vss row
xr1 pa_n1 pb_n0 wen_n ren_n wwl1 rwl1 vdd vss row
xr2 pa_n2 pb_n0 wen_n ren_n wwl2 rwl2 vdd vss row
xr3 pa_n3 pb_n0 wen_n ren_n wwl3 rwl3 vdd vss row
xr4 pa_n0 pb_n1 wen_n ren_n wwl4 rwl4 vdd vss row
xr5 pa_n1 pb_n1 wen_n ren_n wwl5 rwl5 vdd vss row
xr6 pa_n2 pb_n1 wen_n ren_n wwl6 rwl6 vdd vss row
xr7 pa_n3 pb_n1 wen_n ren_n wwl7 rwl7 vdd vss row
xr8 pa_n0 pb_n2 wen_n ren_n wwl8 rwl8 vdd vss row
xr9 pa_n1 pb_n2 wen_n ren_n wwl9 rwl9 vdd vss row
xr10 pa_n2 pb_n2 wen_n ren_n wwl10 rwl10 vdd vss row
xr11 pa_n3 pb_n2 wen_n ren_n wwl11 rwl11 vdd vss row
xr12 pa_n0 pb_n3 wen_n ren_n wwl12 rwl12 vdd vss row
xr13 pa_n1 pb_n3 wen_n ren_n wwl13 rwl13 vdd vss row
xr14 pa_n2 pb_n3 wen_n ren_n wwl14 rwl14 vdd vss row
xr15 pa_n3 pb_n3 wen_n ren_n wwl15 rwl15 vdd vss row
.ends
