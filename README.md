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

Each figure names the run that made it and says where it comes from. "Extracted" means the array from its drawn layout (capacitance extracted by Magic) with the other blocks as schematics and estimated wires and the controller from its routed netlist; "schematic" means block netlists alone; "model" means rtl/sram16x16_model.sv with the parameters that the model bench fitted at that corner. signoff's table says "met on the schematic" for the whole-macro rows as well, because most of their blocks are schematics. The full list of what is not met or not built is signoff/pending.

"CI" is the whole .ci/run on a clean clone of commit a3f8ba3 on 8 cores, with an empty HOME. It failed (exit 2) after 1 h 40 min: signoff/array.toml and signoff/blocks.toml ended SIGNOFF PASS, with their planted faults caught, and signoff/sram.toml ended SIGNOFF FAIL on one item, model_agreement at sf, -40 C, 1.35 V, where the model bench's decoder deck gave no figure. Its reset pulses came 4 ns before the first read, and at that corner the routed controller's rst_ok rises 3.8 ns after CLK, so the read found its read-enable flip-flop still cleared. The decks now give the synchroniser's second edge 6 ns before the first read (doc/design_notes.md, "Model decks and the routed controller's reset"). Every other row of sram.toml was met in that run, and both of its planted faults were caught. No whole CI has run on the commit with the corrected decks.

| Figure | Limit | Value | Source | Run |
|---|---|---|---|---|
| march bits read back, every corner, 1.35 V and 1.98 V, and tt at 1.8 V | 512 of 512 | 512 in each of the 12 runs | extracted | CI, rows march_tt and march_all |
| access time, ss, -40 C, 1.62 V | 5.0 ns or less | 3.76 ns | extracted | CI, row access_1v62 |
| access time, ss, -40 C, 1.35 V | 12.0 ns or less | 7.63 ns | extracted | CI, row access_1v35 |
| access time, ss, -40 C, 1.62 V (stretch) | 3.5 ns or less | 3.76 ns, not met | extracted | CI, row access_1v62_stretch |
| read SNM, mean minus 3 sigma, 30 samples, 1.35 V, worst of five corners | 250 mV or more | 397 mV (sf, -40 C) | schematic | CI, row read_snm |
| write margin, mean minus 3 sigma, 30 samples, 1.35 V, worst of five corners | 300 mV or more | 366 mV (ss, -40 C) | schematic | CI, row write_margin |
| standby current, ff, 125 C, 1.98 V | 20 uA or less | 0.33 uA | extracted | CI, row standby_current |
| standby current, 125 C, 1.98 V, worst of five corners (stretch) | 5 uA or less | 4.27 uA (ss, 125 C), 0.33 uA or less elsewhere | extracted | CI, row standby_current_stretch |
| supply current, 50 MHz, tt, 1.8 V | 150 uA or less | 140.2 uA | extracted | CI, row supply_current |
| the same by block: decoder, controller, array, write drivers, read side | | 33.5, 22.1, 3.9, 34.9 and 45.8 uA | extracted | CI, bench power |
| precharge off before the addressed RWL rises, worst read, every corner | 0 ps or more | 279 ps (sf, -40 C, 1.98 V); 518 ps at ss, -40 C, 1.62 V | extracted | CI, rows march_pre_lead and march_pre_lead_1v62 |
| RWLR rise after the addressed RWL, worst read, every corner | 0 ps or more | 72 ps (ff, 125 C, 1.98 V) | extracted | CI, row march_rwl_lead |
| precharge restart after sae falls, worst read, every corner | 0 ps or more | 368 ps (ff, 125 C, 1.98 V) | extracted | CI, row march_pre_restart |
| CLK falling after sae rises, worst read, every corner | 0 ps or more | 3,457 ps (ss, -40 C, 1.35 V) | extracted | CI, row march_clk_fall_slack |
| replica sense margin, mean minus 3 sigma, 30 samples, 1.35 V, worst of five corners | 0 ps or more | 273 ps (fs, 125 C) | schematic | CI, row column_sense_margin |
| written bits lost as wde falls 300 ps before to 300 ps after WWL, sf, -40 C, 30 samples | 0 | 0 at 1.35 V and 1.98 V | schematic | CI, rows write_end_lost and write_end_unwritten |
| standby leakage by block, ff, 125 C, 1.98 V: array, periphery, controller | 1, 2 and 2 uA or less | 0.20, 0.055 and 0.073 uA | extracted array | CI, rows leakage_array, leakage_periphery, leakage_controller |
| row decoder glitch on an unaddressed word line, worst of five corners and ff at -40 C | 200 mV or less | 0.26 mV | schematic | CI, rows row_decoder_glitch and row_decoder_glitch_ff_cold |
| write word line from 1.5 ns after reset is asserted in a write's clock-high phase, worst of five corners | 200 mV or less | 0.0002 mV | schematic | CI, row row_decoder_reset_wwl |
| array, DRC errors in Magic and KLayout, LVS | 0, 0, match | 0, 0, match | layout | CI, signoff/array.toml |
| read through the extracted array and one column, tt, ss, -40 C and ff, 125 C | 4 of 4 | 4 | extracted | CI, row array_reads |
| model against transistors on access time, every corner at its own supply | 15 % or less | 3.5 % to 4.9 % at four corners in CI; 3.5 % to 5.5 % at all five in single runs with the corrected decks (5.5 % at sf, -40 C, 1.35 V) | model and extracted | CI and `signoff sim` of the model bench at each corner, row model_agreement |
| access time of the model, ss, -40 C, 1.62 V | 5 ns or less | 3.57 ns | model | CI, row model_access |
| failed checks of the cocotb bench around the model | 0 | 0 | model and controller RTL | CI, row ctrl_bench_failures |
| controller outputs unknown after reset, Icarus | 0 | 0 | controller RTL | CI, row ctrl_reset_unknown |
| setup slack of the routed controller, ss_n40C_1v35 and ff_n40C_1v95, 5 % derate | 0 ns or more | 0.28 ns | routed layout | CI, row ctrl_setup_slack |
| hold slack of the routed controller, same corners | 0 ns or more | 0.11 ns | routed layout | CI, row ctrl_hold_slack |
| routing, antenna and electrical violations of the routed controller | 0 | 0 | routed layout | CI, row ctrl_route_violations |
| lines of the routed netlist and SPEF that differ between CI's flow run and the one that the benches simulate | 0 | 0 | routed layout | CI, row ctrl_netlist_same |

