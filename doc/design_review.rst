Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan. Each finding below was worked as a concrete failing case, and the plan was changed to remove it. No limit was eased. The last column names the test or run that covers the finding in this project, and says so plainly where that part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - End of a write at sf, -40 C: the word-line enable and wde fell on the same edge, the write bitlines returned to VDD while WWL was still high, and a weak cell of the just-written row flipped back in a 6T read through its wide access devices. The write-margin sweep started in that very state, so such a cell passed with a margin of VDD.
     - serious
     - wde is a register that holds the bitlines until the next CLK rising edge, while WWL falls with CLK. The wm bench fails a sample that flips at the start of its sweep, and the snm bench prints the butterfly with WWL high and both write bitlines at VDD.
     - ``write_end_lost`` and ``write_end_unwritten`` (one row with mismatch at sf, -40 C, with wde falling anywhere from 300 ps before to 300 ps after WWL), ``write_margin`` at every corner with 30 samples, and ``march_all`` at sf_cold and fs_hot.
   * - R2
     - Access at ss, -40 C: the enable was timed against the predecoder only, while the NOR row select rises through series pFETs. The replica fired before a slow row's bitline had moved, and a runt WWL wrote the next row's data into the previous row.
     - serious
     - A dummy row of the same flop, predecode gate and loads times the word-line enables, the enable sits in the last decode stage, and RWLR is driven through the dummy row.
     - The project's ``row_decoder`` rows at every corner and at ff, 1.98 V, -40 C: no unaddressed word line above 200 mV over every address transition, and RWLR no earlier than the addressed RWL.
   * - R3
     - Standby at ff, 125 C, 1.98 V: minimum-length pfet_01v8 leaks 224 nA per um of width, so a macro with such pFETs exceeds 20 uA, and the earlier budget had mistaken this for nFET leakage.
     - serious
     - Every pfet_01v8 that is off in standby has L of 0.25 um or more. Write access and read stack nFETs stay at minimum length.
     - ``standby_current`` and its stretch row at every corner, and the per-block rows ``leakage_array``, ``leakage_periphery`` and ``leakage_controller`` at ff, 125 C, 1.98 V.
   * - R4
     - Reset test in Icarus: the A and D registers had no reset, so controller outputs stayed unknown, and RST_N released inside the recovery window let part of the sequencer leave reset a cycle late.
     - serious
     - Every controller register has a reset, RST_N asserts asynchronously and releases through a two-flop synchroniser, and the address flip-flops sit in the row decoder.
     - ``ctrl_reset_unknown`` (the reset test in Icarus) and the cocotb bench's case that releases RST_N at several offsets around CLK rising with CS high (``ctrl_bench_failures``), at which the planted fault reset_sync_one_stage is aimed. The flow checks recovery and removal on the synchronised reset. The march releases RST_N through the synchroniser at every corner.
   * - R5
     - Access at ss, -40 C, 1.62 V: the standard-cell controller on the CLK-to-word-line and rdone-to-sae paths was two to three times slower than budgeted, which left 4.2 to 4.7 ns against 5 ns.
     - serious
     - Custom clock buffer and address flip-flops in the row decoder, and a sized sae buffer in replica_sense gated by the read enable level. No standard cell sits on either path.
     - ``access_1v62`` and ``access_1v35``, with the march printing CLK to RWLR, rdone and sae beside the access time, ``model_agreement`` at every corner, and ``ctrl_setup_slack`` on the routed controller.
   * - R6
     - Read SNM at ff or fs, 125 C, 1.35 V: targets had been set at nominal with 30 mV of slack, while the threshold shift over temperature alone takes more than that.
     - serious
     - Targets are means at each row's worst corner, SNM 330 mV and write margin 390 mV, with sigma of 25 mV or less.
     - ``read_snm`` and ``write_margin`` at all five corners with 30 samples.
   * - R7
     - One whole sign-off run: about 35 macro-sized runs, not 16, with a 64-cycle transient of uncertain length, past the 30-minute aim.
     - serious
     - Time the march first, save only measured nodes, start standby from .ic, run power for 8 cycles, and aim faults at short rows.
     - The measured march times and the wall time of the CI run in the README.
   * - R8
     - Supply current at tt, 1.8 V, 50 MHz: the controller's clocked flip-flops had been left out of the energy budget.
     - minor
     - Controller line of 1.9 pJ a cycle, and D registers clocked only on writes if margin is short.
     - ``supply_current``.
   * - R9
     - The inverse pass read from row 0 up, so its first read returned the word already on Q and a missing sae went unseen.
     - minor
     - The inverse pass reads rows 15 down to 0, and the checker fails a read whose expected edge is missing.
     - The march checker's stuck-latch test in tests/test_march_check.py.
   * - R10
     - CI memory and CPU: each kit MOSFET instance copies the kit's binned model cards, so a macro-sized run spends minutes and gigabytes in set-up, and eight at once do not fit the machine.
     - serious
     - Budget whole-macro runs by set-up and memory, measure the march's own figures, and give signoff a job count that fits.
     - The set-up, transient and peak memory of the 8-cycle and 64-cycle tt march in the README.

