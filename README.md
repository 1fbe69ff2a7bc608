# heldread: a 256-bit SRAM macro for SKY130

sram16x16 is a synchronous SRAM hard macro of 16 words by 16 bits with one read/write port, for automotive and industrial controllers on SKY130. It runs from 1.35 V to 1.98 V and from -40 C to 125 C. Each bit is a read-decoupled 10T cell: a 6T core with wide write access nFETs and a 4T single-ended read buffer, so a read never loads the storage nodes and read stability equals hold stability. A read discharges a precharged read bitline through the buffer, a pFET-skewed inverter senses it, and a replica read bitline of four discharging cells and a MIM capacitor times the sense enable, so the sense moment follows supply, temperature and corner without trim.

The datasheet is doc/datasheet.md.

Every analog block is a hand-written SPICE subcircuit on nfet_01v8 and pfet_01v8. The controller is SystemVerilog, placed and routed by the kit's stock OpenROAD flow on sky130_fd_sc_hd (flow/ctrl/), and every bench simulates that routed netlist, with the wire capacitance of each net from the flow's SPEF and each kit cell from Magic's extraction of its own layout in the kit (scripts/extract_kit_cells.py), so that the cells carry their junction areas and their internal wiring. The array with its replica column is drawn by a klayout.db script, checked in Magic, KLayout and netgen, and every whole-macro bench simulates it from its extraction. The block benches that stand in for the array's lines take the drawn wire loads from spice/array_loads.sp, which scripts/gen_array_loads.py types from the array's extraction (`make array-loads`) and the row array_loads_match holds to it. The other blocks are not drawn yet and carry estimated wire loads (spice/wires.sp). A real-number model (rtl/sram16x16_model.sv), whose delays are fitted at each corner from block simulations and which checks the datasheet's timing limits, runs the controller's RTL in a cocotb bench.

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

Each figure names the run that made it and says where it comes from. "Extracted" means the array from its drawn layout (capacitance extracted by Magic) with the other blocks as schematics and estimated wires and the controller from its routed netlist, its kit cells from their extracted layouts; "schematic" means block netlists alone; "model" means rtl/sram16x16_model.sv with the parameters that the model bench fitted at that corner. signoff's table says "met on the schematic" for the whole-macro rows as well, because most of their blocks are schematics. The full list of what is not met or not built is signoff/pending.

"CI" is the whole .ci/run on a clean clone of commit 21793fe on 8 cores, with an empty HOME. It passed (exit 0) in 1 h 31 min, 0.8 minutes over the 90-minute bound: signoff/array.toml, signoff/blocks.toml and signoff/sram.toml each ended SIGNOFF PASS, every planted fault was caught, and only the stretch access row is missed.

