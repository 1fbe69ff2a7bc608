# Design notes

Design failures met while building the macro, each with its cause and its fix.

## Replica margin lost to mismatch at ss, -40 C, 1.35 V

The first replica column had one discharging cell and no added load. The column bench at ss_cold and 1.35 V read correctly at nominal, with rdone 226 ps after the data sense output, but 30 mismatch samples gave a sigma of 269 ps, a mean minus 3 sigma of -584 ps, and one sample whose rdone came 320 ps before the data sense output. Such a sample would latch a 0 before the bitline had been sensed.

The cause is the pFET threshold at that corner. At 1.35 V and -40 C the pFET-skewed sense inverter and the replica inverter both trip only when their bitline is within about 0.15 V of ground, so both edges sit in the slow tail of the discharge, where cell current mismatch moves them most. The single replica cell added its own mismatch to that of the data cell.

Four replica cells now discharge RRBL together, so the replica's current mismatch averages out, and a MIM capacitor on RRBL makes it fall about twice as slowly as a data bitline. With 128 fF (8 um by 8 um) the same 30 samples gave a mean minus 3 sigma of 394 ps at ss_cold and 342 ps at sf_cold, but the fast-pFET corner fs_hot was the closest, so the capacitor is now 162 fF (9 um by 9 um): at 1.35 V and 30 samples, fs_hot gave +161 ps and ff_hot +265 ps on the first column bench (its flaw is the note below; the corrected bench gives +251 ps at fs_hot). The nominal cost is about 0.23 ns of wordline-to-Q delay at tt and 1.8 V (measured with the 128 fF capacitor). The case is kept as the project's `column_sense_margin` row. A row with samples runs them at the typical corner unless it names its corners, and a whole CI run showed that this row had run at tt alone; it now names all five corners.

## A longer sense nFET made the margin worse

A first try at the same margin gave the data sense inverter's nFET a length of 0.5 um, to lower its trip point and so sense earlier. At fs_hot and 1.35 V the column bench gave a mean minus 3 sigma of -174 ps: the longer nFET added its own threshold mismatch and slowed the falling sense output as much as it moved the trip. The sense nFET is back at 0.15 um, and the margin comes from the replica side.

## Edge times that moved with the time step

The 8-cycle march at tt and 1.8 V gave access times from 2.03 ns to 2.18 ns depending only on the print step and the truncation-error tolerance (trtol): 2.150 ns at 0.1 ns and the default tolerance of 7, 2.177 ns at 0.5 ns, 2.062 ns at 0.05 ns, 2.034 ns at 0.5 ns with trtol=1. The cause is the step control: with the default tolerance the simulator takes steps of several hundred picoseconds across the slow bitline discharge and places the sense edges late. The whole-macro marches now run at a 0.5 ns print step with trtol=1, within 30 ps of the 0.05 ns run and faster than the 0.1 ns default run. The KLU matrix solver gave the same edges as the sparse one within 1 ps at 0.1 ns, in 70 % of the transient time.

## The column bench wrote all 16 rows at once

In the first CI run, the column bench at fs_hot and 1.98 V gave no figure for column_reads and column_writes: read 1 returned 0 where row 0 had been written with 1, and read 2 then had no falling edge to time. The bench preset rows 1 to 15 by writing them together with row 0. At fast nFET, slow pFET and 125 C, the 16 cells that held 0 pulled WBL down through their access devices to 0.07 V against the driver's pFET, and 16 pull-ups held WBLB at 0.56 V to 0.76 V against its nFET, so no cell was written and row 0 kept its power-up 0. The macro writes one row at a time, and the 64-cycle march at fs_hot passed at 1.35 V, 1.62 V and 1.98 V.

The fix is in the bench, not the driver: rows 1 to 15 start at 1 by .ic and are written to 0 one row at a time before read 3, and the bench gives no figure unless rows 1 and 15 are in the state that the reads assume. With the corrected bench, the replica sense margin at fs_hot and 1.35 V is +251 ps (mean minus 3 sigma, 30 samples), where the first bench gave +161 ps.

## False points in the butterfly sweeps under KLU

In the same CI run, 12 of 150 snm samples gave no figure: the butterfly script refused a hold curve with a rising step. In the one sample examined (tt, sample 3), the hold sweep held single points with q near 0 V between neighbours at 0.5 V to 1.3 V, and its log had gmin-stepping notes. The configuration selects the KLU solver for the marches, and the same deck with the sparse solver gave a smooth curve for the same sample (tt, sample 3: 536.6 mV). The snm deck now selects the sparse solver itself; at tt, all 30 samples give a figure, 509.7 mV at mean minus 3 sigma. The script's refusal of a curve that rises faster than unity gain stays: it is what caught the false points.

## Replica column that LVS could not match

The schematic's replica column held bare 4T read buffers for the four discharging cells and the twelve loads on RRBL, and twelve more bare buffers that only loaded RWLR, while the drawing tiles the full 10T cell everywhere. LVS could not match the two. The replica and load cells are now full 10T tiles in both, with their storage node strapped (VSS for the discharging cells, VDD for the loads), their write word line tied low and their write bitlines at VSS. A dummy edge row of 17 such tiles carries RWLR to twelve read gates, so RWLR has the 16 read gates of a data RWL, and every RBL and RRBL sees 17 tiles.

## DRC findings on the bit cell

Magic's full rules found a poly contact 0.20 um from the sense pFET's p-diffusion (licon.9 and psdm.5a, eight places), which the kit's KLayout deck did not flag. The pFET row was moved so that every poly contact sits 0.235 um clear of p-diffusion. When the tile was compacted, the kit's KLayout deck found a narrow neck where two nitride poly-cut bands overlapped by only 0.1 um (npc.1). The read buffer's band now reaches the core's band with an overlap of 0.28 um by 0.27 um.

Each tile's implants stop at its sides, and its tap rows run on into the next tile. A tap row that reaches the tile's side at the array's left or right edge ends on its implant's edge, with no enclosure where nsd.5 and psd.5 ask 0.125 um: 36 places, both ends of the 18 tap rows. Neither the kit's KLayout deck nor Magic's rules, as the drc check of signoff/array.toml runs them, report an enclosure of zero. The tiles of column 0 and of the replica column therefore stop their tap rows 0.125 um inside the array's sides, and at the left the first tap contact keeps 0.12 um of tap beyond it. Magic's extraction of the array (`signoff extract signoff/array.toml`) is the same byte for byte with the rows cut short as without. scripts/check_implants.py counts the implants' enclosure of every diffusion and tap, ends on an implant's edge included; tests/test_draw_array.py runs it on the drawn array and on the planted fault tests/faults/tap_to_array_edge.patch, which lets the tap rows run to the array's sides and gives 36.

## Standby bench and the extracted array

With the extracted array, the standby bench failed at once with an .ic syntax error. Its .ic lines named the cells' storage nodes hierarchically (xsram.xarr.xr0c0.q), but the extracted array is flat, and signoff renames such a probe only when the extracted cell is instantiated in the deck itself. The bench generator now writes the flat names (xsram.xarr.xr0c0_q), so the standby bench runs only with the extracted array.

## Drawn wire loads against the estimates

The extracted array carries about twice the wire capacitance that spice/wires.sp had estimated: 23 fF to 25 fF on a read word line and 25 fF on RWLR (12.5 fF estimated), 27 fF on a write word line, 12.5 fF on a read bitline, 12.3 fF on RRBL and 13.4 fF on a write bitline (7 fF estimated). The 17 columns span about 93 um, where 80 um had been estimated for the column bus. The row decoder bench now loads its word lines with the drawn values, and the column bus estimate is 14 fF. The 8-cycle march at tt, 1.8 V gave an access time of 2.46 ns with the extracted array and the precharge driver, against 2.37 ns with the estimated wires and the controller's precharge release, and the supply current at 50 MHz rose from 123 uA to 135 uA.

## Precharge still on as the read word line rose

On the 8-cycle march at ss, -40 C, 1.62 V, pre_n came from a kit o21a_1 in the controller that drove the 17 precharge gates and the column bus. It crossed half supply with the addressed RWL (1.54 ns against 1.56 ns after CLK) and reached 90 % of the supply 0.37 ns later, so every precharge pFET still conducted while the read stacks began to pull their bitlines down. The column bench never showed it, because there precharge is released 0.5 ns before RWL by a bench buffer.

Precharge is now released by precharge_driver, a NOR of rd_en and RWLR followed by a sized bus driver, and the controller no longer drives pre_n. The march prints, for every read, the addressed RWL rising minus pre_n reaching 90 %, and the rows march_pre_lead and march_pre_lead_1v62 hold it at 0 ps or more.

The first cut gave the NOR 1.0 um nFETs and 2.0 um pFETs. On the 8-cycle march at ss, -40 C, 1.35 V it moved RWLR 158 ps and the access time 170 ps later (8.19 ns against 8.02 ns), because rd_en comes from a weak kit gate that also drives the word-line enables, and the NOR's 3 um of gate slowed its rising edge. With 0.84 um nFETs and 1.0 um pFETs the same march gave 8.05 ns, and the precharge lead grew from 128 ps to 149 ps at ff, 125 C, 1.98 V, since rd_en itself now rises sooner. At ss, -40 C, 1.35 V the lead is 388 ps.

## Write margin widened with a longer cell pull-up

Write margin was the thinnest binding row, 338 mV against 300 mV at fs, 125 C (mean minus 3 sigma of 30 samples at 1.35 V). The cell pull-up was made longer, since a weaker pull-up gives way sooner to the write access device and costs no cell area across the pull-up's width. With 30 samples at 1.35 V the margins at the worst corner were:

| Pull-up length | Write margin, fs, 125 C | Read SNM, sf, -40 C |
|---|---|---|
| 0.25 um | 338 mV | 413 mV |
| 0.35 um | 357 mV | 404 mV |
| 0.50 um | 376 mV | 397 mV |

The cell pull-up is now 0.5 um long. Read SNM falls by 16 mV at its worst corner and keeps 147 mV above its limit.

## Simulator options for the marches

