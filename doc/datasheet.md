# sram16x16 datasheet

sram16x16 is a synchronous static RAM hard macro of 16 words by 16 bits with one read/write port, on SKY130. It runs from one supply of 1.35 V to 1.98 V over -40 C to 125 C. Every access starts on the rising edge of CLK, and a read completes by itself, timed by a replica bitline, so the access time follows supply, temperature and process corner without trim.

Each bit is a read-decoupled 10T cell. The 6T core holds the data and is written through wide differential access devices. A separate 4T buffer reads one storage node onto a single-ended read bitline, so a read never disturbs the cell and the read margin equals the hold margin.

## Block diagram

```
 CLK  A[3:0] CS WE          RST_N D[15:0]
  |     |     |                |
  |  +--v-----v-----------------+            +-------------------------------+
  +->| row_decoder              | WWL[15:0]  | sram_array                    |
  |  | clock buffer, address    |----------->| 16 x 16 bitcells              |
  |  | and read-enable flip-    | RWL[15:0]  | + replica column (RRBL)       |
  |  | flops, predecode, rows,  |----------->|                               |
  |  | dummy row, write delay,  | RWLR       +--+---------------+----------+-+
  |  | WL and RWLR drivers      |               |WBL/WBLB[15:0] |RBL       |RRBL
  |  +---^-------^---------^----+               |               |          |
  |      |wr_en  |rst_ok   |rdone               |               |          |
  |  +---+-------+----+    |                 +--v-----------+ +-v------+ +-v-------------+
  +->| sram_ctrl      |-din_q, wde---------->| write_driver | |read_col| | replica_sense |
     | (SV, hd cells) |    |                 | x16          | | x16    | | precharge,    |
     | CS/WE/D regs,  |    |                 +--------------+ |        | | keeper, inv,  |
     | reset sync,    |    |  rd_en, RWLR -> precharge_driver -pre_n-> | | sae buffer    |
     | clock gates    |    |                                  | latch<-+-+ sae, saeb     |
     +----------------+    |                                  +---+----+ +-------+-------+
                           +--------------------------------------|--------------+ rdone
                                                                  v Q[15:0]
```

The row decoder holds the address flip-flops, the read-enable flip-flop, a dummy row that times the word-line enables, a write delay, and the drivers of the write word lines (WWL), the read word lines (RWL) and the replica read word line (RWLR). The controller, sram_ctrl, holds the write command and data registers, the reset synchroniser and the write enable. It is placed and routed on sky130_fd_sc_hd cells by the kit's stock OpenROAD flow, and every figure below that includes it comes from that routed netlist with its wire capacitance. One clkbuf_4 drives its clock, and the data register is clocked only in write cycles, through the kit's integrated clock gate (dlclkp_4). Each of the 16 columns has a write driver and a read column (precharge, keeper, skewed sense inverter, latch and output inverter). The replica column discharges its bitline (RRBL) through four strapped cells into a 162 fF MIM capacitor, and replica_sense turns its fall into rdone and the sense enable (sae).

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | clock; every access starts on its rising edge |
| CS | input | chip select, active high, sampled on CLK rising |
| WE | input | write enable: 1 writes, 0 reads; sampled with CS |
| A[3:0] | input | word address, sampled on CLK rising |
| D[15:0] | input | write data, sampled on CLK rising |
| Q[15:0] | output | read data; holds the last word read until the next read completes |
| RST_N | input | reset, active low; asserted asynchronously, released through a two-flop synchroniser on CLK |
| VDD | supply | 1.35 V to 1.98 V |
| VSS | supply | ground |

The SPICE view is the subcircuit `sram16x16 CLK CS WE RST_N A0 A1 A2 A3 D0 .. D15 Q0 .. Q15 VDD VSS` in spice/sram16x16.sp. The behavioural view is the module `sram16x16_model` in rtl/sram16x16_model.sv, with the same pins as vectors and without the supplies.

## Operation

| RST_N | CS | WE | At CLK rising | Q |
|---|---|---|---|---|
| 0 | x | x | nothing; precharge on, every word line off, write drivers idle | held |
| 1 | 0 | x | nothing | held |
| 1 | 1 | 0 | read of word A | word A, one access time after CLK rising |
| 1 | 1 | 1 | write of D into word A | held |