| Figure | Limit | Value | Source | Run |
|---|---|---|---|---|
| march bits read back, every corner, 1.35 V and 1.98 V, and tt at 1.8 V | 512 of 512 | 512 in each of the 12 runs | extracted | CI, rows march_tt and march_all |
| access time, ss, -40 C, 1.62 V | 5.0 ns or less | 4.04 ns | extracted | CI, row access_1v62 |
| access time, ss, -40 C, 1.35 V | 12.0 ns or less | 8.19 ns | extracted | CI, row access_1v35 |
| access time, ss, -40 C, 1.62 V (stretch) | 3.5 ns or less | 4.04 ns, not met | extracted | CI, row access_1v62_stretch |
| read SNM, mean minus 3 sigma, 30 samples, 1.35 V, worst of five corners | 250 mV or more | 397 mV (sf, -40 C) | schematic | CI, row read_snm |
| write margin, mean minus 3 sigma, 30 samples, 1.35 V, worst of five corners | 300 mV or more | 366 mV (ss, -40 C) | schematic | CI, row write_margin |
| standby current, ff, 125 C, 1.98 V | 20 uA or less | 0.33 uA | extracted | CI, row standby_current |
| standby current, 125 C, 1.98 V, worst of five corners (stretch) | 5 uA or less | 0.33 uA (ff, 125 C) | extracted | CI, row standby_current_stretch |
| supply current, 50 MHz, tt, 1.8 V: rows 0 to 15 one a cycle, even rows read and odd rows rewritten with their inverse | 150 uA or less | 171.4 uA, not met | extracted, controller cells from their layouts | `signoff sim` power at tt, rows supply_current and supply_current_every_row |
| the same by block: decoder, controller, array, write drivers, read side | | 44.2, 41.0, 4.4, 34.7 and 47.2 uA | extracted, controller cells from their layouts | the same run |
| precharge off before the addressed RWL rises, worst read, every corner | 0 ps or more | 320 ps (sf, -40 C, 1.98 V); 586 ps at ss, -40 C, 1.62 V | extracted | CI, rows march_pre_lead and march_pre_lead_1v62 |
| RWLR rise after the addressed RWL, worst read, every corner | 0 ps or more | 94 ps (fs, 125 C, 1.98 V) | extracted | CI, row march_rwl_lead |
| precharge restart after sae falls, worst read, every corner | 0 ps or more | 425 ps (ff, 125 C, 1.98 V) | extracted | CI, row march_pre_restart |
| CLK falling after sae rises, worst read, every corner | 0 ps or more | 2,864 ps (ss, -40 C, 1.35 V) | extracted | CI, row march_clk_fall_slack |
| replica sense margin, mean minus 3 sigma, 30 samples, 1.35 V, worst of five corners | 0 ps or more | 204 ps (fs, 125 C) | schematic with the drawn array's loads | CI on 2b1a42c, row column_sense_margin |
| reads after a read cut to 35, 25 and 15 % of CLK to sae, ss, -40 C, 1.35 V and ff, 125 C, 1.98 V | 0 wrong | 0 | schematic with the drawn array's loads | CI, rows read_abort_next_reads and read_abort_next_reads_fast |
| written bits lost as wde falls 300 ps before to 300 ps after WWL, sf, -40 C, 30 samples | 0 | 0 at 1.35 V and 1.98 V | schematic | CI, rows write_end_lost and write_end_unwritten |
| standby leakage by block, ff, 125 C, 1.98 V: array, periphery, controller | 1, 2 and 2 uA or less | 0.20, 0.055 and 0.073 uA | extracted array | CI, rows leakage_array, leakage_periphery, leakage_controller |
| row decoder glitch on an unaddressed word line, worst of five corners and ff at -40 C | 200 mV or less | 0.24 mV | schematic | CI, rows row_decoder_glitch and row_decoder_glitch_ff_cold |
| write word line from 1.5 ns after reset is asserted in a write's clock-high phase, worst of five corners | 200 mV or less | 0.0002 mV | schematic | CI, row row_decoder_reset_wwl |
| bits changed when RST_N falls at six points of a write's clock-high phase, ff and fs at 125 C, sf at -40 C | 0 | 0 | schematic | CI, row reset_write_changed |
| write word line falling ahead of din and wde clearing, same runs | 0 ps or more | 138 ps (ff, 125 C, 1.98 V) | schematic | CI, row reset_write_order |
| wrong bits of a write and two reads with every input valid only inside its window of the setup-and-hold table plus 55 ps, ss, -40 C, 1.35 V and ff, 125 C, 1.98 V | 0 | 16 and 8, not met | extracted, controller cells from their layouts | `signoff sim` window_ss_cold and window_ff_hot, rows window_bits_ss_cold and window_bits_ff_hot |
| array, DRC errors in Magic and KLayout, LVS | 0, 0, match | 0, 0, match | layout | CI, signoff/array.toml |
| array, places where nsdm or psdm encloses diffusion or tap by less than 0.125 um (nsd.5, psd.5), counted also where a shape ends on its implant's edge, which the drc check of signoff/array.toml passes | 0 | 0 | layout | CI, tests/test_draw_array.py with scripts/check_implants.py, which also catches the planted fault tap_to_array_edge |
| read through the extracted array and one column, tt, ss, -40 C and ff, 125 C | 4 of 4 | 4 | extracted | CI, row array_reads |
| model against transistors on access time, every corner at its own supply | 15 % or less | 4.8 % to 7.0 % (7.0 % at sf, -40 C, 1.35 V) | model and extracted | CI, row model_agreement |
| access time of the model, ss, -40 C, 1.62 V | 5 ns or less | 3.79 ns | model | CI, row model_access |
| failed checks of the cocotb bench around the model | 0 | 0 | model and controller RTL | CI, row ctrl_bench_failures |
| controller outputs unknown after reset, Icarus | 0 | 0 | controller RTL | CI, row ctrl_reset_unknown |
| setup slack of the routed controller, ss_n40C_1v35 and ff_n40C_1v95, 5 % derate | 0 ns or more | 0.17 ns | routed layout | CI, row ctrl_setup_slack |
| hold slack of the routed controller, same corners | 0 ns or more | 0.12 ns | routed layout | CI, row ctrl_hold_slack |
| routing, antenna and electrical violations of the routed controller | 0 | 0 | routed layout | CI, row ctrl_route_violations |
| lines of the routed netlist and SPEF that differ between CI's flow run and the one that the benches simulate | 0 | 0 | routed layout | CI, row ctrl_netlist_same |