`.option bypass=1` skips the evaluation of a device whose terminal voltages have not moved since the last iteration. It was tried on the 8-cycle march against the present settings (KLU, trtol=1, 0.5 ns print step), at tt, 1.8 V and at ss, -40 C, 1.35 V, before the precharge driver was added:

| Corner | Settings | CPU | Bits | Access | CLK to RWLR | CLK to rdone | CLK to sae |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V | present | 251 s | 64 | 2.3741 ns | 1.1227 ns | 1.9080 ns | 2.0844 ns |
| tt, 1.8 V | bypass=1 | 201 s | 64 | 2.3743 ns | 1.1227 ns | 1.9079 ns | 2.0843 ns |
| ss, -40 C, 1.35 V | present | 251 s | 64 | 8.0213 ns | 3.9615 ns | 6.5721 ns | 7.1332 ns |
| ss, -40 C, 1.35 V | bypass=1 | 195 s | 64 | 8.0191 ns | 3.9620 ns | 6.5739 ns | 7.1334 ns |

Every printed edge stayed within 3 ps, against a bar of 20 ps, so the march decks set bypass=1. The option is not set for the standby and power benches, whose figures are currents through devices that barely move, nor for the block benches, on which it was not tried.

Three more options were tried on the same two 8-cycle marches, with the precharge driver and the extracted array, five runs at once, each run's CPU time from `/usr/bin/time`:

| Corner | Settings | CPU | Bits | Access | CLK to rdone | RWL lead | Precharge lead |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V | present (KLU, trtol=1, bypass=1) | 287 s | 64 | 2.4607 ns | 1.9937 ns | 100.5 ps | 203.8 ps |
| tt, 1.8 V | method=gear | 368 s | 64 | 2.4597 ns | 1.9904 ns | 100.5 ps | 202.0 ps |
| tt, 1.8 V | reltol=2e-3 | 247 s | 64 | 2.4657 ns | 1.9986 ns | 101.1 ps | 198.5 ps |
| tt, 1.8 V | reltol=3e-3 | 241 s | 64 | 2.4727 ns | 2.0001 ns | 99.5 ps | 197.1 ps |
| tt, 1.8 V | vntol=1e-4 | 282 s | 64 | 2.4615 ns | 1.9928 ns | 100.1 ps | 204.5 ps |
| ss, -40 C, 1.35 V | present | 267 s | 64 | 8.3923 ns | 6.9495 ns | 280.0 ps | 461.6 ps |
| ss, -40 C, 1.35 V | method=gear | 350 s | 64 | 8.4094 ns | 6.9417 ns | 275.3 ps | 470.4 ps |
| ss, -40 C, 1.35 V | reltol=2e-3 | 240 s | 64 | 8.4094 ns | 6.9535 ns | 262.0 ps | 449.3 ps |
| ss, -40 C, 1.35 V | reltol=3e-3 | 233 s | 64 | 8.4914 ns | 7.0184 ns | 273.3 ps | 416.5 ps |
| ss, -40 C, 1.35 V | vntol=1e-4 | 283 s | 64 | 8.3913 ns | 6.9481 ns | 271.8 ps | 466.9 ps |

Gear integration is slower at both corners. A wider vntol saves nothing. reltol=3e-3 moves the access at ss, -40 C by 99 ps and fails the 20 ps bar. reltol=2e-3 passes it, with the access 17 ps later and the RWL lead 18 ps smaller at ss, -40 C, for 10 % to 14 % less CPU. It is not adopted: the saving is about seven minutes of a whole CI run, not enough to bring it within 60 minutes (see CI time), and it spends nearly all of the 20 ps bar at the corner where the access rows are judged.

A third round tried the charge and current tolerances and a wider step cap on the same two 8-cycle marches, on commit 40c0536, with every printed edge compared against the present settings run in the same batch. Iteration counts are given beside CPU time, because three repeats of the present settings spread over 230 s to 253 s at tt under load:

| Settings | Iterations, tt | Iterations, ss, -40 C | Largest shift, tt | Largest shift, ss, -40 C |
|---|---|---|---|---|
| present | 10,528 | 10,599 | | |
| reltol=2e-3 | 8,641 | 8,265 | 6.7 ps | 21.8 ps (CLK to RWLR) |
| chgtol=1e-13 | 5,608 | 5,418 | 95 ps | 266 ps (access) |
| chgtol=3e-14 | 7,863 | 7,237 | 8.1 ps | 36.8 ps (CLK fall slack) |
| chgtol=2e-14 | 8,775 | 8,498 | 7.8 ps | 34.0 ps (precharge lead) |
| abstol=1e-11 | 10,365 | 10,671 | 2.2 ps | 1.2 ps |
| maximum step 10 ns in place of 0.5 ns | 9,736 | 10,255 | 0.2 ps | 0.9 ps |

The charge tolerance is where the time goes: 1e-13 halves the iterations at both corners. No tolerance that saves a useful share stays within the 20 ps bar at ss, -40 C, 1.35 V, where the edges move by tens of picoseconds as soon as time points are removed, and reltol=2e-3 no longer passes on this netlist either. The two options that pass save 3 % to 8 % of the iterations, which CPU times under load cannot tell apart from noise, so none is adopted. Idle stretches of a cycle still hold about 50 time points in 10 ns, set by the 100 ps input and clock edges, and most points lie in the read windows.

The step argument of the block benches caps their time step. At 0.2 ns in place of 20 ps, the column bench ran 2.6 times faster, but its sense margin at fs, 125 C, 1.35 V came out 286 ps against 250 ps (mean minus 3 sigma, 30 samples). At 0.2 ns in place of 50 ps the row decoder bench at ff, 125 C, 1.98 V put the read word line 20 ps later. Both benches keep their steps; they run beside the marches and do not set the CI's length.

## Write end at sf, -40 C

The write-end bench writes one row of 16 cells through their own write drivers and the decoder's WWL driver, and sweeps wde falling from 300 ps after to 300 ps before WWL falling, in 50 ps steps, with 30 mismatch samples at sf, -40 C. No cell lost its value at 1.35 V or at 1.98 V. With the estimated wire loads of the first cut, a stored 0 rose by at most 0.54 mV at 1.35 V and 119 mV at 1.98 V, where the drivers are fast against the word line. A single run out to 1,000 ps before WWL lost nothing either, because the write driver takes about 450 ps at 1.35 V from wde falling to a write bitline rising, so the bitlines come back after WWL is down. A calibration run in the same sample sets the skew at the nets, not at the sources, and every write's measured skew must lie within 20 ps of its target or the run gives no figure. The first cut used a 0.1 ns time step for the calibration and a 50 ps step for the sweep, and the skew came out 20 ps off. Both runs now use 50 ps.

## Leakage windows at the cold crossings

The leakage bench gives no figure when its two averaging windows differ by more than 5 %. At ss, -40 C the decoder leaked 0.26 nA in the first window and 0.33 nA in the second, and the run was voided for a drift that no budget could feel. The windows must now agree within 5 % or within 1 nA. The leakage figures are printed in uA, and their row units are marked as printed, since signoff took 0.0015 uA for a figure without its prefix.

## Crossings

`make crossings` runs each block's shortest bench (snm, wm, row_decoder, column, write_end and leakage) once at the crossings that the locked corners leave out: ss, -40 C at 1.35 V and 1.98 V, ff, 125 C at 1.35 V, ff, -40 C at 1.98 V, and the column with the passives at their low corner against ff and fs transistors at 125 C, and at their high corner against ss and sf transistors at -40 C. It was first run before the replica cells became full 10T tiles and before the row decoder bench took the drawn word-line loads, and was run again on the final netlists, with rows added for the column's reads and writes at each of its six crossings. In that run every block worked and every row was met; the results are in benches/crossings.txt.

The thinnest figure is the replica sense margin at fs, 125 C with low passives: 101.7 ps at mean minus 3 sigma of 30 samples at 1.35 V (102.4 ps in the first run), against 250 ps with the passives of fs_hot, because the smaller MIM capacitor makes RRBL fall sooner. It is kept as the crossing row `crossing_sense_margin` in benches/crossings.toml. The column's six crossings were run again on the drawn array's loads, and this figure is now 40.1 ps ("Column bench on the drawn array's loads"); the other blocks' crossings were not rerun. The other thinnest figures at the crossings: read SNM 472 mV (ff, 125 C, 1.35 V), write margin 366 mV (ss, -40 C, 1.35 V), RWLR lead over the addressed RWL in the decoder 63.5 ps (ff, -40 C, 1.98 V), a decoder glitch of 0.15 mV, no written bit lost at the end of a write, and standby leakage of 0.14, 0.037 and 0.040 uA for array, periphery and controller (ff, 125 C, 1.35 V).

## Write-end deck without its wire loads

In the first whole CI run with the drawn array, all 60 write-end runs gave no figure: ngspice stopped on an unknown subcircuit, word_line_wire. The deck had been written against spice/wires.sp while the array was still estimated, and the word-line and bitline wire estimates left that file when the array was drawn. The deck now defines its own loads with the drawn values (27 fF on WWL, 13.4 fF on a write bitline), and with them no cell lost its value at sf, -40 C at 1.35 V or 1.98 V (30 samples each; a stored 0 rose by at most 0.45 mV and 105 mV). The deck now takes them from spice/array_loads.sp (27.3 fF on WWL, 13.4 fF and 13.8 fF on the two write bitlines, see "Column bench on the drawn array's loads").

## CI time

The first whole CI run with the drawn array took 1 h 42 min on 8 cores, against the 60-minute aim and the 120-minute limit. Five jobs fit in memory beside each other, and signoff ran the 12 marches first, then the 165 column runs, the 60 write-end runs and the rest of the small benches on the same five jobs, so three cores idled for most of the run and the small benches ran last, for about 30 minutes. The column and write-end benches, which hold 0.6 GB a run, now form signoff/blocks.toml, which the Makefile runs beside signoff/sram.toml. The row decoder stays in sram.toml, because its runs hold 1.2 GB each.