The access time at every corner and supply is in the datasheet (doc/datasheet.md), from `make access-table`, which ran before the routed controller; the 10 marches of CI at the same points read 23 ps to 160 ps sooner on the routed controller, because the routed controller loads CLK with one clock buffer in place of 20 flip-flop clock pins.

The standby current at ss, 125 C, 1.98 V is 4.27 uA, under the stretch limit, where the synthesised controller gave 0.054 uA. The leakage bench puts 4.22 uA of it in the controller at that corner and 0.07 uA at ff, 125 C. The cause is not traced and is listed in signoff/pending.

The stretch access row is not met: 3.76 ns against 3.5 ns at ss, -40 C, 1.62 V. About 1.5 ns of it is the replica bitline's fall from RWLR to rdone, which the MIM capacitor slows for the sense margin against mismatch (doc/design_notes.md).

The kit's standard-cell netlists carry no junction areas (ad, as, pd, ps), so the controller's junction capacitance is left out. Every device of the analog blocks has them.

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

The project needs ngspice, Yosys, Icarus Verilog, Magic, netgen, KLayout, OpenROAD with its stock flow under $FLOW_HOME (default /opt/orfs/flow), the SKY130 PDK under $PDK_ROOT (default /opt/pdk), Python 3 with its venv module, and the `signoff` command, which judges every figure against the specification's limits. make builds the project's own Python environment in build/venv on first use, with numpy, scipy, matplotlib, pytest, klayout and cocotb 2.1.0 from the package registry. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that all that failed is listed in signoff/pending.

The march at the typical corner, at 1.35 V and 1.8 V, which fails unless every bit reads back and takes about 30 minutes on two cores (1,763 s on a clean clone of a580d67 with an empty HOME and the system Python, venv and flow included; 512 of 512 bits at both supplies):

    make march

It prints the march's figures at tt. The access time rows belong to ss, -40 C and are judged by `make check`.

The tests, which .ci/run calls after installing the system packages (the pytest tests of the scripts, then `signoff run` on every configuration in signoff/ and the pending list):

    make check

Both build what they need first: the controller through the stock flow, the netlists, the array's GDS and the benches.

Other targets: `make layout` builds build/gds/sram_array.gds, `make ctrl` the routed controller and its SPICE view, `make access-table` runs the march at every corner at 1.35 V, 1.62 V and 1.98 V (15 marches, about 71 minutes with five jobs on 8 cores) and writes doc/access_time.csv and doc/clock_times.csv, `make crossings` runs each block's shortest bench at the crossings of the specification's ranges that the locked corners leave out (benches/crossings.txt), `make timing` prints the CPU time and peak memory of the 8-cycle and 64-cycle march at tt, and `make timing-table`, `make cell-curves` and `make standby-temperature` write the datasheet's setup and hold, cell curves and standby CSVs in doc/ (benches/datasheet.toml), from which `make plots` draws its PNGs.

## Run time

CPU time and peak memory of one run of each bench, and the runs that one CI makes of it. The times are those of the CI run on a3f8ba3: each run's wall time on one core, from its deck's start to its last output, with up to seven runs beside each other; a run's CPU time is close to it, as every run is one thread. Peak memory is from single `signoff sim` runs under `/usr/bin/time` on the routed controller (march8, model) or from earlier runs of the same benches.