The access time at every corner and supply is in the datasheet (doc/datasheet.md), from `make access-table` on the netlists of 1d7cf86, before the routed controller, the decoder's own wires and RWLR's run. The table reads short of the present netlists, on which CI's marches give 4.04 ns at ss, -40 C, 1.62 V and 8.19 ns at 1.35 V against the table's 3.81 ns and 7.76 ns.

An earlier routed controller took the standby current at ss, 125 C, 1.98 V to 4.27 uA. The cause was an artefact of the kit's ss model in one pFET geometry of the flow's dlygate4sd3_1 hold buffer, which the flow no longer uses (doc/design_notes.md, "Delay cell leakage at the slow corner"); the same point now reads 0.054 uA.

The stretch access row is not met: 4.04 ns against 3.5 ns at ss, -40 C, 1.62 V. About 1.5 ns of it is the replica bitline's fall from RWLR to rdone, which the MIM capacitor slows for the sense margin against mismatch (doc/design_notes.md).

The kit's standard-cell netlists carry no junction areas (ad, as, pd, ps) and none of the cells' internal wiring, so the benches simulate each cell of the routed controller from Magic's extraction of the kit's own layout of that cell (`extract do local`, capacitance only), renamed with the suffix _layout. The harness's input buffers and Q loads stay the kit's netlists, as the specification's load. Every device of the analog blocks has its junction areas.

## Layout

scripts/draw_array.py draws the bit cell under the kit's logic rules and tiles it, mirrored between neighbouring rows and columns, into 16 rows of 16 data columns, the replica column and a dummy edge row that carries RWLR's load. Replica and dummy cells are the same 10T tile with their storage node strapped and their write word line tied low, in the layout and in spice/sram_array.sp alike. The substrate and well taps run in rows along the tiles' top and bottom edges, and the tiles of column 0 and of the replica column stop them 0.125 um inside the array's left and right sides, so that their implants enclose them there too.

| Figure | Target | Value |
|---|---|---|
| bit cell | 14 um^2 | 5.48 um by 3.26 um, 17.9 um^2 |
| array with replica column and dummy row, 17 by 17 tiles | 4,200 um^2 | 5,246 um^2 |
| extracted wiring capacitance of the array | | 2,037 fF |

The area targets are missed because the 6T core and the read buffer sit side by side in one row of the tile and share no contact, the cross-coupling needs two local-interconnect levels over the 1.0 um pull-downs, and the 0.5 um pull-up gates set the core's gate pitch. Bitline contacts are not shared between rows. Figures are from `make layout` and signoff/array.toml. doc/layout_bitcell.png and doc/layout_array.png show the drawing (scripts/plot_layout.py).