A trial beside five whole-macro runs ran out of memory: a `signoff sim` of the column with mismatch starts one worker a core, and with two of them the kernel killed two marches. With five whole-macro runs at 3.94 GB, two block runs of 0.6 GB left 2.4 GB of the 24 GB free at the peak of the next whole CI run, so the block configuration runs with two jobs, not three.

The whole CI run on a clean clone of 5560a07 took 1 h 14 min, with 27,899 s of CPU. The 20 whole-macro runs (12 marches, march8, five standby runs, power and leakage) took 19,073 s of it, and no more than five of them fit in memory at once, so they need about 64 minutes on their own. The 60-minute aim would need each march about a third cheaper. No simulator option tried so far gives that within the 20 ps bar (see "Simulator options for the marches"), and the memory of a run is set by the kit, whose every MOSFET instance keeps its own copy of its device's binned model cards (48 of them for nfet_01v8).

The whole CI run on a clean clone of 4c7f55d, with the model bench, the controller's bench and flow and their planted faults added, took 1 h 6 min, with 23,445 s of CPU. The 12 marches took 14,180 s against 17,013 s before, 17 % less. The new read-enable flip-flop shortened the access time at every corner and supply of the access table, but no march was timed alone on both controllers, so how much of the saving it accounts for is not known. The 26 whole-macro runs (12 marches, march8, five standby runs, power, leakage, five model runs and the model's planted fault) took about 16,500 s and need about 55 minutes on five jobs, and the whole run's CPU time would fill 49 minutes of all 8 cores. The 60-minute aim is still missed by 6 minutes.

The whole CI run on a clean clone of 1d7cf86, after the read enable moved into the row decoder, took 1 h 19 min, with 26,969 s of CPU. The 12 marches took 16,929 s, a fifth more than on 4c7f55d, and the 26 whole-macro runs about 19,700 s, which need 66 minutes on five jobs. The 15 marches of `make access-table` on the same netlists took 1,181 s to 1,623 s each, so the march itself is slower, not the CI machine. The cause was not measured; the new circuits add about 60 transistors to some 4,700, so the extra time points, not the devices, are the likely cost. A third round of simulator options (above) found no tolerance that cuts the marches within the 20 ps bar.

The whole CI run on a clean clone of a3f8ba3, with the routed controller in every bench, took 1 h 40 min, with 33,467 s of CPU, and failed on the model bench at sf, -40 C, 1.35 V (see "Model decks and the routed controller's reset"). The 12 marches took 20,390 s, against 16,929 s on 1d7cf86, but the column runs, which hold no controller, took 5,314 s against 4,047 s and the row decoder's 1,827 s against 1,085 s, so most of the difference lay outside the controller; it was not measured further. A reviewer's block decks shared its first minutes. Earlier, the history of which commit each README figure came from was kept in the README: the README now names only the CI run that made its figures, and this section keeps the CI runs.

The next CI, on a clean clone of 5d9b658, passed in 1 h 55 min on the machine that takes each landing, 5 minutes inside the 120-minute limit. signoff runs a configuration's benches in the order of its rows, and sram.toml lists the 12 marches first, so two of its five jobs ran three marches each, while the other three took the row decoder's 1,827 s, the snm and wm samples and the other whole-macro runs and ran past them. The planted fault on the replica capacitor then reran the whole model bench at ss, -40 C, after the rows, alone (about 350 s). Three changes took the row decoder, the planted fault's macro run and the array's configuration off that path. The row decoder's bench and rows moved to blocks.toml. model_access now comes from its own bench, model_fit, which runs the model's block benches, fit and Icarus without the macro run (32 s), so the fault reruns no whole-macro simulation. signoff/array.toml runs after blocks.toml in the lane beside sram.toml instead of first and alone.

The whole CI run on a clean clone of 4c4ac80, with those changes, the reset_write bench and the controller with its integrated clock gate, took 1 h 25 min (5,089 s), with 32,430 s of CPU, and passed. The 12 marches took 19,156 s. The last march ended 4,860 s after signoff started, and sram.toml's faults took 42 s after it. The lane of blocks.toml and array.toml ended 650 s before sram.toml. The lower bound now is the three marches that two of the five jobs run one after another, so the CI time follows the marches' own cost; a sixth whole-macro job would need about 3.9 GB more than the 24 GB allow. An option trial on the 8-cycle march with the largest time step raised from 0.5 ns to 2 ns (`.tran 0.5n 240n 0 2n`) kept every printed edge within 4 ps at tt, 1.8 V and at ss, -40 C, 1.35 V, but saved 9 % of the time points and only 1.6 % of the CPU time at ss, -40 C (316 s against 321 s), because the idle points it removes are cheap, so it is not adopted.

The whole CI run on a clean clone of 21793fe, with the column bench on the drawn loads, the decoder's wires, the read cut, the read-abort rows and the model's checks, passed in 1 h 31 min (5,449 s, signoff 5,349 s), 0.8 minutes over the 90-minute bound. The 12 marches took 20,925 s, and sram.toml's last run ended at about the same time as the lane. The lane became the longer path: its 155 column runs took 6,380 s of CPU against 4,679 s, and with write_end, the row decoder, reset_write, the planted fault and array.toml it held two jobs for the whole run. The memory left free fell to 2.0 GB while the lane ran the row decoder beside five whole-macro runs, so a third lane job fits only for the column and write-end benches (0.67 GB a run); splitting those into a configuration of their own run on three jobs is the next step, not built yet.

The column and write-end benches then formed signoff/columns.toml, run first in the lane on three jobs, and the read-abort bench moved from sram.toml into a configuration of its own, run on one job in the same lane. The power bench over every row took 633 s and 985 s of CPU in two single runs at tt, against 451 s in CI for the old pattern. The CI run of d082118, with these changes, the controller's cells from their layouts and the script tests run beside signoff, did not finish within the 120 minutes of the machine that takes each landing; its log ends with the first lines of sram.toml and then both make processes stopping on 'wait: No child processes', so which run took the time is not known. On 8 cores here, the march8 with the layout cells took 0 % to 4 % more CPU than with the kit's netlists at tt, ss, -40 C, 1.35 V and ff, 125 C, 1.98 V (see "Supply current over every row"). A whole CI run here on the next commit, with eight runs at once, had five marches still running after 38 minutes of CPU each, against 26 to 33 minutes in CI on 21793fe, and its column runs took 62 s to 78 s; it was stopped. Eight column runs at once (`signoff sim signoff/columns.toml column --corner tt --at vdd=1.35 --samples 8 -j 8`) took 71 s to 84 s each, against 58 s to 67 s with four, so the cores of this machine slow each other when all eight are busy. The lane is back on two jobs, with read_abort in sram.toml as on 21793fe, and columns.toml stays a configuration of its own. A whole CI run here on that layout, seven runs at once, was stopped after 49 minutes: its first marches took 2,608 s to 2,644 s (tt at 1.8 V and 1.98 V, ss, -40 C, 1.35 V) and two more were still running at 2,700 s, against 1,575 s to 1,964 s in CI on 21793fe, and its column runs took 46 s to 67 s. Five march8 runs at tt at once, three with the controller's cells from their layouts and two with the kit's netlists, took 386 s to 398 s and 389 s to 411 s over 2,453 and 2,490 time points, against about 290 s for one such run beside one other, with the same edges as before. So the layout view costs little (0 % to 4 %), and the runs slow each other; each whole-macro run keeps its own copy of every model card, so the memory bandwidth that the five runs share is the likely cause, not measured. The whole CI run on a clean clone of 0ff9d26, with that layout of jobs, then took 2 h 11 min (7,874 s), past the 120 minutes that CI allows, and exited 0: sram.toml ended SIGNOFF OPEN with only supply_current and supply_current_every_row failing, both in signoff/pending, and columns.toml, blocks.toml and array.toml SIGNOFF PASS. Its 12 marches took 1,996 s to 2,499 s each (27,501 s in all), sram.toml 6,983 s with its faults, columns.toml 6,100 s, and the power bench 635 s; the lowest free memory seen was 2.1 GB. On 21793fe the same layout of jobs took 91 minutes. The script tests run before signoff again, as they did before d082118.

The CI run of a0b9717, whose netlists and jobs are those of 0ff9d26, did not finish within the 120 minutes of the machine that takes each landing either. On this machine that day a march8 at tt took 400 s to 448 s of CPU with two to five runs at once, against 332 s in CI on 21793fe, and a march8 with the kit's bare cell netlists took 320 s against 331 s for the layout view beside it, so most of the change is the machine's speed on the day, not the netlist. Since the sram.toml path is three marches one after another on two of its five jobs, two changes cut the cost of a run without touching any tolerance of the marches:

- Every `signoff run` of `make signoff` starts with `GLIBC_TUNABLES=glibc.malloc.hugetlb=1`, so that glibc's malloc asks the kernel for transparent huge pages. A whole-macro run's 3.9 GB is spread over every kit MOSFET's copy of its model cards, and the live data of its devices lies scattered through it, so every iteration's device evaluation touches pages all over it. Three march8 runs at tt with huge pages beside two without took 384 s to 389 s of CPU against 447 s to 450 s, with every printed figure the same to the last digit (bits_ok 64, access 2.5896 ns, sae 2.2951 ns). Raising the Newton iteration limit of a time step (itl4=40) left the march8's 3,259 time points, 806 rejected, and 12,894 iterations unchanged, so the rejected points are truncation-error rejections, and it is not used.
- The column bench gave its step argument of 20 ps as the largest time step too, which forced 4,925 steps through 98.5 ns that are mostly idle. With a largest step of 50 ps (`tran 20p 98.5n 0 50p`) a nominal column run at 1.35 V took 35 s in place of 88 s to 91 s at tt and ss, -40 C, with sense_margin_ps within 0.8 ps and t_rwl_q_ns within 5 ps; 30 mismatch samples at fs, 125 C, 1.35 V took 1,309 s of CPU in place of 2,193 s and gave 204.4 ps against 203.0 ps at mean minus 3 sigma. A largest step of 0.1 ns moved t_rwl_q_ns by 17 ps and one of 0.5 ns by 270 ps. The planted fault on the read stack still voids column_reads at tt. The lane stays on two jobs.