**Read.** A and the command are captured on CLK rising. Precharge is released, the dummy row starts the addressed RWL and RWLR, and every cell that stores 0 discharges its read bitline. When the replica bitline has fallen past the replica inverter's trip point, rdone rises, sae opens the 16 output latches, and Q takes the word. rdone then ends the read enable, the word line falls and precharge resumes. The word-line enables follow CLK through the dummy row, so they outlast CLK high by about a gate chain. CLK must stay high for at least the minimum clock high of a read (below). A read cut shorter returns no word, Q keeps the previous word without any error, and the decoder ends the read with its word lines, so the next access is unaffected.

**Write.** A and D are captured on CLK rising, and the write drivers drive the write bitlines before any word line rises. The addressed WWL rises a write delay after the dummy row, stays high for the rest of the CLK-high phase and falls with CLK. The write bitlines are held until the next CLK rising edge, so they never release while WWL is high. A write leaves Q unchanged.

**Deselect.** With CS low at CLK rising no node of the array moves, Q holds its word, and the macro draws only leakage when CLK stops.

**Reset.** RST_N low forces precharge on, every word line off, the write drivers idle and the enables low, at once and without CLK. The stored words are kept. A word being written when RST_N falls in the write's clock-high phase keeps its old value or takes the new one (Reset, below). After RST_N rises, two CLK rising edges pass through the synchroniser, and the command is first sampled on the third. Q is not reset: it is undefined until the first read after power-up.

**Unknown inputs.** In the model, an unknown level on any input at a sampled CLK edge makes the affected words and Q unknown.

```
            ____      ____      ____
 CLK   ____|    |____|    |____|    |____
 CS    ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________
 WE    ____/‾‾‾‾‾‾‾‾‾\___________________
 A     ====X  A1     X  A1     X=========
 D     ====X  D1     X===================
           :  write  :  read   :
 WWL   _____/‾‾‾\________________________
 RWL   _______________/‾‾\_______________
 Q     =========================X  D1 ===
                     |<-tACC--->|
```

## Timing

All times are from CLK rising at half supply. The access time tACC is to Q at half supply, with each Q loaded by a sky130_fd_sc_hd__inv_2 and 5 fF, and is the slowest Q edge of the 64-cycle march (checkerboard, each row read and rewritten with its inverse, the inverse read back from row 15 down).

### Access time

tACC in ns, extracted array, from the 15 marches of `make access-table` (doc/access_time.csv) and, at 1.8 V, from the CI run on a3f8ba3. The 15 marches ran on the netlists of 1d7cf86 and the CI run on those of a3f8ba3, both before the decoder's own wires and RWLR's run, which CI's marches on the present netlists show to add about 0.23 ns at ss, -40 C, 1.62 V (4.04 ns) and 0.43 ns at 1.35 V (8.19 ns). The table therefore reads short of the macro as released. The marches of `make access-table` also simulated the controller as synthesised, which read up to 160 ps later than the routed controller of a3f8ba3 (Sources of the figures). The specification's limits are 5 ns at 1.62 V and 12 ns at 1.35 V at ss, -40 C.

| Corner | 1.35 V | 1.62 V | 1.8 V | 1.98 V |
|---|---|---|---|---|
| tt, 27 C | 5.15 | 3.06 | 2.40 | 2.05 |
| ss, -40 C | 7.76 | 3.81 |  | 2.33 |
| ff, 125 C | 3.65 | 2.49 |  | 1.82 |
| sf, -40 C | 6.79 | 3.13 |  | 1.92 |
| fs, 125 C | 4.95 | 3.21 |  | 2.29 |

![access time against supply](access_time.png)

### Clock

A read needs CLK high until its replica has fired. The word-line enables fall about a gate chain after CLK, so a read completes within a CLK high well below its CLK-to-sae time, but a read whose word lines fall before rdone returns no word and Q keeps the previous word. The decoder then ends that read as its word lines fall, so precharge returns during CLK low and the next access is right. A write needs CLK high until the addressed cells have flipped. CLK low must be long enough for the controller's write latch to pass the next command, for a written row's word line to fall before the next write's data arrive, and for the write-driver enable (wde, which falls on the next CLK rising edge) to stay up until the word line has fallen, within the 300 ps for which the write-end bench holds the written bits. After sae the replica bitline is precharged again, and rdone must have fallen at least the rdone recovery time (below, under Setup and hold) before the next CLK rising edge, because it holds the decoder's read-enable flip-flop clear. A read on an edge inside that time starts late or gets no word line at all, and then Q keeps the previous word. The minimum clock high is the larger of the read's and the write's figure, and the minimum cycle after a read is the CLK-to-rdone-falling time plus the rdone recovery.

