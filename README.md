# heldread: a 256-bit SRAM macro for SKY130

sram16x16 is a synchronous SRAM hard macro of 16 words by 16 bits with one read/write port, for automotive and industrial controllers on SKY130. It runs from 1.35 V to 1.98 V and from -40 C to 125 C. Each bit is a read-decoupled 10T cell: a 6T core with wide write access nFETs and a 4T single-ended read buffer, so a read never loads the storage nodes and read stability equals hold stability. A read discharges a precharged read bitline through the buffer, a pFET-skewed inverter senses it, and a replica read bitline of four discharging cells and a MIM capacitor times the sense enable, so the sense moment follows supply, temperature and corner without trim.

The datasheet is doc/datasheet.md.

Every analog block is a hand-written SPICE subcircuit on nfet_01v8 and pfet_01v8. The controller is SystemVerilog, placed and routed by the kit's stock OpenROAD flow on sky130_fd_sc_hd (flow/ctrl/), and every bench simulates that routed netlist, with the wire capacitance of each net from the flow's SPEF, from the kit's cell netlists. The array with its replica column is drawn by a klayout.db script, checked in Magic, KLayout and netgen, and every whole-macro bench simulates it from its extraction. The other blocks are not drawn yet and carry estimated wire loads (spice/wires.sp). A real-number model (rtl/sram16x16_model.sv), whose delays are fitted at each corner from block simulations, runs the controller's RTL in a cocotb bench.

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

## Results

Each figure names the run that made it and says where it comes from. "Extracted" means the array from its drawn layout (capacitance extracted by Magic) with the other blocks as schematics and estimated wires; "schematic" means block netlists alone; "model" means rtl/sram16x16_model.sv with the parameters that the model bench fitted at that corner. signoff's table says "met on the schematic" for the whole-macro rows as well, because most of their blocks are schematics; each of those runs' cell netlists opens with "sram_array, extracted by Magic". The controller's flow figures come from its routed layout, timed with the kit's Liberty. The full list of what is not met or not built is signoff/pending.

"CI" is the whole .ci/run on a clean clone of commit 1d7cf86 on 8 cores, with an empty HOME: it passed (exit 0) in 1 h 19 min. Its three configurations all ended SIGNOFF PASS: signoff/array.toml (with the layout fault caught by LVS), signoff/sram.toml (with the model's and the controller's planted faults caught) and signoff/blocks.toml (with the planted read-stack fault caught at all five corners). "blocks" below is that CI run's signoff/blocks.toml. The commits after 1d7cf86 change only documents, the datasheet's recorded tables and plots, the plot script and its test for the timing table's new rdone column, the timing search's wire include (its tt, 1.98 V search gave the recorded figures again; pytest, which CI runs, passes its 152 tests on these), and the settling time of the datasheet's own standby deck (benches/standby_settled.sp and its line in scripts/gen_benches.py), which CI does not run.