The whole CI run on a clean clone of 2b1a42c, with both changes, exited 0 in 1 h 56 min (6,951 s; signoff 6,815 s), against 2 h 11 min on 0ff9d26 on the same kind of machine: sram.toml ended SIGNOFF OPEN with only supply_current and supply_current_every_row failing, both pending, and columns.toml, blocks.toml and array.toml SIGNOFF PASS, with 260 script tests passed. columns.toml took 3,750 s against 6,100 s, blocks.toml 1,520 s, and the lane ended about 1,200 s before sram.toml. The first five marches ended 1,950 s to 2,200 s after signoff started, and the last (ss, -40 C, 1.62 V) at about 6,680 s, so the three marches a job are still the whole of the time, and the run is still past the 90-minute bound. The lowest free memory seen, sampled each minute, was 1.7 GB.

The whole CI run on a clean clone of fbc22ee, with the same decks as c206055, exited 0 in 1 h 15 min (4,521 s), inside the 90-minute bound. Its 12 marches took 1,243 s to 1,616 s each against 1,730 s to 2,456 s on c206055, and columns.toml 2,024 s against 3,750 s on 2b1a42c, so the machine ran the same work about a third faster; no change of the project's made the saving, and the three marches a job still set the time.

## Model writes at the clock edge

The first cut of the real-number model wrote the array while wr_en was high. wr_en rises in the same simulation time step as CLK, before the address and data registers take their new values, so every write also stored the old data at the old address. In Icarus this showed as a stale word surviving a write with an unknown address. The model now writes one decoder delay (t_clk_rwl) after wr_en rises, as the macro's WWL does.

## Model access 2 % to 6 % fast

The replica term of the model, C_rrbl (VDD - V_trip) / I_replica, assumes a constant current from RWL rising. In the transistors RWLR rises 56 ps to 293 ps after the addressed RWL, and the keeper stays on until rdone and opposes the four read stacks. The term gave 0.75 ns against 0.80 ns simulated at tt, 1.8 V, and 1.33 ns against 1.41 ns at ss, -40 C, 1.62 V, so the model reads 1.7 % to 5.6 % fast at the five corners. model_agreement allows 15 %, and no correction was fitted in.

## Controller setup slack at ss, -40 C, 1.35 V

The routed controller first missed its setup row by 2.42 ns. The stock flow built a three-level clock tree for 22 flip-flops (1.72 ns of latency), and rd_en passed the read flip-flop and a gate that combined it with the read-end flip-flop, so it reached the port 4.52 ns after CLK against the 2.2 ns budget of the enable levels. The whole-macro benches had not shown it, because they simulate the synthesised netlist without a clock tree.

Each change was run through the flow:

| Change | Worst setup slack | Worst path |
|---|---|---|
| first cut, every output held to 2.2 ns | -2.42 ns | rd_en at 4.52 ns |
| clock tree of clkbuf_16 with no separate branch for the wr_en gate (1.12 ns of latency) | -1.66 ns | rd_en at 3.76 ns |
| budgets by output: rd_en and wr_en 2.2 ns, wde and din 2.6 ns (WWL at 3.1 ns less 0.45 ns of write driver) | -1.66 ns | rd_en at 3.76 ns |
| rd_en from its own flip-flop, cleared by rdone, with no gate after it | -1.05 ns | rd_en at 3.15 ns, din at 3.26 ns |
| rd_en from a custom flip-flop in the row decoder, and a write delay of two long-channel inverters before the write word-line enable | +0.26 ns | wr_en at 1.84 ns |

TritonCTS always builds the first level of its H-tree, so a root buffer and leaf buffers are the shallowest tree that its arguments give. At ss_n40C_1v35 the kit's Liberty gives a dfrtp clock-to-Q of 1.80 ns to 1.99 ns into 21 fF, so behind 1.12 ns of clock tree no kit flip-flop can meet the 2.2 ns budget of the read enable, and the data registers missed their own 2.6 ns budget by 0.76 ns as well.

The read enable now comes from read_flop in the row decoder, clocked by the address flip-flops' buffer. A NAND2 of CS and the inverted WE takes the place of the master's input inverter, and clr (rdone, or rst_ok low) clears the master through a NOR2 while CLK is high and the slave through its keeper while CLK is low, so that rd_en stays low after rdone has fallen until the next rising edge. In the decoder bench at ss, -40 C, 1.35 V rd_en rises 1.12 ns after CLK and leads the dummy row's valid by 495 ps. The write word-line enable now waits for valid through write_delay, two inverters with 0.5 um channels, which puts WWL at 4.81 ns after CLK against 3.24 ns before, so the data registers and wde have until 4.3 ns. The data registers stay in the controller, where the flow puts din at 3.24 ns. The cost is a longer minimum clock-high time of a write, 5.58 ns against 3.80 ns at ss, -40 C, 1.35 V (`make timing-table`), which the datasheet gives. The controller's rst_ok output holds the read flip-flop clear, with a 0.3 ns hold requirement so that its release cannot reach the decoder before the launching edge has closed the master. Hold slack is 0.11 ns and the routed layout has no violation.

## rdone on the bus, and the first write delay

The first cut of the read-enable move ran rdone from the replica inverter straight onto the 93 um bus to the decoder. Its 14 fF slowed rdone, and with it sae, so the 8-cycle march at tt, 1.8 V read in 2.6153 ns against 2.4226 ns once a two-inverter buffer (rdone_buffer in replica_sense) drove the bus and left the sae gate's rdone light, with the replica inverter's trip point unchanged. The first write delay, four inverters with 0.6 um channels, put WWL at 6.65 ns after CLK at ss, -40 C, 1.35 V in the decoder bench, far more than the controller's data registers need; two inverters with 0.5 um channels give 4.81 ns.

## Reset in a write, and the read cycle, after the read-enable move

RST_N asserted 1 ns into a write at ss, -40 C, 1.35 V cleared wde, but the controller's write latch is closed while CLK is high, so wr_en stayed high and WWL rose behind the write delay and stayed up until CLK fell. The write word-line enable is now a NAND3 of valid_w, wr_en and rst_ok, which the decoder already receives for the read flip-flop. The row decoder bench asserts reset 1 ns into its last write and prints the highest write word line from 1.5 ns later (row row_decoder_reset_wwl); at ff, 125 C it is 0.2 uV.

The read flip-flop's clear also sets the shortest read cycle. rdone reaches the decoder through the replica's bus buffer and 93 um of bus, and the clear must be released before the next edge closes the master, so at ss, -40 C, 1.35 V a read whose edge comes less than about 0.6 ns after rdone falls starts late or not at all. The timing search now finds this recovery of rdone (0.82 ns there), and the datasheet gives the minimum cycle after a read as CLK to rdone falling plus that recovery.

## Write word line after CLK falls at ss, -40 C, 1.35 V

At ss, -40 C, 1.35 V the write word line rises 3.4 ns after CLK rising. In the search for the minimum CLK high time, a 3.2 ns high phase still gave a 2 ns WWL pulse after CLK had fallen, and the row was written, because wr_en's fall reaches the enable gate after the dummy row's valid. As the high phase shrinks further the word line becomes a runt. The datasheet's minimum CLK high time of a write therefore counts only cells that have flipped before CLK falls at the pin (3.80 ns there), not a write that completes on the runt. Since the write delay was added, WWL rises 4.8 ns after CLK there, and the same search gives 5.58 ns.

## Long setup of WE and CS at low supply

The setup of WE is 2.60 ns at ss, -40 C, 1.35 V against 1.28 ns at tt, and CS follows it. The synthesised NAND of CS and WE drives the select inputs of all 16 data-register multiplexers without a buffer. No limit of the specification bears on setup, so it is given in the datasheet as it is. Buffering that net, or a clock gate for the data registers, would shorten it. The data register is now clocked only in write cycles through a clock gate, and the NAND and the 16 multiplexers are gone. On the routed controller the setup of WE at ss, -40 C, 1.35 V is 1.47 ns, but at sf, -40 C, 1.35 V it is 2.99 ns and that of CS 3.04 ns (`make timing-table`). A block deck of the sixth design review traced them to a delay cell that the flow's hold repair placed between the data clock gate's latch and its AND gate, which takes 1.94 ns at that corner (doc/design_review.rst, G2). With the kit's clock-gate cell in its place the setup of CS and WE there is 1.15 ns and 1.22 ns, and at ss, -40 C, 1.35 V 1.09 ns and 1.11 ns (`make timing-table` on the routed controller with dlclkp_4).

## Standby bench at a few nanoamperes

The standby bench gives no figure when its two averaging windows differ by more than 5 %. At 1.98 V the runs at tt, -40 C (8.82 nA, then 8.30 nA) and at ff, 27 C (12.5 nA, then 10.1 nA) drifted by more than that within the 500 ns transient, so the datasheet's standby curve has no point there. The rows of the specification are at 125 C, where the windows agree. The datasheet's standby points now come from their own deck, benches/standby_settled.sp, which averages from 20 us to 30 us and from 30 us to 50 us with a 50 ns step cap. An intermediate deck with windows from 2 us to 5 us still drifted at ff, 27 C (9.93 nA then 9.43 nA); at 20 us every point of the curve settled within 5 %.

## Supply current of the routed controller

The first routed controller (three clkbuf_16, 36 dlygate4sd3_1 hold buffers, mux2_4 and mux2_2 in front of the data flip-flops) put the macro at 173.4 uA at tt, 1.8 V, 27 C, with the flow's wire capacitance, against the specification's 150 uA. The power bench now simulates sram16x16_blocks, the same macro with one supply pin for each block, each driven by its own source in the deck, and prints every block's average current beside their sum (i_supply_ua). A first attempt with 0 V sources in series with each block's supply inside sram16x16 had stopped the bench with a time step too small.

The controller's share was split further in a trial deck, outside the project, that put each group of its cells on a supply of its own. Figures are the average over the four writes and four reads of the bench, in uA, with the extracted array.