![bit cell](doc/layout_bitcell.png)

## Use

The project needs ngspice, Yosys, Icarus Verilog, Magic, netgen, KLayout, OpenROAD with its stock flow under $FLOW_HOME (default /opt/orfs/flow), the SKY130 PDK under $PDK_ROOT (default /opt/pdk), Python 3 with its venv module, and the `signoff` command, which judges every figure against the specification's limits. make builds the project's own Python environment in build/venv on first use, with numpy, scipy, matplotlib, pytest, klayout and cocotb 2.1.0 from the package registry. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that all that failed is listed in signoff/pending.

The march at the typical corner, at 1.35 V and 1.8 V, which fails unless every bit reads back and takes about 30 minutes on two cores (1,763 s on a clean clone of a580d67 with an empty HOME and the system Python, venv and flow included; 512 of 512 bits at both supplies):

    make march

It prints the march's figures at tt. The access time rows belong to ss, -40 C and are judged by `make check`.

The tests, which .ci/run calls after installing the system packages (the pytest tests of the scripts, then `signoff run` on every configuration in signoff/ and the pending list):

    make check

Both build what they need first: the controller through the stock flow, the netlists, the array's GDS and the benches.

Other targets: `make layout` builds build/gds/sram_array.gds, `make ctrl` the routed controller and its SPICE view, `make access-table` runs the march at every corner at 1.35 V, 1.62 V and 1.98 V (15 marches, about 71 minutes with five jobs on 8 cores) and writes doc/access_time.csv and doc/clock_times.csv, `make crossings` runs each block's shortest bench at the crossings of the specification's ranges that the locked corners leave out (benches/crossings.txt), `make timing` prints the CPU time and peak memory of the 8-cycle and 64-cycle march at tt, and `make timing-table`, `make clock-limits`, `make cell-curves` and `make standby-temperature` write the datasheet's setup and hold, minimum clock times, cell curves and standby CSVs in doc/ (benches/datasheet.toml), from which `make plots` draws its PNGs.

## Run time

CPU time and peak memory of one run of each bench, and the runs that one CI makes of it. The times of the march, march8, standby, power, leakage, snm, wm, row_decoder, reset_write, column and write_end rows are those of the CI run on 2b1a42c, read from the times of each run folder's files (its deck written to its last output); the model, model_fit, ctrl_bench, ctrl_flow, read_abort and array rows are those of the CI run on 21793fe: each run's wall time on one core, with up to seven runs beside each other; a run's CPU time is close to it, as every run is one thread. Peak memory is from single `signoff sim` runs under `/usr/bin/time` on the routed controller (march8, model, model_fit, reset_write, row_decoder) or from earlier runs of the same benches. The ctrl_bench row is from one `signoff sim` run under `/usr/bin/time` after the bench took the model's limit cases. The model bench's shorter stimulus (35 ns in place of 42 ns) took 6 % fewer transient time points and iterations at ss_cold, but no CPU saving could be told from the load of the shared machine, so its row is CI's.