The three minimum clock times are bisections of CLK high or CLK low on block benches with the routed controller, the row decoder, the precharge driver and the replica column, with the array's drawn wire loads (schematic), measured at the CLK pin after the bench's clock buffer. The read's and the low searches (`make clock-limits`, scripts/clock_limits_search.py, doc/clock_high_read.csv and doc/clock_low.csv) hold all 16 write drivers and read columns, rows 0 and 15 and the rest of column 0. A read passes when every Q holds the addressed word at the next CLK rising edge, after a read of the complement word. A CLK low passes when a chain of eight accesses with that CLK low after each of the first seven (read then read once, and read then write, write then read and write then write twice each) returns every word and leaves every row with its word, and when wde falls no more than 300 ps before the word line of every write that a read follows. The read search closes to about 55 ps and the low search to about 40 ps. The read search also counts reads that come back wrong after a failed test read, and found none at any point. The minimum clock high of a write is the same kind of bisection on the controller, the row decoder and one row of cells with their write drivers (`make timing-table`, doc/clock_high.csv, scripts/clock_high_search.py); a write passes when every cell of the row has flipped before CLK falls at the pin and still holds 3 ns later.

CLK to rdone falling is the latest over the 32 reads of each march of `make access-table` (doc/clock_times.csv, extracted array, written by scripts/clock_table.py), and the rdone recovery is from the timing table below. The marches were taken at 50 MHz, not searched by shortening the clock, on the netlists of 1d7cf86, before the decoder's own wires, RWLR's run and the corrected column bus. CI's marches on the present netlists give later access times than these marches (Access time).

| Corner | Supply | Minimum CLK high of a read (ns) | Minimum CLK high of a write (ns) | Minimum CLK low (ns) | CLK to rdone falling (ns) | rdone recovery (ns) | Minimum cycle after a read (ns) |
|---|---|---|---|---|---|---|---|
| tt, 27 C | 1.35 V | 1.52 | 3.97 | 0.79 | 8.45 | 0.74 | 9.20 |
| tt, 27 C | 1.62 V | 1.00 | 2.23 | 0.42 | 5.03 | 0.46 | 5.49 |
| tt, 27 C | 1.98 V | 0.72 | 1.45 | 0.28 | 3.38 | 0.31 | 3.69 |
| ss, -40 C | 1.35 V | 2.20 | 5.77 | 1.43 | 13.24 | 1.08 | 14.32 |
| ss, -40 C | 1.62 V | 1.24 | 2.62 | 0.53 | 6.44 | 0.51 | 6.95 |
| ss, -40 C | 1.98 V | 0.84 | 1.56 | 0.31 | 3.90 | 0.33 | 4.23 |
| ff, 125 C | 1.35 V | 1.17 | 2.91 | 0.52 | 5.90 | 0.54 | 6.44 |
| ff, 125 C | 1.62 V | 0.83 | 1.97 | 0.35 | 4.06 | 0.39 | 4.44 |
| ff, 125 C | 1.98 V | 0.61 | 1.40 | 0.29 | 2.99 | 0.28 | 3.26 |
| sf, -40 C | 1.35 V | 1.05 | 6.00 | 1.49 | 11.86 | 1.23 | 13.08 |
| sf, -40 C | 1.62 V | 0.81 | 2.47 | 0.53 | 5.44 | 0.51 | 5.96 |
| sf, -40 C | 1.98 V | 0.57 | 1.41 | 0.31 | 3.30 | 0.33 | 3.63 |
| fs, 125 C | 1.35 V | 2.08 | 3.36 | 0.57 | 7.66 | 0.62 | 8.29 |
| fs, 125 C | 1.62 V | 1.31 | 2.22 | 0.40 | 5.07 | 0.43 | 5.49 |
| fs, 125 C | 1.98 V | 0.92 | 1.59 | 0.26 | 3.64 | 0.31 | 3.94 |

