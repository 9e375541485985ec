Design review
=============

The plan was reviewed twice before circuit work, by reading and arithmetic only. The table keeps each failing case, the fix taken into the circuit and the run that covers it. R1 to R7 come from the first review and R8 to R12 from the second. The first cut was then reviewed from its netlists, waveforms and one whole run, which gave R13 to R27. Only the findings of that review that are mended so far are in the table. The others are open, in signoff/pending.

.. list-table::
   :header-rows: 1

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run
   * - R1
     - high
     - Cell leakage at ff_hot over the 10 nA per bit limit.
     - Cell sized from a single-device off-current sweep. NMOS off current rises with length in this kit, so every cell NMOS is at 0.13 um. Bitline devices are stacked or off.
     - benches/ioff.sp at tt and ff_hot; leakage row, 4.39 nA per bit at ff_hot (signoff sim, schematic).
   * - R2
     - medium
     - Fast-set PMOS gate on FS made FS as slow as a bitline.
     - FS carries the dummy cells, the stacks and one small detector, which drives the fast-set PMOS through a NAND.
     - split bench prints fall_ratio and fs_trip_v. At tt the detector still trips late (see design notes), listed as replica_split.
   * - R3
     - medium
     - Precharge and SET reset before the word line was off.
     - Precharge returns only when WLEND is set and the shared word-line-off line reports every word line low at its far end. READY waits for FS, SET, DONE and a bitline recovery delay.
     - access rows precharge_after_word_line and early_read.
   * - R4
     - medium
     - Read energy over budget with full bitline swing.
     - SET ends the word line through the rails. The end path is still slow, so bitlines swing fully.
     - read_energy row (energy bench).
   * - R5
     - medium
     - Split bench loaded SET and the word line too lightly.
     - The split bench holds the accessed row through a real word-line driver, the far column, the replica column and 15 more sense amplifiers.
     - split row.
   * - R6
     - medium
     - Pattern run time near the time-out.
     - The pattern bench has minutes = 60. The first tt run timed out, so the row is open.
     - timed tt pattern run, design notes.
   * - R7
     - medium
     - Crossings of the corner ranges were not planned.
     - Listed, not run yet.
     - signoff/pending, crossings.
   * - R8
     - high
     - Resetting SET while CYC is high could start a second word-line pulse.
     - WLEND is a latch set by SET and cleared only when CYC falls, and it holds the rails off.
     - pattern and access correctness; a pulse count row is listed as word_line_pulses.
   * - R9
     - medium
     - A CSB fall before READY samples the inputs late.
     - CSB falls must be at least 5 ns apart. The pattern bench changes every input 0.6 ns after each fall. The early start stays as a safety and needs inputs held until READY.
     - ready_in_cycle row (READY after a write well before the next fall).
   * - R10
     - medium
     - READY before a written bitline has recovered.
     - READY also waits for a delay line started by precharge.
     - early_read row, a read of opposite data right after a write, CSB falling before READY.
   * - R11
     - medium
     - Split counted the latch's own amplification.
     - split_mv is taken when SET reaches the tail device's threshold, which the bench finds at each corner. split_half_mv at VDD/2 is printed beside it.
     - split row; benches/measure.py tests.
   * - R12
     - medium
     - No check of host port timing against the macro.
     - Not built yet; the constraints are written into the pending entry of the host port.
     - signoff/pending, host_port.
   * - R13
     - high
     - Every macro bench ran its transient twice, because ngspice in batch mode runs the netlist's .tran again after a .control block that does not end with ``quit``.
     - Every .control block ends with ``quit``. The energy and start-up decks run the netlist's .tran instead of one of their own.
     - Whole run of signoff/unaset.toml, each figure printed once (design notes, Batch-mode rerun).
   * - R14
     - high
     - ``reltol=1e-4`` with a 20 ps largest step made the pattern bench time out.
     - Gear, the default reltol, KLU and a 100 ps largest step on the macro benches, 10 ps on the split bench. CPU time of each bench recorded. The 2% check against the tight settings is not rerun, and the first cut's figures put it at 3.2% at tt.
     - CPU table in the design notes; settings_check in signoff/pending.
   * - R18
     - medium
     - The pattern started from the checkerboard that it first writes, so its first writes flipped nothing.
     - The macro benches start from the inverse checkerboard.
     - pattern row; tests/test_generated.py.
   * - R20
     - high
     - The pending key ``unaset:spec:*`` hid every row at every corner.
     - Each unmet row is listed under its own key with its figure.
     - signoff/pending.