| Bench | Configuration | Time a run | Peak memory | Runs in one CI | Time in one CI |
|---|---|---|---|---|---|
| march, 64 cycles, extracted array | sram | 1,848 s to 2,808 s | 3.9 GB | 12 | 26,981 s |
| march8, 8 cycles, extracted array | sram | 312 s | 3.9 GB | 1 | 312 s |
| window_ss_cold and window_ff_hot, 8 cycles, extracted array | sram | 383 s and 355 s (CI on c206055) | 3.9 GB | 2 | 738 s |
| standby, extracted array | sram | 172 s to 295 s | 3.9 GB | 5 | 988 s |
| power, a supply a block, extracted array, rows 0 to 15, bypass=1 | sram | 601 s | 3.9 GB | 1 | 601 s |
| leakage, extracted array | sram | 242 s | 4.0 GB | 1 | 242 s |
| model: block benches, fit, Icarus and two reads of the macro with the extracted array | sram | 230 s to 378 s | 3.9 GB | 5 | 1,597 s |
| model_fit: the model's block benches, fit and Icarus alone | sram | 32 s | 1.1 GB | 1, and 2 for the planted fault | 32 s, and 77 s |
| ctrl_bench: cocotb bench, the model's limit cases, the random mix at two slow points and the reset test in Icarus | sram | 3 s | 0.10 GB | 1, and 2 for the planted fault | 3 s, and 6 s |
| ctrl_flow: the stock OpenROAD flow, its timing at two corners and the comparison with the benches' netlist | sram | 62 s | 0.60 GB | 1, and 1 in make | 124 s |
| read_abort: controller, decoder, replica and 16 columns, reads after cut reads | sram | 83 s to 92 s | 2.2 GB | 2, and 2 for the planted fault | 175 s, and 180 s |
| snm, one mismatch sample | sram | 2 s to 4 s | 0.11 GB | 150 | 392 s |
| wm, one mismatch sample | sram | under 1 s | 0.11 GB | 150 | 88 s |
| row_decoder | blocks | 308 s to 448 s | 1.27 GB | 6 | 2,278 s |
| reset_write: controller, decoder and two rows | blocks | 203 s to 226 s | 1.5 GB | 3 | 647 s |
| column and write_end runs of columns.toml together, two jobs | columns | 3,750 s in all | 0.67 GB | 155 column and 60 write_end, and 6 for the planted fault | 3,750 s of wall time with the fault |
| column, nominal and mismatch samples, with the drawn array's loads, largest step 50 ps | columns | 15 s to 51 s | 0.67 GB | 155, and 6 for the planted fault | 4,145 s, the fault's runs not counted |
| write_end, one mismatch sample | columns | 38 s to 71 s | 0.51 GB | 60 | 3,311 s |
| DRC, LVS, extraction, three array_read runs and the layout fault | array | about 200 s in all | 2.33 GB | 1 | about 350 s |
| array_loads: the committed wire loads against the extraction | array | under 1 s | 0.02 GB | 1 | under 1 s |