| Bench | Time a run | Peak memory | Runs in one CI | Time in one CI |
|---|---|---|---|---|
| march, 64 cycles, extracted array | 1,551 s to 1,871 s | 3.9 GB | 12 | 20,390 s |
| march8, 8 cycles, extracted array | 342 s | 3.9 GB | 1 | 342 s |
| standby, extracted array | 140 s to 192 s | 3.9 GB | 5 | 867 s |
| power, a supply a block, extracted array | 467 s | 3.8 GB | 1 | 467 s |
| leakage, extracted array | 346 s | 4.0 GB | 1 | 346 s |
| model: block benches, fit, Icarus and two reads of the macro with the extracted array | 38 s (sf, -40 C, which failed) to 567 s | 3.86 GB | 5, and 1 for the planted fault | 1,489 s, and 345 s |
| ctrl_bench: cocotb bench and reset test in Icarus | 1 s | 0.10 GB | 1, and 1 for the planted fault | 2 s |
| ctrl_flow: the stock OpenROAD flow, its timing at two corners and the comparison with the benches' netlist | 58 s | 0.60 GB | 1, and 1 in make | 116 s |
| row_decoder | 292 s to 316 s | 1.2 GB | 6 | 1,827 s |
| column, nominal and mismatch samples | 21 s to 51 s | 0.6 GB | 155, and 5 for the planted fault | 5,314 s, and 163 s |
| write_end, one mismatch sample | 18 s to 33 s | 0.51 GB | 60 | 1,460 s |
| snm, one mismatch sample | 1 s to 2 s | 0.11 GB | 150 | 258 s |
| wm, one mismatch sample | under 1 s | 0.11 GB | 150 | 50 s |
| signoff/array.toml: DRC, LVS, extraction, three array_read runs and the layout fault | about 180 s in all | 2.33 GB | 1 | about 180 s |

The whole CI run on a clean clone of a3f8ba3 took 1 h 40 min of wall time (5,980 s) and 33,467 s of CPU (33,128 s user, 339 s system), against the 60-minute aim and the 90-minute bound, under the 120-minute limit. The CI run on 1d7cf86 had taken 1 h 19 min and 26,969 s. Every kind of run took longer in this one, the column and row-decoder benches, which hold no controller, by 30 % to 50 % as much as the marches (a fifth), so most of the difference is not the routed controller; it was not measured further. The 26 whole-macro runs of one CI (12 marches, march8, five standby runs, power, leakage, five model runs and the model's planted fault) hold about 3.9 GB each, because every kit MOSFET instance keeps its own copy of its binned model cards, so no more than five run at once in 24 GB. signoff runs the main configuration with 5 jobs (`make JOBS=N check` changes it) and the block configuration beside it with 2 (`BLOCK_JOBS=N`), whose runs hold 0.6 GB each. signoff/array.toml runs first and alone. The marches run the KLU solver with a 0.5 ns print step, a truncation-error tolerance of 1 and bypass=1 (doc/design_notes.md gives the evidence for each and the options that were tried and refused). On a machine with 2 cores the 33,467 s of CPU would take about 4 h 40 min, past the 120 minutes that CI allows.

## Layout of the project

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file; sram_array.sp and sram16x16.sp (with sram16x16_blocks, the same top with a supply pin a block, for the power bench) are generated by scripts/gen_netlists.py |
| rtl/sram_ctrl.sv | the controller |
| rtl/sram16x16_model.sv | the real-number model of the macro, which instantiates the controller |
| benches/ | ngspice decks; harness, march, march8, power and standby are generated by scripts/gen_benches.py from scripts/patterns.py, leakage by scripts/gen_leakage.py, the model's block decks by scripts/gen_model_decks.py, reset_write by scripts/gen_reset_write.py; benches/ctrl/ holds the cocotb bench and the reset test; crossings.toml and crossings.txt hold the crossings outside CI, datasheet.toml the datasheet's characterisation |
| flow/ctrl/ | the controller's configuration, constraints and clock buffer for the stock OpenROAD flow, which make runs into build/ctrl/flow and scripts/ctrl_netlist.py converts into build/ctrl/sram_ctrl.sp |
| scripts/ | netlist and bench generators, the array drawing and its plots, the march checker, the butterfly square, the model bench and its fit, the controller's bench and flow, the access, clock and timing tables and the datasheet's plots |
| tests/ | pytest tests of the scripts, and tests/faults/ with the planted faults |
| signoff/ | the configurations (sram.toml with the locked rows, the whole-macro benches, the model and the controller's bench and flow, blocks.toml with the column, write-end and reset-in-write benches, array.toml with the drawn array), the locked limits and the pending list |
| doc/ | the datasheet with its plots and recorded tables, the design review table, the design notes and the layout pictures |