| Supply | First routed controller | Final controller |
|---|---|---|
| row decoder | 33.4 | 33.5 |
| controller | 55.3 | 22.1 |
| array | 3.9 | 3.9 |
| write drivers | 34.9 | 34.9 |
| read columns, replica sense and precharge driver | 46.0 | 45.8 |
| macro | 173.4 | 140.2 |

| Controller cells | First routed controller | Final controller |
|---|---|---|
| clock buffers, and the data clock gate | 18.3 | 4.8 |
| hold buffers | 8.1 | 0.5 |
| data multiplexers and the NAND on their selects | 9.3 | none |
| data flip-flops | 13.3 | 9.5 |
| the rest (command, reset and write-gate cells) | 6.2 | 7.3 |

The budget of 4.0 pJ a cycle (110 uA) was short by about 30 uA in the periphery, not in the controller. At 1.8 V and 20 ns, 1 uA is 0.036 pJ a cycle. The row decoder takes 1.21 pJ a cycle against 0.5 pJ for decoder, word lines and enables. The write drivers and the array take 1.40 pJ against 0.65 pJ, because each write's bitlines are restored at the next edge, so the drivers draw 28.0 uA in write cycles and 41.8 uA in the read cycles that follow. The read side takes 1.65 pJ against 0.95 pJ for reads and outputs, almost all of it in read cycles (87.5 uA against 4.1 uA). Each of the three is about 0.7 pJ over its line, and the controller, at 0.79 pJ against its 1.9 pJ, hid half of it. With the 118 uA that these runs give for the rest of the macro, the synthesised controller of the CI run (140 uA in all) drew about 22 uA as well.

The routed controller's 33 uA over the synthesised one was its clock tree (18.3 uA), its hold buffers (8.1 uA) and the flow's wire capacitance (an earlier run of the same netlist without it gave 167.3 uA). Each change below was run through the flow and the power bench at tt, 1.8 V.

| Controller | Delay cells | Clock buffers | Setup slack | Hold slack | Macro | Controller |
|---|---|---|---|---|---|---|
| first routed | 36 | 3 clkbuf_16 | 0.26 ns | 0.11 ns | 173.4 uA | 55.3 uA |
| inputs held 1.6 ns in the constraints | 1 | 3 clkbuf_16 | 0.27 ns | 0.11 ns | 165.0 uA | 46.9 uA |
| the same, TritonCTS in clkbuf_2 | 1 | 2 clkbuf_2, 2 clkbuf_8 | 0.22 ns | 0.11 ns | 159.1 uA | 40.5 uA |
| data register clocked on writes, one clkbuf_8, wr_en's gate in and2_1 | 2 | 1 clkbuf_8 | 0.42 ns | 0.11 ns | 141.2 uA | 22.5 uA |
| the same with one clkbuf_4 | 2 | 1 clkbuf_4 | 0.29 ns | 0.11 ns | 139.2 uA | 21.4 uA |
| final: one clkbuf_4, both clock gates in and2_4 | 2 | 1 clkbuf_4 | 0.28 ns | 0.11 ns | 140.2 uA | 22.1 uA |

TritonCTS builds one level of leaf buffers below its root buffer whatever its arguments, and the gated data clock got a root and two leaves of its own (six clkbuf_16, 2.6 ns of latency at ss_n40C_1v35, din 0.49 ns late). flow/ctrl/clock_tree.tcl therefore runs before CTS: it places one clkbuf_4 on CLK for the seven sinks that remain, sizes the two clock gates, which repair leaves alone as clock nets, and has TritonCTS skip the clock nets. With the data clock gate in and2_1 the data clock came 2.36 ns after CLK at ss_n40C_1v35 and din was 1.16 ns late; in and2_4 it comes at 1.54 ns. The wr_en gate in and2_1 gave wr_en a 0.94 ns edge at that corner, so it is kept in and2_4 as before (0.34 ns).

The inputs are now held in the flow's constraints by the datasheet's own hold: 0.7 ns for CS and WE, which covers the clock buffer (0.57 ns at ss_n40C_1v35), and 2.2 ns for D, which also covers the data clock gate. The hold repair after global routing estimates the data clock slower than the final layout does, and at 2.0 ns for D it still inserted 12 delay cells. In the final layout D's hold slack is 0.52 ns at the slow corner. The two delay cells left are on rst_ok, for its 0.3 ns hold at the decoder, and on the data clock gate's enable, for the gating check at CLK falling.

The cost is in the data timing at the slow corner. At ss_n40C_1v35 din reaches its port 3.89 ns after CLK against 3.24 ns before, within the 4.3 ns that the write driver allows ahead of WWL, and the worst setup slack is 0.28 ns on din. wr_en comes 1.33 ns after CLK against 1.84 ns. The 8-cycle march on this controller at ss, -40 C, 1.35 V read 64 of 64 bits (access 7.61 ns).

## Delay cells that the flow left on rst_ok and on the data clock gate

Hold repair left two delay cells on the routed controller. The one on rst_ok serves rst_ok's 0.3 ns hold at the decoder and delays its fall as much as its rise, so at ff, 125 C, 1.98 V rst_ok fell 0.58 ns after RST_N. The write word line was cut only by rst_ok, in the decoder's NAND3, after din had been cleared, and RST_N falling 0.71 ns into a write flipped a stored 1 that was being rewritten as 1. The synthesised controller lost the same bit at 1.2 ns. The other cell sat between the data clock gate's latch and its AND gate, for the gating check at CLK falling. It took 1.94 ns at sf, -40 C, 1.35 V, set the 3.04 ns setup of CS there, and delayed the data clock when CLK low was short, so a write after a read with 1.29 ns of CLK low stored a wrong bit. Both were found in the sixth design review (G1, G2).

The data clock gate is now the kit's integrated clock gate, sky130_fd_sc_hd__dlclkp_4, instantiated in the RTL for synthesis only, with the same latch and AND gate in behavioural form for Icarus. The flow times its GATE against CLK rising, and there is no path inside it to repair. wr_en also takes RST_N itself (an and3_4 of the clock, wr_gate and RST_N), so the word line falls through the decoder's NAND3 a few gate delays after RST_N, while din and wde are cleared later by rst_ok through the synchroniser's reset, the delay cell and its buffer. The release of RST_N cannot raise wr_en once a CLK low phase has latched wr_gate low with rst_ok. The delay cell on rst_ok is kept on both edges, because its fall is part of that order.