| Figure | Limit | Value | Source | Run |
|---|---|---|---|---|
| march bits read back, every corner, 1.35 V and 1.98 V, and tt at 1.8 V | 512 of 512 | 512 in each of the 12 runs | extracted | CI, rows march_tt and march_all |
| access time, ss, -40 C, 1.62 V | 5.0 ns or less | 3.81 ns | extracted | CI, row access_1v62 |
| access time, ss, -40 C, 1.35 V | 12.0 ns or less | 7.76 ns | extracted | CI, row access_1v35 |
| access time, ss, -40 C, 1.62 V (stretch) | 3.5 ns or less | 3.81 ns, not met | extracted | CI, row access_1v62_stretch |
| read SNM, mean minus 3 sigma, 30 samples, 1.35 V, worst of five corners | 250 mV or more | 397 mV (sf, -40 C) | schematic | CI, row read_snm |
| write margin, mean minus 3 sigma, 30 samples, 1.35 V, worst of five corners | 300 mV or more | 366 mV (ss, -40 C) | schematic | CI, row write_margin |
| standby current, ff, 125 C, 1.98 V | 20 uA or less | 0.33 uA | extracted | CI, row standby_current |
| standby current, 125 C, 1.98 V, worst of five corners (stretch) | 5 uA or less | 0.33 uA (ff, 125 C) | extracted | CI, row standby_current_stretch |
| supply current, 50 MHz, tt, 1.8 V | 150 uA or less | 140 uA | extracted | CI, row supply_current |
| precharge off before the addressed RWL rises, worst read, every corner | 0 ps or more | 282 ps (ff, 125 C, 1.98 V); 523 ps at ss, -40 C, 1.62 V | extracted | CI, rows march_pre_lead and march_pre_lead_1v62 |
| RWLR rise after the addressed RWL, worst read, every corner | 0 ps or more | 72 ps (ff, 125 C, 1.98 V) | extracted | CI, row march_rwl_lead |
| precharge restart after sae falls, worst read, every corner | 0 ps or more | 368 ps (ff, 125 C, 1.98 V) | extracted | CI, row march_pre_restart |
| CLK falling after sae rises, worst read, every corner | 0 ps or more | 3,218 ps (ss, -40 C, 1.35 V) | extracted | CI, row march_clk_fall_slack |
| replica sense margin, mean minus 3 sigma, 30 samples, 1.35 V, worst of five corners | 0 ps or more | 273 ps (fs, 125 C) | schematic | blocks, row column_sense_margin |
| written bits lost as wde falls 300 ps before to 300 ps after WWL, sf, -40 C, 30 samples | 0 | 0 at 1.35 V and 1.98 V | schematic | blocks, rows write_end_lost and write_end_unwritten |
| standby leakage by block, ff, 125 C, 1.98 V: array, periphery, controller | 1, 2 and 2 uA or less | 0.20, 0.055 and 0.075 uA | extracted array | CI, rows leakage_array, leakage_periphery, leakage_controller |
| row decoder glitch on an unaddressed word line, worst of five corners and ff at -40 C | 200 mV or less | 0.26 mV (fs, 125 C) | schematic | CI, rows row_decoder_glitch and row_decoder_glitch_ff_cold |
| write word line from 1.5 ns after reset is asserted in a write's clock-high phase, worst of five corners | 200 mV or less | 0.0002 mV (ff, 125 C) | schematic | CI, row row_decoder_reset_wwl |
| array, DRC errors in Magic and KLayout, LVS | 0, 0, match | 0, 0, 2,890 devices and 84 ports match | layout | CI, signoff/array.toml |
| read through the extracted array and one column, tt, ss, -40 C and ff, 125 C | 4 of 4 | 4 | extracted | CI, row array_reads |
| model against transistors on access time, every corner at its own supply | 15 % or less | 5.2 % (sf, -40 C, 1.35 V); 3.0 % to 4.8 % elsewhere | model and extracted | CI, row model_agreement |
| access time of the model, ss, -40 C, 1.62 V | 5 ns or less | 3.62 ns | model | CI, row model_access |
| failed checks of the cocotb bench around the model | 0 | 0 | model and controller RTL | CI, row ctrl_bench_failures |
| controller outputs unknown after reset, Icarus | 0 | 0 | controller RTL | CI, row ctrl_reset_unknown |
| setup slack of the routed controller, ss_n40C_1v35 and ff_n40C_1v95, 5 % derate | 0 ns or more | 0.26 ns | routed layout | CI, row ctrl_setup_slack |
| hold slack of the routed controller, same corners | 0 ns or more | 0.11 ns | routed layout | CI, row ctrl_hold_slack |
| routing, antenna and electrical violations of the routed controller | 0 | 0 | routed layout | CI, row ctrl_route_violations |

The march at every corner, access time from CLK to data, slowest read of the 64-cycle march, in ns, with the extracted array. Every run read back 512 of 512 bits. At 1.62 V only ss, -40 C is in CI; the table is from `make access-table`, which ran all 15 marches at 1.35 V, 1.62 V and 1.98 V and wrote doc/access_time.csv, on the netlists of 1d7cf86 except that the write word-line enable gate did not yet take rst_ok. No read passes through that gate, and its 11 runs that CI also makes agree with CI's access times within 2 ps. The datasheet (doc/datasheet.md) gives the clock, setup and hold tables and the currents at every corner. At 1.8 V only tt is run (CI).

| Corner | 1.35 V | 1.62 V | 1.8 V | 1.98 V |
|---|---|---|---|---|
| tt, 27 C | 5.15 | 3.06 | 2.43 | 2.05 |
| ss, -40 C | 7.76 | 3.81 | not run | 2.33 |
| ff, 125 C | 3.65 | 2.49 | not run | 1.82 |
| sf, -40 C | 6.79 | 3.13 | not run | 1.92 |
| fs, 125 C | 4.95 | 3.21 | not run | 2.29 |