Second review
-------------

A second reading of the plan and the specification found three more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - With the A3 flip-flop wired to A2, addresses 0 to 15 reach only 8 rows. Each pass of the planned march wrote all 16 rows before reading any, so every read still matched and the march scored 512 bits.
     - serious
     - After the checkerboard is written, each row is read and then rewritten with its inverse before the next row is read, and the inverse is read from row 15 down. An aliased row then reads back the inverse where the checkerboard is expected.
     - The march checker's aliased-row test, and every march.
   * - S2
     - Mismatch was run on single cells only, so a replica margin cut too fine for access time still passed every nominal march, while a weak data cell or a strong replica cell would latch a wrong bit.
     - serious
     - A fixed-seed mismatch run of a data column, the replica column and their sense stages at 1.35 V and every corner requires the data sense output to settle before rdone, at mean minus three sigma.
     - The project's ``column_sense_margin`` row.
   * - S3
     - The power pattern was left open, and a deck writing and reading one constant word toggles no cell, no D and no Q, which hides about 17 uA.
     - minor
     - Writes and reads alternate over four rows with 0000 and FFFF, so cells flip, D and Q toggle on every access, and the average covers one whole repeat.
     - ``supply_current``.

Third review
------------

A reading of the first cut as built, with its netlists and waveforms, and of the plan for the drawn array, the model and the flow, found eight more cases. T1 was measured before it was fixed, which moved its cause.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - Read at ss, -40 C, 1.62 V: pre_n came from a kit o21a_1 loaded by the 17 precharge gates. It crossed half supply with the addressed RWL and reached 90 % of the supply 0.37 ns later, so precharge still conducted while the read stacks pulled their bitlines down.
     - serious
     - precharge_driver, a NOR of rd_en and RWLR with a sized bus driver, releases precharge. The controller no longer drives pre_n.
     - ``march_pre_lead`` at every corner, 1.35 V and 1.98 V, and ``march_pre_lead_1v62`` at ss, -40 C, 1.62 V. The march also prints the read enable's lead over the dummy row's valid.
   * - T2
     - LVS of the drawn array: the schematic's replica column held bare read buffers and extra loads that the drawing could not match. Matched naively, RWLR would carry 4 gates instead of 16 and rise before the addressed RWL.
     - serious
     - Replica and load cells are full 10T tiles with their storage node strapped and WWL tied low, in schematic and layout alike. A dummy row of such tiles carries RWLR's load. The MIM capacitor stays in replica_sense.
     - LVS in signoff/array.toml, and ``march_rwl_lead`` at every corner with the drawn RWLR.
   * - T3
     - A circuit fault that moves a block parameter moves the model and the transistors alike, so the model's agreement row cannot catch it.
     - serious
     - The model gets a row of its own on its access time at ss, -40 C, 1.62 V, and the second circuit fault is aimed at it.
     - ``model_access`` at ss, -40 C, 1.62 V, at which the planted fault replica_capacitor_oversized (the replica's MIM capacitor drawn 18 um square) is aimed.
   * - T4
     - CI time: the rows and the new parts came to 110 to 118 minutes of a 120-minute limit at the first landing's speed.
     - serious
     - The stretch access row runs at ss, -40 C alone, the marches run with bypass=1 (within 3 ps of the present settings on the 8-cycle march at tt and at ss, -40 C, 1.35 V), and faults aim at rows without a march.
     - The bench cost table and the CI wall time in the README.
   * - T5
     - The latch closes when sae falls, while precharge restarts when RWLR falls. Nothing measured the race, and a late close would latch the precharged 1.
     - serious
     - The march prints, for every read, precharge restarting minus sae falling.
     - ``march_pre_restart`` at every corner, 1.35 V and 1.98 V.
   * - T6
     - The word-line enables last only while CLK is high. A read that has not reached rdone when CLK falls loses its word line and returns the old word without error.
     - serious
     - The march prints CLK falling minus sae rising. The minimum CLK high time goes into the datasheet.
     - ``march_clk_fall_slack`` at every corner, 1.35 V and 1.98 V, and the datasheet's clock table, with CLK to sae at every corner and supply from ``make access-table``.
   * - T7
     - Standby current was averaged 100 ns after the clock stopped, while stack nodes can settle over microseconds.
     - minor
     - The standby bench averages two successive windows and gives no figure when they differ by more than 5 %.
     - ``standby_current`` and its stretch row.
   * - T8
     - Write margin was 338 mV against 300 mV at fs, 125 C, the thinnest binding row.
     - minor
     - The cell pull-up is 0.5 um long, which gave 376 mV there.
     - ``write_margin`` at every corner.

Fourth review
-------------

The read enable moved from the controller into the row decoder (read_flop), a write delay was placed before the write word-line enable, and the replica's rdone reached the decoder through a bus buffer, to meet the controller's setup row (doc/design_notes.md, "Controller setup slack at ss, -40 C, 1.35 V"). That change was read by a reviewer who had no part in it, with the netlists as changed, the decoder bench at ss, -40 C, 1.35 V and its own block decks at ss, -40 C, 1.35 V and ff, -40 C, 1.98 V. It found seven cases.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - A write at ss, -40 C, 1.35 V with CLK high for the datasheet's 3.80 ns: WWL now rises 4.81 ns after CLK, so it is a runt after CLK has fallen, and at 3.61 ns the write is lost without error. The datasheet's figure predated the write delay.
     - serious
     - The minimum clock high of a write is searched again on the changed netlists.
     - ``make timing-table`` (doc/clock_high.csv).
   * - F2
     - Back-to-back reads at ss, -40 C, 1.35 V with a 12.5 ns period, legal by the datasheet's 12.30 ns: rdone now falls up to 13.24 ns after CLK, and the read flip-flop's clear must also be released about 0.6 ns before the next edge, or the next read gets no enable and Q keeps the old word.
     - serious
     - The timing search gains the recovery of rdone before CLK, through the replica's bus buffer, and the datasheet gives the minimum cycle as CLK to rdone falling plus that recovery.
     - ``make timing-table`` (recovery_rdone_ns) and ``make access-table`` (CLK to rdone falling).
   * - F3
     - CS falling 0.35 ns before CLK at ss, -40 C, 1.35 V, the datasheet's hold, gives rd_en 0.86 ns late, and 0.45 ns drops the read. The hold came from the controller's kit flip-flop.
     - minor
     - The timing search already watches rd_en on read_flop; its table is run again.
     - ``make timing-table`` (doc/timing.csv).
   * - F4
     - The model stored a write a read decoder delay after CLK and cleared rd_en on rdone at once, so it accepted short writes and fast reads that the macro drops.
     - minor
     - The model's decoder deck adds a write and measures CLK to WWL and rdone to rd_en falling, and the model uses both (t_clk_wwl_ns, t_read_end_ns).
     - The model bench at every corner in CI, and the fit's tests.
   * - F5
     - Comments and the datasheet still described rd_en as coming from the controller.
     - minor
     - The text is corrected.
     - Not a test.
   * - F6
     - A write to row 0 and then to row 15 with CLK low for 1.0 ns at ss, -40 C, 1.35 V: WWL0 is still high when din changes, and row 0 takes row 15's data. It is clean at 1.6 ns and above, with or without the write delay. The datasheet gives no minimum clock low time.
     - minor
     - A search of the minimum CLK low time between two writes to different rows.
     - Not built; listed in signoff/pending.
   * - F7
     - RST_N asserted 1.0 ns into a write at ss, -40 C, 1.35 V: wde clears, but the write latch is closed while CLK is high, so WWL0 still rises and stays high until CLK falls, against the datasheet's promise that reset turns every word line off.
     - minor
     - rst_ok is the third input of the write word-line enable gate (NAND3).
     - ``row_decoder_reset_wwl`` at every corner: no write word line above 200 mV from 1.5 ns after rst_ok falls in a write's clock-high phase.

The review also worked through, and found sound: the read flip-flop's logic and its clear in both clock phases, with no floating node or charge sharing; reads ignored on the first two edges after RST_N rises at ss, -40 C, 1.35 V and ff, -40 C, 1.98 V; a sae pulse of 1.95 ns at ss, -40 C, 1.35 V and 0.70 ns at tt, 1.8 V; the lead of rd_en over valid and of precharge over RWL; channel lengths of the new pFETs that are off in standby; and the port lists of every bench, script and model deck. It noted that the 0.3 ns hold requirement on rst_ok in the flow's constraints fits the fast corner only, and that the real requirement at ss, -40 C, 1.35 V (about 1.2 ns) is met by the path's own delay without a check in the flow.

Fifth review
------------

A reading of the landed macro against the macro as it would be built, with the flow's routed controller converted and put in the power bench, and a newcomer's run of the README's two commands on a clean clone. Every case of these readings is fixed here, apart from the abutted cell of V3, which belongs to the drawn periphery.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - Supply current at tt, 1.8 V, 50 MHz: every whole-macro bench simulated the controller as Yosys synthesised it, with no clock tree and no hold buffers, while the flow signed off a netlist with three clkbuf_16 and 36 dlygate4sd3_1. Put in the power bench, the routed netlist drew 167.3 uA without its wire capacitance and 173.4 uA with it, against 150 uA. The datasheet's setup and hold came from the unrouted netlist.
     - serious
     - The controller's SPICE view is the flow's routed netlist with the SPEF's wire capacitance of each net, built by make, and every whole-macro bench, model deck and timing search simulates it. One clkbuf_4 drives CLK, the data register is clocked only in write cycles through a latch clock gate, and the inputs' hold in the flow's constraints is the datasheet's, so no delay cell sits on an input (doc/design_notes.md, "Supply current of the routed controller").
     - ``supply_current`` on the routed controller, with the power bench printing each block's share; tests/test_ctrl_netlist.py, which checks that the simulated controller holds every instance of the routed netlist; ``ctrl_netlist_same``, which reruns the flow in CI and counts the lines that differ from the netlist the benches simulate; the datasheet's setup and hold tables from ``make timing-table``.
   * - U2
     - A read whose CLK-high phase ends early. The datasheet's minimum CLK high of a read was CLK to sae from the marches, a guess, and what a read below the real minimum does to the next access was unknown. The model's read chain never looked at CLK and the model checked no timing limit. Searched on a block bench at tt, 1.62 V: a read cut below its minimum lost its word lines with valid while rdone never rose, so rd_en stayed high, precharge stayed off, and 3 reads after such reads came back wrong.
     - moderate
     - Made. The read-enable flip-flop's clear also takes cut_n, which ends a read when its word lines have fallen in CLK low, whatever rdone did, so precharge returns before the next access (doc/design_notes.md, "A read cut short left precharge off"). The minimum CLK high of a read and the minimum CLK low are searched at every corner and supply and published in the datasheet's clock table. The model carries the datasheet's limits at its corner and supply in its parameter file (scripts/model_limits.py), takes CLK to rdone falling from its own fitted delays, and for any broken limit prints one line naming the figure and the pin, drives Q unknown and leaves unknown the word that a write may have taken.
     - ``read_abort_next_reads`` and ``read_abort_next_reads_fast`` in signoff/sram.toml (reads after reads cut to 35 %, 25 % and 15 % of CLK to sae, at ss, -40 C, 1.35 V and ff, 125 C, 1.98 V, schematic with the array's drawn loads), with the planted fault read_cut_missing aimed at the first; ``make clock-limits`` (scripts/clock_limits_search.py), whose read search also counts wrong reads after failed ones; the cocotb cases of benches/ctrl/test_model_checks.py, one broken limit each, each expecting the named line and an unknown Q, run by ``ctrl_bench_failures``; tests/test_model_limits.py, tests/test_model_fit.py and tests/test_clock_limits_search.py.
   * - U3
     - Replica sense margin: the column bench, which holds column_sense_margin, loaded RBL, RRBL and the write bitlines with 7 fF, RWL and RWLR with 15 fF and each write word line with 40 fF, with 16 tiles a bitline, while the drawn array has 12.5, 12.3, 13.4 and 13.8, 23.4 to 24.7, 25.1 and 27.3 fF and 17 tiles. A data bitline about 30 % heavier against a replica bitline about 3 % heavier moves the data sense later against rdone. With only the bench's capacitors changed to the drawn values, fs, 125 C, 1.35 V gave -18.9 ps at mean minus 3 sigma of 30 samples, against 273 ps in CI.
     - serious
     - The drawn loads are typed once from the extraction into spice/array_loads.sp (scripts/gen_array_loads.py), which the column bench, the model's column deck, the write-end bench and the write clock-high search include. The column bench carries the drawn wire on every line and the devices it left out: the dummy row's tile on the data bitlines and RRBL, the read and write gates of row 0's other 15 cells, the dummy row's other read stacks and RWLR's run from the decoder on RWLR (doc/design_notes.md, "Column bench on the drawn array's loads"). Each read of the bench holds rd_en 1.5 ns longer, since with the drawn loads 10 of 30 samples at ss, -40 C, 1.35 V had rdone after its fixed read window. The margin stayed positive at every corner, so the replica is unchanged.
     - ``column_sense_margin`` at five corners on the new bench (trial runs at 1.35 V, 30 samples: 203 ps at fs, 125 C, the lowest, and 314 ps to 1,028 ps at the other four); ``crossing_sense_margin`` at the four passive crossings (benches/crossings.txt: 40.1 ps at fs, 125 C with low passives, the thinnest, where the old loads gave 101.7 ps); ``array_loads_match`` in signoff/array.toml, which fails when the committed loads deviate from the extraction by more than 0.1 %, and tests/test_gen_array_loads.py.
   * - U4
     - Row decoder: its netlist had no wire inside it. Each predecode line runs the decoder's height past four rows (about 52 um at the 3.26 um row pitch), the word-line enables and the clock lines run the same height, and the dummy row's nets were local, so the dummy row led the real rows by less than the bench showed, against RWLR leads of 62 ps to 69 ps at the fast corners.
     - moderate
     - Made. Until the decoder is drawn, its netlist carries 10 fF of metal 2 (52 um at about 0.19 fF/um) on each predecode line, on the dummy row's predecode line, on both word-line enables and on both clock lines, and the timing search's copy of the clock buffer and enable gates carries the same (doc/design_notes.md, "Decoder wires and the RWLR run").
     - ``row_decoder_rwl_lead`` and ``row_decoder_rwl_lead_ff_cold`` in single ``signoff sim`` runs at the five corners and at ff, -40 C, 1.98 V (schematic): 81.6 ps to 407.7 ps, and 60.4 ps at ff, -40 C, 1.98 V with the decoder's wires alone against 61.6 ps without them. The 8-cycle march (extracted array) at ff and fs, 125 C, 1.98 V and at ss, -40 C, 1.35 V: 95.5, 96.3 and 383.0 ps. ``march_rwl_lead`` on the 64-cycle marches has not been rerun.
   * - U5
     - A newcomer on a clean clone with the system Python: ``make check``, the README's test command, stopped at once with "No module named pytest", because only .ci/run installed the Python packages.
     - minor
     - make builds the project's own venv (build/venv) when it is missing and puts it first on the path of every rule, and .ci/run only installs the system packages and calls ``make check``.
     - .ci/run on a clean clone with an empty HOME, which runs ``make check`` alone, and ``make march`` on a clean clone with an empty HOME and the system Python (512 of 512 bits at 1.35 V and 1.8 V, 1,763 s).
   * - V1
     - The routed netlist dropped into the benches: the flow writes one-bit ports first and buses last, and every sram_ctrl instance is positional, so a copied port order would wire D0 to D15 onto the outputs without an error. The timing search found the synchroniser's flip-flop by its literal pins, which the routed netlist does not have.
     - serious
     - scripts/ctrl_netlist.py writes the RTL's port order, read from rtl/sram_ctrl.sv, and refuses a port that the two do not share. The timing searches find the flip-flop by its connections (D held high by the supply or a tie cell, RESET_B from rst_n through buffers) and check the controller's port order before each run.
     - tests/test_ctrl_netlist.py (port order of a small case and of the built controller, the macro's instance) and tests/test_timing_search.py (the finder on a routed-style netlist with decoys, none and two candidates).
   * - V2
     - The project's own stimulus against the model's checks: the cocotb bench changed its inputs 1 ns before CLK rising, which broke the setup of CS and WE on 420 edges at ss, -40 C, 1.35 V once the model checked them, and the model bench and its macro twin changed CS and A 2 ns before the read edge. The holds in the flow's constraints are under U1.
     - serious
     - Every bench changes its inputs at CLK falling. The cocotb bench runs a 20 ns cycle at a 50 % duty cycle, and its random mix also runs on the fitted ss and sf parameters at -40 C and 1.35 V with no limit broken. The model bench reads with 8 ns of CLK high and a 16 ns cycle (35 ns in all), and fails if the model reports a broken limit. No check is switched off (doc/design_notes.md, "Model timing checks and the project's own stimulus").
     - ``ctrl_bench_failures`` (the slowest_point case on the ss and sf parameters, and every legal case expecting no report) and ``model_agreement`` with the model's checks on; tests/test_model_fit.py runs the model bench's stimulus on the three committed parameter files.
   * - V3
     - The junction of the array and its periphery. RWLR's only pin is at the array's bottom edge at x = 88.6 um, so the decoder reaches it by an 88 um run across the periphery, about 16 fF from the kit's metal-2 figures against the 0.75 fF of an ordinary word line's gap, and each 93 um column-bus line reckons at 17 fF to 19 fF against 14 fF. The array's metal-1 bitlines are mirrored in odd columns and stop at the boundary, and row 0's tap, local interconnect, metal-2 rail and p-implant reach below it, so a periphery checked alone and joined by net name could hide a mirroring slip or a rail clash.
     - serious
     - Made for the wires: RWLR's run is an estimate of its own (16 fF) and each column-bus line is 19 fF, in the macro, the model decks and the row decoder bench. Not made: the abutted cell of array and periphery for DRC and LVS belongs to the drawn periphery, which is not built yet.
     - The row decoder bench with the run on RWLR and the bus line on rd_en (above), the 8-cycle march with both (above), and the model's tt parameters refitted on them. DRC and LVS of the abutted cell: not built.
   * - V5
     - Supply-current levers against their aim: a routed clock tree charges from VDD what the bench charged before, clocking the data register only on writes saves about 10 uA, and the power bench had one supply, so it could not say where the current went. About 30 uA of the baseline lay beyond the 110 uA budget, unexplained.
     - serious
     - The power bench gives each block its own supply. The 30 uA is in the periphery, about 0.7 pJ a cycle over each of the decoder, write and read lines, while the controller's line had been set 1.1 pJ too high. The clock tree is one buffer, and the data clock gate fits the write's data timing with it (din 3.89 ns after CLK at ss_n40C_1v35 against 4.3 ns).
     - ``supply_current`` with its split printed; ``ctrl_setup_slack`` and ``ctrl_hold_slack``.

Sixth review
------------

The routed controller, its clock gates, its flow constraints and the converter were read by a reviewer who had no part in them, with 13 block decks of the routed controller, the row decoder, the 16 write drivers and one bit cell, each case compared with the synthesised controller of the release before. It found three cases, and all three are fixed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - RST_N falling in a write's clock-high phase at ff, 125 C, 1.98 V, 0.71 ns after CLK, with a stored 1 rewritten as 1: rst_ok passes the hold repair's delay cell and a buffer and falls 0.58 ns after RST_N, WWL has already risen, din is cleared before wde falls, and the write driver pulls the bitline low while WWL is still high, so the cell flips to 0. The synthesised controller kept the bit there (rst_ok 0.25 ns after RST_N), but both controllers flip it with RST_N 1.2 ns after CLK. At sf, -40 C, 1.35 V wde fell 1.35 ns before WWL (R1); the nominal cell held. The datasheet had promised that reset keeps the stored words.
     - serious
     - Made. wr_en is cut by RST_N itself, so WWL falls before rst_ok, which passes the synchroniser's reset and the delay cell, clears din and wde. The delay cell stays on both edges of rst_ok, because its fall is part of that order (doc/design_notes.md).
     - reset_write in signoff/blocks.toml: the controller, the decoder and two rows, RST_N falling at six points of the clock-high phase, at ff_hot, sf_cold and fs_hot, without mismatch.
   * - G2
     - A read followed by a write at sf, -40 C, 1.35 V with CLK low cut short: hold repair put a dlygate4sd3_1 (1.94 ns there) between the data clock gate's latch and its AND gate, so the data clock comes late by as much as the low phase falls short of about 3.2 ns. With CLK low of 1.29 ns (a 20 ns read cycle with 18.5 ns high, which the datasheet allowed) the write stored 0 for 1; 1.79 ns and longer wrote right. The same cell sets the 3.04 ns setup of CS at that corner. The synthesised controller wrote right in all four cases.
     - moderate
     - Made. The data clock gate is the kit's dlclkp_4, and the flow times its enable against CLK rising. The data clock now comes 0.86 ns after CLK at sf, -40 C, 1.35 V down to 0.59 ns of CLK low, and the write latch of wr_en sets the minimum CLK low of a write after a read (between 0.8 ns and 1.0 ns there).
     - The reviewer's low-phase deck, rerun. No timing-search case is built yet, and no minimum CLK low is published.
   * - G3
     - The converter given a routed netlist with an assign statement dropped it without an error and left the port unconnected in the SPICE view. The present routed netlist has none.
     - minor
     - Made. The converter refuses any statement of the routed netlist that is neither a declaration nor a kit cell, and any port that no cell connects.
     - test_assign_fails and test_port_that_no_cell_connects_fails in tests/test_ctrl_netlist.py.

The same decks found sound: a write on the edge where rst_ok rises is ignored and the next is right; no glitch on the data clock or wr_en when a read turns into a write; WWL falls before din and wde move at a 50 % duty cycle; the clock buffer and the data clock come 0.10 to 0.36 ns and 0.26 to 0.97 ns after CLK, inside the 0.7 ns and 2.2 ns holds, which also cover the decoder's flip-flops.

Supply current on every row
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Rows 0 to 3 and bare kit cells gave 146.1 uA; every row with extracted cells gives 171.4 uA.
     - serious
     - Not met; three attempts reached 152.9 uA, 170.0 uA and 160.9 uA.
     - ``supply_current_every_row``

Setup and hold on the whole macro
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H1
     - Inputs held only inside the table's windows lose the write at ss, -40 C, 1.35 V and the read at ff, 125 C, 1.98 V.
     - moderate
     - Not fixed; the table is still from block benches.
     - ``window_bits_ss_cold``, ``window_bits_ff_hot``
