# heldread: a 256-bit SRAM macro for SKY130

sram16x16 is a synchronous SRAM hard macro of 16 words by 16 bits with one read/write port, for automotive and industrial controllers on SKY130. It runs from 1.35 V to 1.98 V and from -40 C to 125 C. Each bit is a read-decoupled 10T cell: a 6T core with wide write access nFETs and a 4T single-ended read buffer, so a read never loads the storage nodes and read stability equals hold stability. A read discharges a precharged read bitline through the buffer, a pFET-skewed inverter senses it, and a replica read bitline of four discharging cells and a MIM capacitor times the sense enable, so the sense moment follows supply, temperature and corner without trim.

Every analog block is a hand-written SPICE subcircuit on nfet_01v8 and pfet_01v8. The controller is SystemVerilog, synthesised by Yosys to sky130_fd_sc_hd cells and simulated at transistor level from the kit's cell netlists.

```
 CLK  A[3:0]           CS WE RST_N D[15:0]
  |     |                 |
  |  +--v-----------------+-----+            +------------------------------+
  +->| row_decoder              | WWL[15:0]  | sram_array                   |
  |  | clock buffer, address    |----------->| 16 x 16 bitcells             |
  |  | flip-flops, predecode,   | RWL[15:0]  | + replica column (RRBL)      |
  |  | NOR rows, dummy row,     |----------->|                              |
  |  | WL drivers, RWLR driver  | RWLR       +--+---------------+--------+--+
  |  +------^-----------^-------+               |WBL/WBLB[15:0] |RBL     |RRBL
  |         |rd_en,wr_en|                       |               |        |
  |  +------+-----------+-------+  din_q, wde +-+-------------+ +-v------+ +-v-------------+
  +->| sram_ctrl (SV, hd cells) |------------>| write_driver | |read_col| | replica_sense |
     | CS/WE/D registers, reset |             | x16          | |x16     | | precharge,    |
     | synchroniser, sequencer  |--pre_n----------------------->|        | | keeper, inv,  |
     +------------^-------------+                               |latch<--+-| sae buffer    |
                  | rdone, sae                                  +--+-----+ +------+--------+
                  +------------------------------------------------|--------------+
                                                                   v Q[15:0]
```

## Results

All figures below are from the schematic with estimated wire loads (spice/wires.sp). The array is not drawn yet, so no figure is from the extracted layout and none is from the model. Each figure names the run that made it: a `signoff sim signoff/sram.toml` run, or the `signoff run signoff/sram.toml` of the whole CI run on a clean clone (CI below). The full list of what is not met or not built is signoff/pending.

| Figure | Limit | Value | Run |
|---|---|---|---|
| march bits read back, tt, 1.8 V | 512 of 512 | 512 | `march --corner tt --at vdd=1.8` |
| access time, tt, 1.8 V | | 2.38 ns | `march --corner tt --at vdd=1.8` |
| access time, ss, -40 C, 1.62 V | 5.0 ns or less | 3.80 ns | `march --corner ss_cold --at vdd=1.62` |
| access time, ss, -40 C, 1.35 V | 12.0 ns or less | 8.04 ns | `march --corner ss_cold --at vdd=1.35` |
| read SNM, mean minus 3 sigma, 30 samples, 1.35 V, worst of five corners (sf, -40 C) | 250 mV or more | 413 mV | CI, row read_snm |
| write margin, mean minus 3 sigma, 30 samples, 1.35 V, worst of five corners (fs, 125 C) | 300 mV or more | 338 mV | CI, row write_margin |
| replica sense margin, mean minus 3 sigma, 30 samples, 1.35 V, worst of five corners (fs, 125 C) | 0 ps or more | 251 ps | `column --corner fs_hot` |
| standby current, ff, 125 C, 1.98 V | 20 uA or less | 0.42 uA | CI, row standby_current |
| supply current, 50 MHz, tt, 1.8 V | 150 uA or less | 122 uA | CI, row supply_current |
| row decoder glitch on an unaddressed word line, worst of five corners (fs, 125 C) | 200 mV or less | 0.25 mV | CI, row row_decoder_glitch |
| RWLR rise after the addressed RWL, worst of the five corners and ff at -40 C (ff, -40 C, 1.98 V) | 0 ps or more | 62.6 ps | CI, row row_decoder_rwl_lead_ff_cold |

The 64-cycle march at every corner, from the `signoff run signoff/sram.toml` of a whole CI run on a clean clone (schematic): every run read back 512 of 512 bits. Access time, clock to data, slowest read of the march, in ns:

| Corner | 1.35 V | 1.62 V | 1.98 V |
|---|---|---|---|
| tt, 27 C | 5.03 | 2.99 | 2.01 |
| ss, -40 C | 8.04 | 3.80 | 2.30 |
| ff, 125 C | 3.58 | 2.44 | 1.78 |
| sf, -40 C | 6.99 | 3.12 | 1.90 |
| fs, 125 C | 4.84 | 3.14 | 2.23 |

The replica sense margin at the other corners, mean minus 3 sigma of 30 samples at 1.35 V: 526 ps at tt (CI), 870 ps at ss, -40 C, 310 ps at ff, 125 C, and 592 ps at sf, -40 C (`column --corner ss_cold`, `ff_hot`, `sf_cold`).

The supply current is not split by block, because the macro has one VDD net and the controller's kit cells share it. The kit's standard-cell netlists carry no junction areas (ad, as, pd, ps), so the controller's junction capacitance is left out. Every device of the analog blocks has them.

## Use

The project needs ngspice, Yosys, Python 3 with numpy, scipy, matplotlib and pytest, the SKY130 PDK under $PDK_ROOT (default /opt/pdk), and the `signoff` command, which judges every figure against the specification's limits. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that all that failed is listed in signoff/pending.

The march at the typical corner, at 1.35 V and 1.8 V:

    make march

The tests, which .ci/run calls after installing what they use (the pytest tests of the measurement scripts, then `signoff run` on every configuration in signoff/ and the pending list):

    make check

`make timing` prints the CPU time and peak memory of the 8-cycle and of the 64-cycle march at tt.

## Run time

| Run | CPU | Peak memory |
|---|---|---|
| 8-cycle march, tt, 1.8 V | 237 s (228 s user, 8.6 s system), 236 s wall | 3.76 GB (3,756,568 kB) |
| 64-cycle march, tt, 1.8 V | 1535 s (1526.5 s user, 8.5 s system), 1532 s wall, beside two other marches | 3.76 GB (3,760,800 kB) |
| whole CI run, clean clone, 5 jobs | 5786 s wall (5755 s of it in `signoff run`), within CI's 120 minutes | |

Each whole-macro run spends about 130 s of its time setting up the kit MOSFET instances, each of which copies the binned model cards, before the transient starts. The marches run the KLU solver with a 0.5 ns print step and a truncation-error tolerance of 1 (doc/design_notes.md gives the evidence). A whole-macro run holds about 3.8 GB, so signoff runs with 5 jobs (`make JOBS=N check` changes it) to leave room in 24 GB for the small benches.

## Layout of the project

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file; sram_array.sp and sram16x16.sp are generated by scripts/gen_netlists.py |
| rtl/sram_ctrl.sv | the controller |
| benches/ | ngspice decks; march, march8, power and standby are generated by scripts/gen_benches.py from scripts/patterns.py |
| scripts/ | netlist and bench generators, the march checker and the butterfly square |
| tests/ | pytest tests of the measurement scripts, and tests/faults/ with the planted faults |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review table and the design notes |