The march also prints the read enable's lead over the dummy row's valid (enable_lead_ps). The read enable comes from the row decoder's own flip-flop on the address flip-flops' clock buffer, and it leads the valid at every corner of CI, by 175 ps at the least (sf, -40 C, 1.98 V) and by 503 ps at ss, -40 C, 1.35 V (doc/design_notes.md, "Controller setup slack").

The stretch access row is not met: 3.81 ns against 3.5 ns at ss, -40 C, 1.62 V. About 1.5 ns of it is the replica bitline's fall from RWLR to rdone, which the MIM capacitor slows for the sense margin against mismatch (doc/design_notes.md).

The supply current is not split by block, because the macro has one VDD net and the controller's kit cells share it. The leakage bench splits standby current by block, each on its own supply. The kit's standard-cell netlists carry no junction areas (ad, as, pd, ps), so the controller's junction capacitance is left out. Every device of the analog blocks has them.

## Layout

scripts/draw_array.py draws the bit cell under the kit's logic rules and tiles it, mirrored between neighbouring rows and columns, into 16 rows of 16 data columns, the replica column and a dummy edge row that carries RWLR's load. Replica and dummy cells are the same 10T tile with their storage node strapped and their write word line tied low, in the layout and in spice/sram_array.sp alike.

| Figure | Target | Value |
|---|---|---|
| bit cell | 14 um^2 | 5.48 um by 3.26 um, 17.9 um^2 |
| array with replica column and dummy row, 17 by 17 tiles | 4,200 um^2 | 5,246 um^2 |
| extracted wiring capacitance of the array | | 2,037 fF |

The area targets are missed because the 6T core and the read buffer sit side by side in one row of the tile and share no contact, the cross-coupling needs two local-interconnect levels over the 1.0 um pull-downs, and the 0.5 um pull-up gates set the core's gate pitch. Bitline contacts are not shared between rows. Figures are from `make layout` and signoff/array.toml. doc/layout_bitcell.png and doc/layout_array.png show the drawing (scripts/plot_layout.py).

![bit cell](doc/layout_bitcell.png)

## Use

The project needs ngspice, Yosys, Icarus Verilog, Magic, netgen, KLayout, OpenROAD with its stock flow under $FLOW_HOME (default /opt/orfs/flow), Python 3 with numpy, scipy, matplotlib, pytest, klayout and cocotb 2.1.0, the SKY130 PDK under $PDK_ROOT (default /opt/pdk), and the `signoff` command, which judges every figure against the specification's limits. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that all that failed is listed in signoff/pending.

The march at the typical corner, at 1.35 V and 1.8 V, which fails unless every bit reads back and takes about 27 minutes on two cores:

    make march

It prints the march's figures at tt. The access time rows belong to ss, -40 C and are judged by `make check`.

The tests, which .ci/run calls after installing what they use (the pytest tests of the scripts, then `signoff run` on every configuration in signoff/ and the pending list):

    make check

Other targets: `make layout` builds build/gds/sram_array.gds, `make access-table` runs the march at every corner at 1.35 V, 1.62 V and 1.98 V (15 marches, 71 minutes with five jobs on 8 cores) and writes doc/access_time.csv and doc/clock_times.csv (CLK to sae and to the replica's recovery, for the datasheet's clock table), `make crossings` runs each block's shortest bench at the crossings of the specification's ranges that the locked corners leave out (results in benches/crossings.txt), `make timing` prints the CPU time and peak memory of the 8-cycle and 64-cycle march at tt, and `make timing-table`, `make cell-curves` and `make standby-temperature` write the datasheet's setup and hold, cell curves and standby CSVs in doc/ (benches/datasheet.toml), from which `make plots` draws its PNGs.

## Run time

CPU time and peak memory of one run of each bench, and the runs that one CI makes of it. The times are the CI run's own: each run's wall time on one core, from its deck's start to its log's end, with up to seven runs beside each other; a run's CPU time is close to it, as every run is one thread. Peak memory is from single `signoff sim` runs under `/usr/bin/time`.