| Controller | Delay cells | Setup slack | Hold slack |
|---|---|---|---|
| and2_4 clock gates | 2 (rst_ok, data clock gate's enable) | 0.2757 ns | 0.1053 ns |
| dlclkp_4 data clock gate, wr_en cut by RST_N | 1 (rst_ok) | 0.1696 ns | 0.1187 ns |

The worst setup path is now din[14] at its port, and the new path from RST_N to wr_en takes 1.18 ns at ss_n40C_1v35 against its 1.5 ns bound.

Block decks of the controller, the decoder and one row, with a stored 1 rewritten as 1 while RST_N falls in the clock-high phase (times after CLK at the pins):

| Corner | RST_N | Before | Now | WWL falls | din0 falls | wde falls |
|---|---|---|---|---|---|---|
| ff, 125 C, 1.98 V | 0.71 ns | lost | kept | does not rise | 1.44 ns | 1.53 ns |
| ff, 125 C, 1.98 V | 1.21 ns | lost | kept | 1.75 ns | 1.94 ns | 2.03 ns |
| ff, 125 C, 1.98 V | 3.21 ns | lost | kept | 3.76 ns | 3.94 ns | 4.03 ns |
| ff, 125 C, 1.98 V | 9.71 ns | not run | kept | 10.25 ns | 10.44 ns | 10.53 ns |
| fs, 125 C, 1.98 V | 1.22 ns | not run | kept | 1.81 ns | 2.03 ns | 2.15 ns |
| fs, 125 C, 1.98 V | 3.22 ns | not run | kept | 3.81 ns | 4.03 ns | 4.15 ns |
| sf, -40 C, 1.35 V | 3.88 ns | kept | kept | does not rise | 7.69 ns | 7.83 ns |
| sf, -40 C, 1.35 V | 7.38 ns | kept, din0 falls 1.17 ns before WWL | kept | 9.90 ns | 11.19 ns | 11.32 ns |

At ff, 125 C the order rests on about 0.18 ns. The decoder takes 0.41 ns from wr_en falling to the word line falling, and the clear takes 0.57 ns to rst_ok, of which the delay cell is about 0.3 ns. OpenSTA does not follow paths through a flip-flop's clear arc unless sta_preset_clear_arcs_enabled is set, so the flow does not hold this order. The reset_write bench of signoff/blocks.toml does, at ff_hot, sf_cold and fs_hot. The decks above had a dlygate4sd3_1 as that delay cell; the flow now places a clkdlybuf4s50_1 there (see "Delay cell leakage at the slow corner"), and the bench's margins below are on that netlist.

The reset_write bench rewrites row 0 while RST_N falls at six points of the clock-high phase, each followed by release and the synchroniser's two edges, in one transient. Bits 0 to 3 are rewritten 1 over 1, bits 4 to 7 0 over 0, and the upper byte flips each time. It counts the bits of row 0 that end neither old nor new and those of row 1, which is never addressed, and gives the worst time from WWL falling to the first of din0 and wde falling, over the resets that find WWL up. The controller before the change, in the same deck, gave 8 changed bits and -298 ps at ff, 125 C, 1.98 V, and at sf, -40 C, 1.35 V no changed bit but -1455 ps.

| Corner | Resets with WWL up | Changed bits | Order margin, dlygate4sd3_1 on rst_ok | Order margin, clkdlybuf4s50_1 on rst_ok |
|---|---|---|---|---|
| ff, 125 C, 1.98 V | 5 | 0 | 196 ps | 169 ps |
| sf, -40 C, 1.35 V | 3 | 0 | 1291 ps | 783 ps |
| fs, 125 C, 1.98 V | 5 | 0 | 233 ps | 189 ps |

Each run took 158 s to 179 s of CPU and held 1.52 GB.

With the data clock gate in dlclkp_4 the data clock comes 0.86 ns after CLK at sf, -40 C, 1.35 V whatever the CLK low time before it, down to 0.59 ns. A write after a read there wrote right with 1.0 ns of CLK low. With 0.8 ns wr_en did not rise and the write was lost, because the write latch (dlxtn_1) had no time to pass the command, so the wr_en gate now sets the minimum CLK low of a write after a read.

## Delay cell leakage at the slow corner

The routed controller drew 4.22 uA at ss, 125 C, 1.98 V in the leakage bench, against 0.07 uA at ff, 125 C, and took standby_current_stretch to 4.27 uA at ss_cold. Each cell of a deck of the controller alone on its own supply showed that 2.11 uA flowed through each of the two dlygate4sd3_1 hold buffers, and 1.7 nA through the other 28 cells together. The tie cell's poly resistors carried 0.13 pA, and the resistor corner changed nothing. In each buffer the pFET that should be off (pfet_01v8_hvt, W 0.42 um, L 0.5 um) conducted 2.2 uA at Vgs = 0. The kit's ss model gives that one geometry a threshold of -0.47 V, against 0.80 V at tt, and an on-current three times that of tt. At ss, 125 C its threshold is normal at L 0.49 um and 0.53 um and collapses at 0.42 um and 0.50 um to 0.51 um. The ss corner's shifts of active and poly width drive a binned short-channel parameter (DSUB) of the model through zero at those lengths, which by a calculation from the model card makes the drain-induced barrier lowering term grow without bound. Of the 43 MOSFET geometries of sky130_fd_sc_hd held off at ss, 125 C, only this one is anomalous (its off current is 5.6e5 times that at tt, against 1.08 for the next), and only dlygate4sd3_1 uses it. The same cell also switched faster at ss than at tt in its own deck (0.28 ns against 0.41 ns into 5 fF at 1.8 V), so every ss run timed it wrong. The current is an artefact of the model, not a path of the design.

The flow now has dlygate4sd3_1 on its don't-use list (flow/ctrl/config.mk), and hold repair places a clkdlybuf4s50_1 on rst_ok instead. The controller alone then draws 1.7 nA at ss, 125 C, 1.98 V and 72.6 nA at ff, 125 C, 1.98 V, and setup and hold slack are unchanged (0.1696 ns and 0.1187 ns).

## Model decks and the routed controller's reset

In the whole CI run on a3f8ba3 the model bench gave no figure at sf, -40 C, 1.35 V: the decoder deck's read of row 15 at 10 ns never raised its word line. The deck and the macro reference deck of the model bench released the reset synchroniser with two 2 ns clock pulses, the second 4 ns before the first read. On the routed controller rst_ok passes the hold repair's delay cell and a buffer, and at that corner it rises about 3.8 ns after CLK, so the read-enable flip-flop's clear, which needs about 1 ns of recovery, was still held at the read edge. The synthesised controller had released it about 1 ns after CLK. The read was on the third edge after RST_N rose, as the datasheet allows, but with a 4 ns clock period that no corner's clock table allows at 1.35 V. Both decks now give the synchroniser's second edge 6 ns before the first read (pulses of 1.4 ns at 1 ns and 4 ns). The delay of rst_ok itself is listed in signoff/pending with the reset fault that it brings forward.

With the controller's kit cells from their extracted layouts, rst_ok rose 5.63 ns after the second edge at that corner (`signoff sim signoff/sram.toml model --corner sf_cold`, its decoder deck rerun with rst_ok measured), and the decoder deck's read at 10 ns again raised no word line. Both decks now read at 14 ns and 30 ns (the decoder deck at 14 ns and 34 ns, with its write at 54 ns), 10 ns after the second edge; the macro reference deck is 39 ns long.

## Decoder wires and the RWLR run

The row decoder's netlist had no wire inside it. Each predecode line runs the decoder's height past four rows, the word-line enables and the clock lines run the same height, and the dummy row's nets were local, so the dummy row had none of the wire that slows a real row, and the bench could not show how much of the RWLR lead was real. RWLR had the 0.75 fF of an ordinary word line's gap, but its only pin is at the array's bottom edge under the replica column (x = 88.6 um), about 88 um across the periphery, and every column-bus line was 14 fF for 93 um.

Until the decoder is drawn, its netlist carries 10 fF of metal 2 (16 row pitches of 3.26 um, 52 um at about 0.19 fF/um) on each of the eight predecode lines, on the dummy row's predecode line, on both word-line enables and on both clock lines. RWLR's run is 16 fF and each column-bus line 19 fF. The row decoder bench loads RWLR, rd_en and the word lines as the macro does, and the timing search's copy of the clock buffer and the enable gates carries the same wire.

Row decoder bench (schematic, `signoff sim` on e5360eb), against the CI run on 4c4ac80:

| Corner | RWLR lead before | RWLR lead now | CLK to RWL now | CLK to WWL now |
|---|---|---|---|---|
| tt, 27 C, 1.8 V | 88 ps | 116.3 ps | 1.121 ns | 1.646 ns |
| ss, -40 C, 1.62 V | 130 ps | 168.5 ps | 1.619 ns | 2.433 ns |
| ff, 125 C, 1.98 V | 66 ps | 86.0 ps | 0.899 ns | 1.306 ns |
| sf, -40 C, 1.35 V | 276 ps | 407.7 ps | 3.394 ns | 5.638 ns |
| fs, 125 C, 1.98 V | 69 ps | 86.0 ps | 1.031 ns | 1.467 ns |
| ff, -40 C, 1.98 V | 62 ps | 81.6 ps | 0.797 ns | 1.136 ns |

Every row of the bench holds at all six points, and no unaddressed word line rose above 0.3 mV. At ff, -40 C, 1.98 V the parts were also run apart: without any of the wires (b3e9c42) the lead was 61.6 ps and CLK to RWL 0.715 ns, and with the decoder's own wires alone (1aeb8b1) 60.4 ps and 0.794 ns. The decoder's wires make every read word line about 80 ps later there and take 1.2 ps off the lead, and the dummy row follows the real rows. RWLR's run and the bench's other macro loads add 21.2 ps to the lead.

The 8-cycle march (extracted array) at the points where the lead is smallest and at the slow corner:

| Corner | Wires | Access | CLK to RWLR | CLK to sae | RWLR lead | CLK falling after sae |
|---|---|---|---|---|---|---|
| ff, 125 C, 1.98 V | before (b3e9c42) | 1.792 ns | 0.853 ns | 1.563 ns | 75.4 ps | 8,463 ps |
| ff, 125 C, 1.98 V | now | 1.921 ns | 0.966 ns | 1.691 ns | 95.5 ps | 8,336 ps |
| fs, 125 C, 1.98 V | now | 2.406 ns | 1.102 ns | 2.147 ns | 96.3 ps | 7,865 ps |
| ss, -40 C, 1.62 V | before (b3e9c42) | 3.747 ns | 1.589 ns | 3.313 ns | 137.8 ps | 6,758 ps |
| ss, -40 C, 1.62 V | now | 3.993 ns | 1.791 ns | 3.562 ns | 184.2 ps | 6,508 ps |
| ss, -40 C, 1.35 V | before (b3e9c42) | 7.611 ns | 3.335 ns | 6.735 ns | 264.1 ps | 3,470 ps |
| ss, -40 C, 1.35 V | RWLR run and bus only (2710868) | 7.873 ns | 3.472 ns | 7.017 ns | 406.6 ps | 3,178 ps |
| ss, -40 C, 1.35 V | now | 8.114 ns | 3.725 ns | 7.270 ns | 383.0 ps | 2,927 ps |

The runs marked now were made on 1aeb8b1 to 52f7eb7, whose macro netlists are the same. Every run read back its 64 bits. The wires cost 0.13 ns of access at ff, 125 C, 1.98 V, 0.25 ns at ss, -40 C, 1.62 V (against the specification's 5 ns) and 0.50 ns at ss, -40 C, 1.35 V, where the RWLR run and the bus lines account for 0.26 ns and the decoder's own wires for 0.24 ns. There the decoder's wires take 24 ps off the lead. The minimum clock high of a write (the clock_high search of benches/datasheet.toml, schematic) moved from 5.79 ns to 5.95 ns at sf, -40 C, 1.35 V and from 5.42 ns to 5.67 ns at ss, -40 C, 1.35 V. The access table, the clock tables and the datasheet's timing tables were made before these wires and have not been rerun, so the datasheet's clock figures are now too small by up to about 0.5 ns at the slow corners.

## A read cut short left precharge off

A read whose CLK high ends before the replica has fired loses its word lines when the dummy row's valid falls, about one gate chain after CLK. rdone then never rises, so the read-enable flip-flop was never cleared: rd_en stayed high until the next edge, the precharge driver held precharge off, and the data bitlines and RRBL stayed where the cut read had left them. The read search (scripts/clock_limits_search.py) at tt, 1.62 V found 3 wrong reads after failed test reads, and a waveform of a read with 0.6 ns of CLK high showed rbl1 held at 0 V and RRBL at 1.40 V into the next cycle, with pre_n high. The next read of a 1 on that bitline came back 0.

The read-enable flip-flop's clear now has a third input, cut_n, low when CLK is low, valid is low and rd_en is still high. It ends such a read as soon as its word lines fall, so precharge returns during CLK low, and it releases itself when rd_en falls. It cannot cut a read's start, because valid is low only before the enables rise, while CLK is still high. The clear gates now form a subcircuit of their own, read_enable, which the timing search instantiates with valid held high, so that the search and the decoder share one netlist. With the cut, the read search found no wrong read after a failed one at tt, 1.62 V, and the shortest CLK high that still returns the word went from 0.84 ns to 1.06 ns, because a read that now ends with its word lines can no longer complete late on a stale rd_en. The read_abort bench, at the end of signoff/sram.toml, reads after three reads cut to 35 %, 25 % and 15 % of CLK to sae at ss, -40 C, 1.35 V and ff, 125 C, 1.98 V. At ss, -40 C, 1.35 V all three cut reads lost their word and the reads after them were right (88 s, 2.2 GB). With the planted fault tests/faults/read_cut_missing.patch, which removes cut_n, two of the reads after cut reads came back wrong.

## Model timing checks and the project's own stimulus

Once the model checked the datasheet's limits, the cocotb bench's random mix, which changed its inputs 1 ns before CLK rising, broke the setup of CS (1.09 ns) and WE (1.11 ns) on 420 edges when run on the ss, -40 C, 1.35 V parameters, and 585 checks failed on the unknown Q that followed. On the tt parameters the same mix broke nothing, because CS and WE set up in 0.30 ns and 0.39 ns there. The bench now changes its inputs at CLK falling, half a cycle from either edge, and checks Q at the next CLK falling. Its 20 ns cycle at a 50 % duty cycle covers the longest CLK high, CLK low and cycle limits of the tables, and it runs the same mix on the fitted ss and sf parameters at -40 C and 1.35 V as well.

The reset-release case released RST_N 0.2 ns after CLK rising, inside the window of tt at 1.8 V (recovery -0.19 ns, removal 0.32 ns, each the larger of the 1.62 V and 1.98 V figures), and the model reported "recovery of RST_N violated" and made 7 checks fail. That release moved to 0.15 ns after the edge, and releases inside the window are the model's own recovery and removal cases.

The model bench's stimulus, run in Icarus on the fitted ss and sf parameters at -40 C and 1.35 V, broke no limit of the present tables, but CS and A changed 2 ns before the first read. They now change at CLK falling, and the bench is 35 ns long in place of 42 ns, with 8 ns of CLK high and a 16 ns cycle for each read. The model bench fails if the model reports any broken limit.

## Column bench on the drawn array's loads

The column bench, which holds column_sense_margin, kept the schematic's loads after the array was drawn: 7 fF on each bitline, 15 fF on RWL and RWLR, 40 fF on each write word line, and 16 tiles a bitline. The extraction gives 12.5 fF on a read bitline, 12.3 fF on RRBL, 13.4 fF and 13.8 fF on the two write bitlines, 23.4 fF to 24.7 fF on a read word line, 25.1 fF on RWLR and 27.3 fF on a write word line, and every bitline holds 17 tiles. A data bitline about 30 % heavier against a replica bitline about 3 % heavier moves the data sense output later against rdone. With only the bench's capacitors changed to the drawn values (still 16 tiles), the design review measured -18.9 ps at fs, 125 C, 1.35 V (mean minus 3 sigma of 30 samples), where CI had 273 ps. The model's column deck read the drawn values from the extraction at run time, and the write-end bench and the write clock-high search each carried their own typed copies.

The drawn loads are now typed once, by scripts/gen_array_loads.py from the extraction, into spice/array_loads.sp, with one wire subcircuit for each kind of line at the largest value over its lines. The column bench, the model's column deck, the write-end bench and the clock-high search include it, and the row array_loads_match in signoff/array.toml fails when the committed file lies more than 0.1 % from the extraction. The column bench now carries the drawn wire on every line and the devices that it had left out: the dummy row's tile on the data bitlines and on RRBL (read gate on RWLR, write word line low), the read-stack gates of row 0's other 15 cells on RWL, the dummy row's ten other read stacks and RWLR's 16 fF run from the decoder on RWLR, the access gates of row 0's other 15 cells on its write word line, and the column bus estimate on sae, saeb and rdone_bus. Rows 1 to 15 are written only to set up read 3, so their access gates are a 28 fF capacitor each, the charge that 30 such gates took from 0 to 1.35 V at fs, 125 C. As devices they cost 60 % more CPU time (79.7 s against 49.5 s for one run at fs, 125 C, 1.35 V) and 1.02 GB against 0.67 GB, for a margin that did not move by 0.01 ps.

With these loads the bench lost reads at ss, -40 C, 1.35 V. In 10 of 30 samples rdone came 3.6 ns to 4.0 ns after RWL, within about 0.4 ns of the bench's rd_en falling, so sae was too short or never rose and read 2 kept the 1 of read 1. In the macro rdone itself clears rd_en, so this was the bench's fixed read window and not the circuit. Each read of the bench now holds rd_en for 6.5 ns instead of 5 ns.

The margin on the new bench (mean minus 3 sigma of 30 samples at 1.35 V, `signoff sim signoff/blocks.toml column --corner CORNER --at vdd=1.35 --samples 30`), against CI on the old loads:

| Corner | Old loads (CI) | Drawn loads | Sigma | Lowest sample |
|---|---|---|---|---|
| tt, 27 C | 534 ps | 558.5 ps | 127 ps | 695 ps |
| ss, -40 C | 856 ps | 1,028.0 ps | 249 ps | 1,292 ps |
| ff, 125 C | 321 ps | 313.5 ps | 74 ps | 389 ps |
| sf, -40 C | 569 ps | 731.9 ps | 154 ps | 854 ps |
| fs, 125 C | 273 ps | 203.0 ps | 209 ps | 414 ps |

The ff, 125 C figure is from the crossing run ff_hot_1v35, whose corner (ff, 125 C, low passives, 1.35 V) is ff_hot at 1.35 V.

The margin did not fall to the review's -18.9 ps, because the bench's RWLR now carries its run wire and the dummy row's read stacks, and in the nominal run at fs, 125 C, 1.35 V it rises 68 ps after RWL. In the macro RWLR trails the addressed RWL by 144 ps at that corner (march_rwl_lead in CI, before the run wire was added), so the bench's lag is the smaller of the two. With the decoder's rwl_driver on both lines in place of the bench's buf_2 cells, the same nominal run gave 794.6 ps against 841.6 ps, with RWLR 43 ps behind RWL. No change to the replica was needed, and the model's access time at ss, -40 C, 1.62 V stayed at 3.613 ns (model_fit before and after). The thinnest figure is now the crossing at fs, 125 C with the passives at their low corner: 40.1 ps (sigma 206 ps, lowest sample 255 ps), against 101.7 ps on the old loads; the other passive crossings gave 313.5 ps (ff, 125 C, 1.35 V), 1,028.0 ps (ss, -40 C, 1.35 V) and 852.3 ps (sf, -40 C, high passives), in benches/crossings.txt. The periphery is not drawn yet. At about 50 ps of margin for each fF on RBL (reckoned from the design review's runs), the 1 fF to 3 fF that the drawn periphery is expected to add on RBL would take this crossing below zero, so column_sense_margin and the crossings must be rerun with the periphery's extraction.

## Minimum clock times

The datasheet gave CLK to sae as the minimum CLK high of a read, because the word-line enables were thought to fall with CLK. The read search (`make clock-limits`, block bench with the drawn loads) found the shortest CLK high that still returns the word at 0.57 ns to 2.20 ns over the 15 points, against CLK to sae of 1.59 ns to 6.89 ns in the marches, since the dummy row holds the enables for its own delay after CLK falls. The datasheet's minimum CLK high is now the larger of the read's and the write's searched figures, and the write binds at every point.

The low search found 0.26 ns to 1.49 ns. At 1.35 V at ss and sf, -40 C, the figure is set by the write-end window, not by a wrong word. At ss, -40 C, 1.35 V, a CLK low 38 ps shorter than the minimum (1.39 ns at the pin) let wde fall 357 ps before the word line of a write followed by a read, beyond the 300 ps for which the write-end bench holds every written bit over 30 samples, and at 1.31 ns a read returned a wrong word. At sf, -40 C, 1.35 V, 1.45 ns gave 338 ps, and at 1.30 ns a write's wde never fell before the next access and a row lost its word. At the minimum, wde falls 269 ps before the word line at ss and 299 ps at sf. At 1.98 V wde falls after the word line at every corner.

## Supply current over every row

The power bench had addressed rows 0 to 3 with the words 0000 and FFFF, a write then a read of the same row, and simulated the controller's kit cells from the kit's cell netlists, which carry no junction areas and none of the cells' internal wiring. CI on 21793fe gave 146.1 uA at tt, 1.8 V, 27 C against the specification's 150 uA. A2, A3 and half the predecoder never switched, and the controller's flip-flops, clock buffer and gates charged only their wires and gates.

Each kit cell of the routed controller is now extracted by Magic from the kit's own layout (scripts/extract_kit_cells.py, `extract do local`, capacitance only, ports in the order of the kit's netlist), renamed with the suffix _layout, and every bench that holds the controller simulates it. The power bench now walks every row, one a cycle: rows 0 to 15 start from a held pattern whose pairs of rows alternate 5555 and AAAA, even rows are read and odd rows rewritten with their inverse, so every address bit, every data input, every output and the cells of each written row switch, over 16 cycles after two cycles of warm-up. The project row supply_current_every_row holds the same figure.