At 50 MHz with a 50 % duty cycle the clock is high and low for 10 ns each, which covers every minimum clock high (at most 6.00 ns, a write at sf, -40 C, 1.35 V) and every minimum clock low (at most 1.49 ns, at the same point), and the slowest cycle after a read, 14.32 ns at ss, -40 C, 1.35 V, fits the 20 ns period.

![minimum clock high of a read and of a write, and minimum clock low](clock_limits.png)

### Setup and hold

Setup and hold of the sampled inputs and the recovery and removal of RST_N, in ns against CLK rising at the pins, from `make timing-table` on the routed controller (doc/timing.csv, written by scripts/timing_search.py through benches/datasheet.toml). Each figure is a bisection, to 14 ps, of a block bench with real edges: the row decoder's own address flip-flops for A, its read-enable flip-flop for CS and WE on reads and for rdone, and the routed controller, simulated from the kit's cell netlists with its wire capacitance, for CS, WE and D on writes and for RST_N, schematic with estimated wires. The rdone recovery is the latest that the replica's rdone may fall before CLK rises, through the replica's bus buffer and 93 um of bus, for a read on that edge to start on time. A setup or recovery passes when every output that must change crosses half supply within 110 % of its delay with a wide margin and never crosses back, and every other output stays put. A hold or removal passes when the old value is kept. A negative setup allows the input to arrive that much after CLK rises, a negative hold allows it to change that much before, and a negative recovery allows RST_N to rise that much after CLK rises. Hold figures moved by up to 55 ps between repeated runs of an earlier netlist, so quote them with that guard.

| Corner | Supply | A setup | A hold | CS setup | CS hold | WE setup | WE hold | D setup | D hold | RST_N recovery | RST_N removal | rdone recovery |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 1.35 V | 0.29 | -0.01 | 0.50 | -0.06 | 0.59 | -0.07 | -0.47 | 0.57 | -0.40 | 0.54 | 0.74 |
| tt, 27 C | 1.62 V | 0.14 | -0.00 | 0.30 | -0.03 | 0.31 | -0.03 | -0.30 | 0.35 | -0.27 | 0.33 | 0.46 |
| tt, 27 C | 1.98 V | 0.10 | -0.01 | 0.20 | -0.02 | 0.21 | -0.02 | -0.21 | 0.25 | -0.18 | 0.23 | 0.31 |
| ss, -40 C | 1.35 V | 0.64 | -0.05 | 1.07 | -0.10 | 1.08 | -0.17 | -0.74 | 0.98 | -0.66 | 1.01 | 1.08 |
| ss, -40 C | 1.62 V | 0.25 | -0.03 | 0.43 | -0.05 | 0.42 | -0.06 | -0.38 | 0.45 | -0.36 | 0.45 | 0.51 |
| ss, -40 C | 1.98 V | 0.12 | -0.01 | 0.26 | -0.03 | 0.27 | -0.03 | -0.24 | 0.29 | -0.22 | 0.27 | 0.33 |
| ff, 125 C | 1.35 V | 0.18 | -0.00 | 0.33 | -0.04 | 0.38 | -0.04 | -0.36 | 0.42 | -0.30 | 0.36 | 0.54 |
| ff, 125 C | 1.62 V | 0.11 | 0.01 | 0.23 | -0.02 | 0.25 | -0.02 | -0.27 | 0.32 | -0.21 | 0.27 | 0.39 |
| ff, 125 C | 1.98 V | 0.08 | -0.01 | 0.17 | -0.01 | 0.17 | -0.01 | -0.21 | 0.24 | -0.17 | 0.20 | 0.28 |
| sf, -40 C | 1.35 V | 0.62 | -0.03 | 1.12 | -0.08 | 1.17 | -0.10 | -0.46 | 0.88 | -0.49 | 0.94 | 1.23 |
| sf, -40 C | 1.62 V | 0.22 | -0.02 | 0.42 | -0.04 | 0.45 | -0.03 | -0.26 | 0.41 | -0.24 | 0.42 | 0.51 |
| sf, -40 C | 1.98 V | 0.09 | -0.01 | 0.24 | -0.02 | 0.24 | -0.01 | -0.18 | 0.25 | -0.19 | 0.23 | 0.33 |
| fs, 125 C | 1.35 V | 0.27 | 0.02 | 0.37 | -0.00 | 0.49 | -0.00 | -0.50 | 0.59 | -0.40 | 0.48 | 0.62 |
| fs, 125 C | 1.62 V | 0.17 | 0.02 | 0.25 | -0.01 | 0.30 | -0.02 | -0.33 | 0.39 | -0.27 | 0.32 | 0.43 |
| fs, 125 C | 1.98 V | 0.12 | 0.00 | 0.18 | -0.01 | 0.21 | -0.01 | -0.24 | 0.28 | -0.20 | 0.24 | 0.31 |

