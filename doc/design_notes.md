# Design notes

Design failures met while building the macro, each with its cause and its fix.

## Replica margin lost to mismatch at ss, -40 C, 1.35 V

The first replica column had one discharging cell and no added load. The column bench at ss_cold and 1.35 V read correctly at nominal, with rdone 226 ps after the data sense output, but 30 mismatch samples gave a sigma of 269 ps, a mean minus 3 sigma of -584 ps, and one sample whose rdone came 320 ps before the data sense output. Such a sample would latch a 0 before the bitline had been sensed.

The cause is the pFET threshold at that corner. At 1.35 V and -40 C the pFET-skewed sense inverter and the replica inverter both trip only when their bitline is within about 0.15 V of ground, so both edges sit in the slow tail of the discharge, where cell current mismatch moves them most. The single replica cell added its own mismatch to that of the data cell.

Four replica cells now discharge RRBL together, so the replica's current mismatch averages out, and a MIM capacitor on RRBL makes it fall about twice as slowly as a data bitline. With 128 fF (8 um by 8 um) the same 30 samples gave a mean minus 3 sigma of 394 ps at ss_cold and 342 ps at sf_cold, but the fast-pFET corner fs_hot was the closest, so the capacitor is now 162 fF (9 um by 9 um): at 1.35 V and 30 samples, fs_hot gives +161 ps and ff_hot +265 ps. The nominal cost is about 0.23 ns of wordline-to-Q delay at tt and 1.8 V (measured with the 128 fF capacitor). The case is kept as the project's `column_sense_margin` row at every corner; ss_cold and sf_cold with 162 fF run in that row.

## A longer sense nFET made the margin worse

A first try at the same margin gave the data sense inverter's nFET a length of 0.5 um, to lower its trip point and so sense earlier. At fs_hot and 1.35 V the column bench gave a mean minus 3 sigma of -174 ps: the longer nFET added its own threshold mismatch and slowed the falling sense output as much as it moved the trip. The sense nFET is back at 0.15 um, and the margin comes from the replica side.

## Edge times that moved with the time step

The 8-cycle march at tt and 1.8 V gave access times from 2.03 ns to 2.18 ns depending only on the print step and the truncation-error tolerance (trtol): 2.150 ns at 0.1 ns and the default tolerance of 7, 2.177 ns at 0.5 ns, 2.062 ns at 0.05 ns, 2.034 ns at 0.5 ns with trtol=1. The cause is the step control: with the default tolerance the simulator takes steps of several hundred picoseconds across the slow bitline discharge and places the sense edges late. The whole-macro marches now run at a 0.5 ns print step with trtol=1, within 30 ps of the 0.05 ns run and faster than the 0.1 ns default run. The KLU matrix solver gave the same edges as the sparse one within 1 ps at 0.1 ns, in 70 % of the transient time.