Runs at tt, 1.8 V, 27 C, extracted array, `signoff sim signoff/sram.toml power --corner tt`, in uA:

| Pattern and controller view | Macro | Decoder | Controller | Array | Write drivers | Read side |
|---|---|---|---|---|---|---|
| rows 0 to 3, kit netlists (CI on 21793fe) | 146.1 | 39.6 | 22.0 | 3.8 | 34.3 | 46.4 |
| the march's 32 alternating cycles, kit netlists | 152.66 | 40.38 | 25.54 | 4.01 | 36.26 | 46.48 |
| the same, cells from their layouts | 168.74 | 40.28 | 40.98 | 4.25 | 36.01 | 47.23 |
| rows 0 to 15 one a cycle, cells from their layouts (the power bench) | 171.37 | 44.19 | 40.96 | 4.35 | 34.70 | 47.17 |

The cells' parasitics add about 15 uA, all of it in the controller. A trial deck outside the project, with each group of the controller's cells on a supply of its own and the march's alternating cycles, put the data flip-flops at 22.4 uA (about 56 fC a bit for each write), the data clock gate at 4.5 uA, the wde and wr_en paths at 4.5 uA and 4.0 uA, the clock buffer at 3.1 uA and the reset synchroniser at 2.4 uA. With the layout cells the march8 at tt took the same CPU time as with the kit's netlists (329 s against 329 s, access 2.5896 ns against 2.5886 ns); at ss, -40 C, 1.35 V it took 400 s against 386 s (access 8.1615 ns against 8.1733 ns) and at ff, 125 C, 1.98 V 388 s against 375 s (access 1.9469 ns against 1.9472 ns).