D is taken by the data flip-flops on the gated data clock, which reaches them through the clock buffer and the kit's integrated clock gate, so D's setup is negative and its hold positive. The controller's flow is constrained with the macro's hold of 0.7 ns on CS and WE and 2.2 ns on D, at its slow and fast Liberty corners, and these are the holds that a design using the macro must meet.

The table's holds of CS, WE and D failed on the whole macro, with the controller's cells from their extracted layouts. At ss, -40 C, 1.35 V a write was lost with WE falling 115 ps and CS 43 ps before CLK (the table's holds plus the 55 ps guard), and D changing 1.11 ns to 1.15 ns after CLK was written with its new level, against the table's 0.98 ns. The window benches, which hold every input only inside its window of the table plus the guard (rows window_bits_ss_cold and window_bits_ff_hot), lose the write at ss, -40 C, 1.35 V and the read of the written row at ff, 125 C, 1.98 V. The table is a bisection on block benches whose controller cells are the kit's bare netlists, and it is to be measured again. Design to the holds of 0.7 ns on CS and WE and 2.2 ns on D, which held on the whole macro at that corner and, for D, at ff, 125 C, 1.98 V. The behavioural model's hold checks take the table's figures, so they are looser than these holds and accept both failing cases. CS and WE set up against the clock gate's enable and the write command register, at most 1.17 ns (WE at sf, -40 C, 1.35 V). The CLK low that the write latch needs to pass the next command is part of the minimum CLK low of the clock table.

![setup, hold and minimum clock high](timing.png)

### Reset

RST_N low takes effect without CLK. RST_N must rise at least the removal time after a CLK rising edge, or at least the recovery time before one, so that the synchroniser's first flip-flop sees it on a known edge. Releasing it inside that window is safe but may delay the first access by one cycle. The first command is sampled on the third CLK rising edge after the release, and commands on the first two edges are ignored.

RST_N may fall at any time. It cuts the write enable directly, so the write word line falls before the write data and the write-driver enable are cleared, and a word being written keeps its old value or takes the new one. No other word changes. The reset_write bench checks this with RST_N falling at six points of the clock-high phase at ff, 125 C, 1.98 V, sf, -40 C, 1.35 V and fs, 125 C, 1.98 V. RST_N must stay low across at least one CLK low phase, so that the write latch is cleared before RST_N rises.

## Supply current

| Figure | Condition | Value | Source and run |
|---|---|---|---|
| supply current, reads and writes alternating over rows 0 to 15, one a cycle: even rows read and odd rows rewritten with their inverse, so every address bit, data input and output switches | 50 MHz, tt, 27 C, 1.8 V | 171.4 uA, not met (limit 150 uA): row decoder 44.2, controller 41.0, array 4.4, write drivers 34.7, read columns with replica sense and precharge driver 47.2 | extracted array, the controller's kit cells from their extracted layouts, each block on its own supply; `signoff sim signoff/sram.toml power --corner tt` (rows supply_current and supply_current_every_row) |
| standby current, CS low, CLK stopped, data held | ff, 125 C, 1.98 V | 0.33 uA (limit 20 uA) | extracted array, CI (row standby_current) |

The supply current misses the specification's 150 uA on this pattern, and signoff/pending lists it. The controller draws about 15 uA more with its cells' junctions and internal wiring than with the kit's bare cell netlists.

Standby current at 125 C and 1.98 V at every corner, extracted array, from CI (row standby_current_stretch, whose stretch limit is 5 uA):

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| standby (uA) | 0.102 | 0.054 | 0.330 | 0.194 | 0.242 |

An earlier routed controller read 4.27 uA at ss, 125 C, 1.98 V. Its hold-repair delay cell (dlygate4sd3_1) holds a pFET geometry whose ss model has a threshold near zero, an artefact of the model, and the flow no longer uses that cell (doc/design_notes.md, "Delay cell leakage at the slow corner").

Standby current at 1.98 V against temperature, extracted array, from the runs of `make standby-temperature` (doc/standby_temperature.csv, benches/standby_settled.sp), on the netlists of 1d7cf86:

| Corner | -40 C | 27 C | 85 C | 125 C |
|---|---|---|---|---|
| tt | 0.0080 uA | 0.0083 uA | 0.0181 uA | 0.101 uA |
| ff | 0.0076 uA | 0.0094 uA | 0.055 uA | 0.331 uA |

The bench gives a figure only when two successive averaging windows agree within 5 %. Below 100 nA the current still drifts for microseconds after CLK stops, so this deck averages from 20 us to 30 us and from 30 us to 50 us, where CI's standby bench, at 125 C, averages from 200 ns to 500 ns. Below 27 C the current levels off at about 8 nA.

![standby current against temperature](standby_temperature.png)

Leakage is set by the pFETs. Every pFET that is off in standby has a length of 0.25 um or more.

## Cell stability

Read static noise margin (butterfly, read condition: RWL high, read bitline precharged, WWL low, write bitlines at VDD) and write margin (the highest write-bitline level, swept down from VDD with the other bitline at VDD and WWL high, at which the cell flips), at 1.35 V, each over 30 fixed-seed mismatch samples of the schematic, from CI. The limits are 250 mV and 300 mV at mean minus 3 sigma.

| Corner | Read SNM mean (mV) | sigma (mV) | mean minus 3 sigma (mV) | Write margin mean (mV) | sigma (mV) | mean minus 3 sigma (mV) |
|---|---|---|---|---|---|---|
| tt, 27 C | 503.5 | 9.9 | 473.9 | 494.6 | 20.9 | 431.8 |
| ss, -40 C | 512.7 | 10.5 | 481.2 | 426.8 | 20.2 | 366.3 |
| ff, 125 C | 501.8 | 9.9 | 472.0 | 548.9 | 21.9 | 483.2 |
| sf, -40 C | 427.1 | 10.2 | 396.7 | 537.8 | 20.6 | 476.1 |
| fs, 125 C | 560.2 | 8.7 | 534.0 | 440.4 | 21.4 | 376.3 |

Because the read current never passes through the storage nodes, the read and hold butterflies are the same curve. The curves below are the nominal cell at tt, 27 C, 1.35 V (`make cell-curves`, schematic), with a read SNM of 510 mV, and the spread of the 30 samples at ss, -40 C, 1.35 V, the corner of the thinnest write margin.

![butterfly curves](butterfly_tt.png)

![write-margin sweep](write_margin_tt.png)

![read SNM over 30 samples](read_snm_samples_ss_cold.png)

![write margin over 30 samples](write_margin_samples_ss_cold.png)

## Area and layout

| Figure | Value |
|---|---|
| bit cell | 5.48 um by 3.26 um, 17.9 um^2 |
| array with replica column and dummy row (17 by 17 tiles) | 93.56 um by 56.07 um, 5,246 um^2 |
| extracted wiring capacitance of the array | 2,037 fF |

Only the array is drawn. The decoder, the columns, the replica sense and the controller are schematics with estimated wire loads, and have no area figure yet.

![drawn array](layout_array.png)

## Behavioural model

rtl/sram16x16_model.sv is a real-number SystemVerilog model of the macro with the same pins, for logic simulation in Icarus (`iverilog -g2012`). It contains the controller's own RTL and models the address and read-enable flip-flops, the 16 words and the read chain. The access time is

    t_access = t_clk_rwl + C_rrbl * (VDD - V_trip_replica) / I_replica + t_sae + t_latch_out

where t_clk_rwl is CLK to the addressed read word line, the middle term is the fall of the replica bitline to the replica inverter's trip point, t_sae is rdone to sae and t_latch_out is sae to Q. A write stores D when its word line rises, t_clk_wwl after CLK, and is lost if CLK falls first. rdone clears the read enable t_read_end after it rises, and holds it clear until t_read_end after it falls, so the model drops a read whose edge comes earlier. The macro needs the rdone recovery of the timing table on top of that. The parameters are read from the file named by the plusarg `+model_params=FILE`, one name and value a line, and a missing or unknown name stops the simulation. scripts/sram16x16_model_tt.params holds the set for tt, 27 C, 1.8 V, and scripts/sram16x16_model_ss_cold_1v35.params and scripts/sram16x16_model_sf_cold_1v35.params the sets for ss and sf at -40 C and 1.35 V, fitted by the model_fit bench at those points.

The model checks the datasheet's timing limits at its own corner and supply, read from the same file:

| Check | Limit in the model | Source |
|---|---|---|
| minimum CLK high of a read | CLK to sae, t_clk_rwl + C_rrbl (VDD - V_trip_replica) / I_replica + t_sae | the model's own parameters, or doc/clock_high_read.csv where that table exists |
| minimum CLK high of a write | the table's figure, or t_clk_wwl if that is longer | doc/clock_high.csv |
| minimum CLK low before an access | the table's figure | doc/clock_low.csv where that table exists; without it CLK low is not checked, and the model says so when it starts |
| minimum cycle after a read | CLK to rdone falling, t_clk_rwl + C_rrbl (VDD - V_trip_replica) / I_replica + t_read_end + t_rdone_reset, plus the rdone recovery or t_read_end, whichever is longer | the model's own parameters and doc/timing.csv |
| setup and hold of A, CS, WE and D | the table's figures | doc/timing.csv |
| recovery and removal of RST_N | the table's figures, on RST_N rising | doc/timing.csv |

scripts/model_limits.py writes these figures into a parameter file for one corner, temperature and supply. At a supply between two of the tables' supplies each figure is the larger of its two neighbours, taken figure by figure, so at 1.8 V it is the larger of the 1.62 V and 1.98 V figures. No figure is interpolated. A corner, temperature or supply outside the tables, a missing column or a missing timing or clock-high table stops the script, and of several mismatch samples at one point the largest figure is taken. The model bench runs it on the parameters that it fits. `make model-limits` rewrites the three committed files after a table changes, and a test fails while any of them differs from the tables.

The model's read-enable flip-flop is held clear until t_read_end after rdone falls, and its write word line rises t_clk_wwl after CLK, so its cycle after a read and its CLK high of a write never go below its own delays, and no access is dropped without a message. A check applies where the macro takes the input: CS at every edge once reset is released, A and WE when CS is high, D in a write, and the clock limits to accesses. The first two edges after RST_N rises take no command, so their CLK pulses are not checked. An input change inside the window from its setup before CLK rising to its hold after it breaks the figure whose end of the window is nearer, so a negative hold can be broken before CLK rises.

When a limit is broken, the model prints one line that names the figure, the pin and both times, for example

    sram16x16_model: setup of A violated at 2527.039 ns: 0.168 ns against 0.213 ns

and drives Q unknown at once, and a read in progress returns X. A write that may have been taken leaves its word unknown, and every word if A moved. A release of RST_N inside its window also makes unknown the command on the second edge after it, which the macro may or may not take. The model samples every input at CLK rising, so an input that changes between the edge and a window that lies wholly after it (D, whose setup is negative) or wholly before it (A, CS and WE, whose holds are negative) is taken at its level at the edge, while the macro may take the other level.

The model bench (`signoff sim signoff/sram.toml model --corner CORNER`, and CI at every corner) simulates the decoder with its read-enable flip-flop, the controller and the precharge release, and the replica column with one data column, its latch and its output, at the corner, fits the parameters, runs the model in Icarus, and compares it with two reads of the whole macro with the extracted array (both Q directions). Each corner runs at its own supply.

Both the model and the macro run read with 8 ns of CLK high and a 16 ns cycle, and CS and A change at CLK falling, which meets every corner's limits at 1.35 V (CLK to sae of 6.89 ns and a minimum cycle after a read of 14.40 ns at ss, -40 C). The bench fails if the model reports a broken limit. Two short CLK pulses before the reads release the reset synchroniser and take no command.

| Corner | Model access (ns) | Transistor access (ns) | Difference |
|---|---|---|---|
| tt, 27 C, 1.8 V | 2.266 | 2.394 | 5.3 % |
| ss, -40 C, 1.62 V | 3.577 | 3.745 | 4.5 % |
| ff, 125 C, 1.98 V | 1.734 | 1.795 | 3.4 % |
| sf, -40 C, 1.35 V | 6.246 | 6.616 | 5.6 % |
| fs, 125 C, 1.98 V | 2.145 | 2.257 | 5.0 % |

Every row is from the CI run on 4c4ac80. CI on 21793fe, with the decoder's wires, RWLR's run, the drawn loads in the model's column deck and the present stimulus, gave 5.97 % at tt, 5.80 % at ss, -40 C, 5.25 % at ff, 125 C, 7.00 % at sf, -40 C, 1.35 V and 4.82 % at fs, 125 C, and the model's own access at ss, -40 C, 1.62 V is held to 5 ns by the model_fit bench, which runs the same block benches and fit without the macro run (3.794 ns in CI).

The specification allows 15 %. The model reads slightly fast at every corner, because its replica term takes a constant current from the rise of RWL, while RWLR rises later and the keeper opposes the read stacks until rdone. The transistor access of two reads is shorter than the march's, which is the slowest of 32 reads.

## Verification

The macro is signed off by the `signoff` command on three configurations, at the five corners below, with the limits of the specification.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_cold | slow | 1.62 V | -40 C | high |
| ff_hot | fast | 1.98 V | 125 C | low |
| sf_cold | slow n, fast p | 1.35 V | -40 C | typical |
| fs_hot | fast n, slow p | 1.98 V | 125 C | typical |

Four faults are planted as patches on a copy, and each must make a check fail:

| Fault | Slip | Caught by |
|---|---|---|
| read_stack_on_storage_node | the read stack's lower nFET gated from the storage node instead of the buffered node | the column bench's reads, at every corner |
| rwlr_via_missing | the via from RWLR to the dummy row's word line left out of the drawing | LVS of the array |
| replica_capacitor_oversized | the replica bitline's MIM capacitor drawn 18 um square instead of 9 um | the model's access time at ss, -40 C, 1.62 V |
| reset_sync_one_stage | the controller released from the first stage of its reset synchroniser | the cocotb bench's reset-release case |

The design reviews (doc/design_review.rst) found 28 failing cases in the plan, the first cut and the move of the read enable into the row decoder. The ones that shape the use of the macro are these.

| Case | Consequence for the user | Covered by |
|---|---|---|
| R1: the write bitlines released while WWL was still high | write data is held until the next CLK rising edge | write-end bench with mismatch at sf, -40 C |
| R4: registers without reset, reset released inside the recovery window | every register has a reset, and RST_N releases through a two-flop synchroniser | reset test in Icarus and the cocotb bench |
| T1: precharge still on as the read word line rose | a custom driver releases precharge before any read word line | the march at every corner |
| T5: latch closing against the precharge restart | precharge restarts only after sae falls | the march at every corner |
| T6: a read cut short by CLK falling | the minimum clock high time above | the march at every corner and the clock table |
| F2: a read too soon after the previous read's rdone | the minimum cycle after a read includes the rdone recovery | the clock and timing tables |
| F7: a write word line still rising after reset | rst_ok gates the write word-line enable | the row decoder bench at every corner |

## Sources of the figures

"Extracted" means the drawn array, its capacitance extracted by Magic, simulated with the other blocks as schematics and estimated wires, and the routed controller with each kit cell from Magic's extraction of its layout in the kit. "Schematic" means block netlists alone. "Model" means rtl/sram16x16_model.sv with its parameters fitted at the corner. "CI" is the whole `.ci/run` on a clean clone of commit 21793fe, with the routed controller in every bench; all three configurations ended SIGNOFF PASS. The currents, the cell margins, the area and the model table are CI's figures. `make access-table` ran the 15 marches of the access and clock tables on the netlists of 1d7cf86, with the controller as synthesised, before the write word-line enable gate took rst_ok. On the routed controller the 10 marches of the CI run on a3f8ba3 at the same points read 23 ps to 160 ps sooner, and their CLK to sae and CLK to rdone falling came 22 ps to 150 ps sooner, because CLK drives one clock buffer in the controller in place of 20 flip-flop clock pins. Both ran before the decoder's own wires and RWLR's run (Access time). The setup, hold and clock-high tables are from `make timing-table` on the routed controller with its cells from the kit's netlists, and were not rerun after the benches took the cells from their extracted layouts.