| Bench | Time a run | Peak memory | Runs in one CI | Time in one CI |
|---|---|---|---|---|
| march, 64 cycles, extracted array | 1,284 s to 1,605 s | 3.94 GB | 12 | 16,929 s |
| march8, 8 cycles, extracted array | 236 s | 3.94 GB | 1 | 236 s |
| standby, extracted array | 112 s to 137 s | 3.94 GB | 5 | 623 s |
| power, extracted array | 401 s | 3.75 GB | 1 | 401 s |
| leakage, extracted array | 237 s | 3.98 GB | 1 | 237 s |
| model: block benches, fit, Icarus and two reads of the macro with the extracted array | 170 s to 241 s | 3.92 GB | 5, and 1 for the planted fault | 992 s, and about 300 s |
| ctrl_bench: cocotb bench and reset test in Icarus | 1 s | 0.10 GB | 1, and 1 for the planted fault | 1 s |
| ctrl_flow: the stock OpenROAD flow and its timing at two corners | 62 s | 0.60 GB | 1 | 62 s |
| row_decoder | 166 s to 204 s | 1.2 GB | 6 | 1,085 s |
| column, nominal and mismatch samples | 22 s to 34 s | 0.6 GB | 155, and 5 for the planted fault | 4,047 s, and 79 s |
| write_end, one mismatch sample | 20 s to 34 s | 0.51 GB | 60 | 1,406 s |
| snm, one mismatch sample | 2 s | 0.11 GB | 150 | 287 s |
| wm, one mismatch sample | under 1 s | 0.11 GB | 150 | 54 s |
| signoff/array.toml: DRC, LVS, extraction, three array_read runs and the layout fault | about 180 s in all | 2.33 GB | 1 | about 180 s |

The whole CI run on a clean clone of 1d7cf86 took 1 h 19 min of wall time (4,751 s) and 26,969 s of CPU (26,698 s user, 271 s system), 4,718 s of it in signoff. signoff/array.toml ran first, alone; then signoff/sram.toml ran with five jobs and signoff/blocks.toml beside it with two. The 60-minute aim is not met. The 26 whole-macro runs of one CI (12 marches, march8, five standby runs, power, leakage, five model runs and the model's planted fault) hold 3.9 GB each, so no more than five run at once in 24 GB, and their 19,700 s of CPU alone take 66 minutes on five cores. The 12 marches took 16,929 s, against 14,180 s in the CI run of 4c7f55d, since the read enable moved into the row decoder; `make access-table` on the same netlists gave 1,181 s to 1,623 s a march. Why each march now takes about a fifth longer was not measured. The simulator options tried to cut a march's CPU time are in doc/design_notes.md ("Simulator options for the marches"). On a machine with 2 cores the 26,969 s of CPU would take about 3 h 45 min, past the 120 minutes that CI allows.

Each whole-macro run (march, standby, power) and the leakage bench hold about 3.9 GB, because every kit MOSFET instance keeps its own copy of its binned model card, so signoff runs the main configuration with 5 jobs (`make JOBS=N check` changes it) and the block configuration beside it with 2 (`BLOCK_JOBS=N`), whose runs hold 0.6 GB each. signoff/array.toml runs first and alone, in about two minutes, because its reads hold 2.3 GB each. The marches run the KLU solver with a 0.5 ns print step, a truncation-error tolerance of 1 and bypass=1 (doc/design_notes.md gives the evidence for each).

## Layout of the project

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file; sram_array.sp and sram16x16.sp are generated by scripts/gen_netlists.py |
| rtl/sram_ctrl.sv | the controller |
| rtl/sram16x16_model.sv | the real-number model of the macro, which instantiates the controller |
| benches/ | ngspice decks; march, march8, power and standby are generated by scripts/gen_benches.py from scripts/patterns.py, leakage by scripts/gen_leakage.py, the model's block decks by scripts/gen_model_decks.py; benches/ctrl/ holds the cocotb bench and the reset test; crossings.toml and crossings.txt hold the crossings outside CI, datasheet.toml the datasheet's characterisation |
| flow/ctrl/ | the controller's configuration and constraints for the stock OpenROAD flow |
| scripts/ | netlist and bench generators, the array drawing and its plots, the march checker, the butterfly square, the model bench and its fit, the controller's bench and flow, the access, clock and timing tables and the datasheet's plots |
| tests/ | pytest tests of the scripts, and tests/faults/ with the planted faults |
| signoff/ | the configurations (sram.toml with the locked rows, the whole-macro benches, the model and the controller's bench and flow, blocks.toml with the column and write-end benches, array.toml with the drawn array), the locked limits and the pending list |
| doc/ | the datasheet with its plots and recorded tables, the design review table, the design notes and the layout pictures |