Attempt 1, on the decoder, the write drivers and the read side, in three separate trees, each checked on its own block benches:

- Row decoder: the write delay's first stage became a NAND2 of valid and wr_en, the wr_en input nFET went from 4.5 um to 3.0 um, the write word-line driver to 0.6/1.2 um and 3.0/5.0 um, the NOR3's pFETs from 1.5 um to 1.0 um, and the cut and valid gates to 0.64/0.42 um and 0.7/1.4 um. It saved about 51 fC a cycle, kept the read path within 20 ps, and slowed WWL's rise by 116 ps at ss, -40 C, 1.35 V; the row decoder and reset_write rows held. A pFET of 1.5 um on the read enable was too slow and was put back to 3.0 um, and a first write delay too fast let precharge fall late.
- Read side: the sense latch took its input through a transmission gate, with the smallest loop, the sense-enable buffers became smaller (sae 5.0/2.0 um, saeb 1.5/1.5 um), and the precharge driver's pull-down went from 2.0 um to 1.0 um. It saved about 295 fC a read and brought Q 60 ps to 100 ps sooner, and column_sense_margin gave 60.7 ps at fs, 125 C (30 samples, against 203 ps in CI; the changed netlist draws other samples, and on the same draws the margin grew by 66 ps to 93 ps), 665.7 ps at ss, -40 C and 263.9 ps at ff, 125 C. An output inverter too large for the narrow gate, and a gate too narrow at 1.35 V, had failed first.
- Write drivers: NAND2 gates of wde with each data polarity on a shared foot, smaller inverters to the bitlines. Its column_writes and write_end checks were started but not finished.

With the decoder and read changes the power bench gave 161.11 uA (decoder 41.39, controller 40.89, read side 39.94), and with all three 152.91 uA (write drivers 26.32), still above 150 uA. The power bench with the decoder and read changes took 1,360 s of CPU against 985 s, and three marches on all three changes (sf, -40 C and ff, 125 C at 1.98 V, ss, -40 C at 1.35 V) had not ended after 41 minutes of CPU each, against 26 to 33 minutes in CI, with no cause found. None of the three is in the macro: CI has no room for slower whole-macro runs (see "CI time"), and the rows of each change were not run at every corner on the whole macro. The largest single share left is the controller's data register, 16 of the kit's flip-flops clocked on every write.

Attempt 2, on the controller's data register, the largest share left: its 16 flip-flops lost their reset (`always_ff @(posedge data_clk) din <= d;`), since din reaches the bitlines only through wde, which the reset still clears, so a flip-flop without its reset path and its reset-gated stages would switch less charge on every write. In a trial copy outside the project the flow placed sky130_fd_sc_hd__dfxtp_4 for all 16, and the power bench gave 174.76 uA (controller 43.47 uA). With dfxtp_2 and dfxtp_4 added to the flow's cells not to use, it placed dfxtp_1, missed setup at the slow corner by 10 ps, and the power bench gave 170.04 uA (decoder 44.18, controller 40.39, array 4.13, write drivers 34.12, read side 47.22), 1.35 uA below the present macro and 20 uA above the limit. The flip-flop's own clock and data stages, not its reset, carry the charge of a write, so the attempt is not kept.

Attempt 3 took the data register out of the controller: each column slice holds a custom flip-flop on the gated data clock, fed straight from D, and the din bus is gone. In a trial copy outside the project the controller kept its command register, reset synchroniser, write enable and the kit's clock gate, whose output drove a two-inverter clock buffer (1.0/2.0 um) on the write drivers' supply and two column-bus wires (ck and ck_n, 19 fF each). Each slice's flip-flop was the decoder's address flip-flop with every nFET and transmission gate at 0.42 um and the inverters' pFETs at 0.84 um, without reset, since wde alone reaches the bitlines. The flow placed 11 cells with 0.24 ns of setup slack and 0.12 ns of hold slack. At tt, 1.8 V, 27 C the power bench gave 160.85 uA (decoder 44.26, controller 17.00, array 4.11, write drivers with the slices' flip-flops and clock buffer 48.31, read side 47.17), against 171.39 uA for the macro as it is in a run beside it, and the march8 at tt read its 64 bits right with access 2.5901 ns against 2.5896 ns. The controller fell by 24.0 uA and the write supply rose by 13.6 uA, about 34 fC a bit for each write, most of it the two clock lines, which carry four transmission-gate gates of each of the 16 flip-flops. The slice flip-flops were not drawn and no other corner or row was run, and 160.9 uA is still above the limit, so the attempt is not kept.

The three attempts act on separate blocks. Together, attempt 1's cuts (18.5 uA) and attempt 3's move (10.5 uA) would reach about 142 uA, an estimate that no run has measured. Both touch the read path, the write path and the data timing at every corner, and the marches of attempt 1 ran slower for a cause not found, so the row stands unmet in signoff/pending with the present 171.4 uA.

## Input windows on the whole macro

The setup-and-hold table is a bisection on block benches, with the controller's kit cells from the kit's bare netlists. On the whole macro, with the controller's cells from their extracted layouts, its holds of CS, WE and D did not hold at ss, -40 C, 1.35 V: a write was lost with WE falling 115 ps and CS 43 ps before CLK (the table's holds plus the 55 ps guard), because the write latch wr_gate, transparent while CLK is low, took them low before it closed, and D changing 1.11 ns to 1.15 ns after CLK was written with its new level against the table's 0.98 ns. On the controller alone at that corner, D changing 1.02 ns after CLK was taken as the new value with the cells' parasitics and as the old value without them, and CLK to din was 3.2 ns against 2.0 ns.

Two benches show it on the whole macro (benches/window_ss_cold.sp and window_ff_hot.sp, typed by scripts/gen_window.py from doc/timing.csv). Each writes C3A5 into row 5, runs a deselected cycle, reads row 5 and reads row 10, with every input valid only inside its window of the table plus 55 ps on each side. Outside its window an input takes the level that would harm if sampled (the other level of CS and WE, row 10 on A, the inverse word on D). A window narrower than 1 ns is opened on its setup side, since a narrower pulse through the bench's buf_2 does not reach the far rail at ss, -40 C, 1.35 V. The source edges lead the pins by the buffers' own delays, measured for each input and direction on a run of each bench (benches/window_delays.csv, `make window-delays`), because the delays spread from 0.18 ns to 0.26 ns rising and 0.36 ns to 0.40 ns falling at ss, -40 C, 1.35 V with the loads of the pins. scripts/window_check.py voids a run where any edge at a pin lies inside its window or more than 40 ps outside it.

First runs, `signoff sim signoff/sram.toml window_ss_cold --corner ss_cold --at vdd=1.35` and the same for window_ff_hot at ff_hot and 1.98 V, with edges 19.4 ps and 12.1 ps outside their windows at most:

| Corner | Read of row 5 | Read of row 10 | Wrong bits |
|---|---|---|---|
| ss, -40 C, 1.35 V | 3C5A, the write lost | 5555 | 16 |
| ff, 125 C, 1.98 V | Q unchanged from reset (0000), the read lost with CS held to 49 ps after CLK | 5555 | 8 |

A first run at each corner with one guessed delay a corner put edges up to 108 ps inside their windows and 127 ps outside them, which the check now refuses; it read FFFF from both rows at ss, -40 C, 1.35 V and lost the write at ff, 125 C, 1.98 V. The rows window_bits_ss_cold and window_bits_ff_hot stand in signoff/pending until the table is measured again on benches that agree with the whole macro.

Runs toward a bench that agrees with the macro, none of them kept:

- The window benches with every setup side opened to at least 2.6 ns less the hold, holds as before (a trial deck, `signoff sim` at ss_cold, 1.35 V and ff_hot, 1.98 V), failed in the same way: row 5 read 3C5A at ss, -40 C, 1.35 V, with WE leaving at 0.10 ns and CS at 0.03 ns before CLK, and Q did not change in the read of row 5 at ff, 125 C, 1.98 V, with CS, WE and A held to 0.055 ns after CLK. The holds, not the setups, lose the write and the read.
- The timing search's block bench on the controller with its cells from their layouts (`make build/datasheet/timing/ss_cold@1.35.log` and ff_hot@1.98, 1,369 s and 1,401 s of CPU) gave at ss, -40 C, 1.35 V setups of CS and WE of 1.65 ns and 1.66 ns (table 1.07 ns and 1.08 ns), holds of CS -0.14 ns, WE -0.20 ns and D 1.44 ns (table -0.10 ns, -0.17 ns and 0.98 ns), and at ff, 125 C, 1.98 V holds of CS -0.007 ns, WE -0.022 ns and D 0.32 ns (table -0.006 ns, -0.009 ns and 0.24 ns). Its D hold now covers the macro's, between 1.15 ns and 1.29 ns at ss, -40 C, 1.35 V and 0.30 ns to 0.32 ns at ff, 125 C, 1.98 V, but its CS and WE holds stay negative where the macro loses the write with WE leaving 0.10 ns before CLK.
- The same bench with the decoder's clock lines carrying all four address flip-flops and the dummy flip-flop, as in the decoder, where the bench had one address flip-flop, moved the CS hold at ss, -40 C, 1.35 V to -0.10 ns and the A hold from -0.04 ns to -0.03 ns, and left the WE hold at -0.20 ns.
- The same bench with `trtol=1` and a 0.05 ns step, as the marches and the window benches run, moved no hold by more than 21 ps (CS -0.14 ns, WE -0.22 ns, D 1.42 ns) and the setups of CS and WE by 70 ps.

So neither the controller's view, the decoder's clock load nor the time step accounts for the 0.1 ns by which the bench's WE hold is shorter than the macro's at ss, -40 C, 1.35 V.
