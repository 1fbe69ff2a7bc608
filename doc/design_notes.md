# Design notes

Design failures met while building the macro, each with its cause and its fix.

## Replica margin lost to mismatch at ss, -40 C, 1.35 V

The first replica column had one discharging cell and no added load. The column bench at ss_cold and 1.35 V read correctly at nominal, with rdone 226 ps after the data sense output, but 30 mismatch samples gave a sigma of 269 ps, a mean minus 3 sigma of -584 ps, and one sample whose rdone came 320 ps before the data sense output. Such a sample would latch a 0 before the bitline had been sensed.

The cause is the pFET threshold at that corner. At 1.35 V and -40 C the pFET-skewed sense inverter and the replica inverter both trip only when their bitline is within about 0.15 V of ground, so both edges sit in the slow tail of the discharge, where cell current mismatch moves them most. The single replica cell added its own mismatch to that of the data cell.

Four replica cells now discharge RRBL together, so the replica's current mismatch averages out, and a 128 fF MIM capacitor on RRBL makes it fall about twice as slowly as a data bitline. The same 30 samples now give a mean minus 3 sigma of 394 ps, with every sample positive. The nominal cost is 0.23 ns of wordline-to-Q delay at tt and 1.8 V. The case is kept as the project's `column_sense_margin` row at every corner.
