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