The whole CI run on a clean clone of fbc22ee, with the same benches as c206055, exited 0 in 1 h 15 min (4,521 s; signoff 4,417 s), inside the 90-minute bound: sram.toml SIGNOFF OPEN with only the supply-current and window rows failing, all four in signoff/pending, array.toml, columns.toml and blocks.toml SIGNOFF PASS, 293 script tests passed, columns.toml's runs 2,024 s and sram.toml's 4,346 s, and its 12 marches 1,243 s to 1,616 s each (17,253 s in all, read from the times of each run folder's files). The marches took 1,730 s to 2,456 s on c206055 with the same decks, so the saving is this machine's speed on that day, not the project's; on the slower runs below the whole CI took 91 to 131 minutes, and the bench-cost table above keeps the slower runs' times. Free memory was not sampled on fbc22ee. The whole CI run on a clean clone of c206055, with the two window benches, exited 0 in 1 h 49 min (6,557 s): sram.toml SIGNOFF OPEN with only the supply-current and window rows failing, all four in signoff/pending, columns.toml and blocks.toml SIGNOFF PASS, 284 script tests passed, its 12 marches 1,730 s to 2,456 s each (25,924 s in all), and the lowest free memory seen, sampled each minute, 0.78 GB. The whole CI run on a clean clone of 2b1a42c, with huge pages and the column bench's 50 ps step, exited 0 in 1 h 56 min (6,951 s; signoff 6,815 s), inside the 120 minutes that CI allows and past the 90-minute bound: columns.toml took 3,750 s, blocks.toml 1,520 s, and sram.toml's last march ended about 6,680 s after signoff started, so the three marches that two of its five jobs run one after another set the time; the lowest free memory seen was 1.7 GB. The whole CI run on a clean clone of 21793fe took 1 h 31 min of wall time (5,449 s), 0.8 minutes over the 90-minute bound and under the 120-minute limit, against the 60-minute aim; signoff itself took 5,349 s, and its runs add up to about 36,000 s of CPU (their wall times on one core each, summed). The block lane now ends with sram.toml, because the column bench on the drawn loads takes 6,380 s. The whole CI run on a clean clone of 0ff9d26 on the same kind of machine, with the same jobs, took 2 h 11 min (7,874 s), past the 120 minutes that CI allows: its marches took 1,996 s to 2,499 s each, and five march8 runs at once took about a third longer than one beside one other, so the runs slow each other on this machine (doc/design_notes.md, "CI time"). The 28 whole-macro runs of one CI (12 marches, march8, five standby runs, power, leakage, five model runs and the two window benches) hold about 3.9 GB each, because every kit MOSFET instance keeps its own copy of its binned model cards, so no more than five run at once in 24 GB, and with 12 marches two of the five jobs run three marches each, and the last march ended 4,860 s after signoff started. signoff/sram.toml runs with 5 jobs (`make JOBS=N check` changes it). Beside it one lane runs signoff/columns.toml (`COLUMN_JOBS=N`), then signoff/blocks.toml and signoff/array.toml (`BLOCK_JOBS=N`), each with 2 jobs, whose runs hold 0.5 GB to 2.3 GB. The lowest free memory seen during the run was 3.2 GB. The marches run the KLU solver with a 0.5 ns print step, a truncation-error tolerance of 1 and bypass=1 (doc/design_notes.md gives the evidence for each and the options that were tried and refused). Every `signoff run` of `make signoff` starts with glibc's malloc on transparent huge pages (`GLIBC_TUNABLES=glibc.malloc.hugetlb=1`), which took 14 % off a march8's CPU time with the same figures, and the column bench's largest time step is 50 ps in place of the 20 ps that its step argument forced (doc/design_notes.md, "CI time"). On a machine with 2 cores the 32,430 s of CPU would take about 4 h 30 min, past the 120 minutes that CI allows.

## Layout of the project

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file; sram_array.sp and sram16x16.sp (with sram16x16_blocks, the same top with a supply pin a block, for the power bench) are generated by scripts/gen_netlists.py, and array_loads.sp (the drawn array's wire loads) by scripts/gen_array_loads.py from the array's extraction |
| rtl/sram_ctrl.sv | the controller |
| rtl/sram16x16_model.sv | the real-number model of the macro, which instantiates the controller |
| benches/ | ngspice decks; harness, march, march8, power and standby are generated by scripts/gen_benches.py from scripts/patterns.py, leakage by scripts/gen_leakage.py, the model's block decks by scripts/gen_model_decks.py, reset_write by scripts/gen_reset_write.py, window_ss_cold and window_ff_hot by scripts/gen_window.py from doc/timing.csv and window_delays.csv (`make window-delays` measures the input buffers' delays that it holds); benches/ctrl/ holds the cocotb bench and the reset test; crossings.toml and crossings.txt hold the crossings outside CI, datasheet.toml the datasheet's characterisation |
| flow/ctrl/ | the controller's configuration, constraints and clock buffer for the stock OpenROAD flow, which make runs into build/ctrl/flow; scripts/extract_kit_cells.py extracts its kit cells from their layouts and scripts/ctrl_netlist.py converts it into build/ctrl/sram_ctrl.sp |
| scripts/ | netlist and bench generators, the array drawing and its plots, the march checker, the butterfly square, the model bench and its fit, the controller's bench and flow, the access, clock and timing tables and the datasheet's plots |
| tests/ | pytest tests of the scripts, and tests/faults/ with the planted faults |
| signoff/ | the configurations (sram.toml with the locked rows, the whole-macro benches, the model and the controller's bench and flow, columns.toml with the column and write-end benches, blocks.toml with the row-decoder and reset-in-write benches, array.toml with the drawn array and the check of its committed wire loads), the locked limits and the pending list |
| doc/ | the datasheet with its plots and recorded tables, the design review table, the design notes and the layout pictures |
