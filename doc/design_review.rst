Design review
=============

The plan was reviewed twice before circuit work, by reading and arithmetic only. The table keeps each failing case, the fix taken into the circuit and the run that covers it. R1 to R7 come from the first review and R8 to R12 from the second. The first cut was then reviewed from its netlists, waveforms and one whole run, which gave R13 to R27. The built specification was reviewed once more, which gave R28 to R47. R48 was found later, in a run with CSB held low as the host port holds it. R40 (the documents brought up from one run) is still open, and the self-test has run on the transistor macro for its first 20 cycles only. R41 (a 0.5 ns CSB high pulse on the transistors) is exercised by the access bench since R48: its read with CSB low 4.5 ns is followed by 0.5 ns of CSB high and the next fall, at every corner and at -40 and 105 C. Findings that are not fully mended say so, and stay in signoff/pending.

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
     - Gear, the default reltol, KLU and a 100 ps largest step on the macro benches, 20 ps on the access bench, 10 ps on the split bench. The access figure is within 0.9% of reltol=1e-4 at tt and 0.3% at ss_cold.
     - Settings check and CPU table in the design notes.
   * - R15
     - high
     - The replica fired late, 300 ps after the word line with 850 mV of split, and its starved detector held READY back about 1 ns.
     - Six stacks a row with shared drains, and a precharge-gated reset on the detector. The detector still trips late because its PMOS needs about 0.6 V of droop, so this is only partly mended.
     - split row at every corner with 25 samples; split bench prints fall_ratio and fs_trip_v; replica_split in signoff/pending.
   * - R16
     - high
     - SET ended the word line 800 ps later, through the rails and the decoder.
     - WLEN, the NOR node of the WLEND latch, is the third input of the low predecoder.
     - word_line_end row (at most 450 ps) and word_line_pulses row, access bench at every corner, -40 C and 105 C.
   * - R17
     - medium
     - CSB to word line took 0.9 ns at tt.
     - The rails are released from the cycle latch node and the latch clocks come from it directly. The stage table is measured at tt and ss_cold; the start and rail stages stay above 1.5 times their next-cut figures.
     - Stage table in the design notes; stage_budget in signoff/pending.
   * - R18
     - medium
     - The pattern started from the checkerboard that it first writes, so its first writes flipped nothing.
     - The macro benches start from the inverse checkerboard.
     - pattern row; tests/test_generated.py.
   * - R19
     - low
     - The offset deck claimed that a read cell moves the bitlines well under 1 mV over the set edge.
     - Comment corrected: the deck floats the bitlines with no cell attached.
     - Reading benches/offset.sp.
   * - R20
     - high
     - The pending key ``unaset:spec:*`` hid every row at every corner.
     - Each unmet row is listed under its own key with its figure.
     - signoff/pending.
   * - R21
     - high
     - At ss_cold the macro read wrong bits with 5 ns cycles.
     - Cause read from the waveforms: READY after a write came 5.3 ns after CSB, so the next cycle waited and sampled changed inputs or was lost. Mended with R15, R16 and a request latch that holds an early CSB fall.
     - pattern and access rows at ss_cold; ready_in_cycle row at every corner.
   * - R22
     - high
     - Read energy 2.88 pJ at tt against 2 pJ.
     - Measured breakdown by block group, four rounds of cuts to 2.40 pJ on the schematic core; 2.57 pJ with the extracted far column. Not met.
     - make energy-breakdown; read_energy row; read_energy in signoff/pending.
   * - R23
     - high
     - With the rails held until CYC fell, the next address reached them while WLEN was high and another word line pulsed.
     - Rails and WEN withdrawn at WLEND; WLEN falls at SET and stays low until the cycle ends.
     - word_line_pulses row, all 16 word lines, inputs changing 0.6 ns after CSB falls.
   * - R24
     - high
     - The write stack stayed on into precharge and READY did not wait for a written bitline to recover.
     - As R23; READY also waits for the precharge delay line.
     - early_read row, a read of opposite data right after a write, CSB before READY.
   * - R25
     - high
     - The energy budget left out the rails and sense nodes.
     - Data latches clocked and data rails released in writes only.
     - Energy breakdown in the design notes; read_energy row.
   * - R26
     - medium
     - The plan claimed 250 to 400 mV of split with 150 ps from word line to SET.
     - Split aimed at 400 to 600 mV nominal; 440 to 490 mV on the extracted core.
     - split row at every corner.
   * - R27
     - medium
     - An early CSB fall was captured with inputs that changed 0.6 ns after it.
     - Hold stated from the later of CSB fall and READY; the early cycle's inputs are held until 0.3 ns before the next fall, and the next fall comes two periods after the write.
     - early_read row; benches/stimulus.py.
   * - R28
     - high
     - The energy bench's window began with Q at 0xFFFF, so its first read flipped 11 bits.
     - The bench reads the complement of its first word ahead of the window and prints each read's energy and flipped bits.
     - Energy bench: bits_flipped_min and readN_flipped; read_energy row.
   * - R29
     - high
     - Read energy 2.66 pJ steady against 2 pJ, every node swinging fully.
     - Second cut: read-gated NAND output latch, word line ended from the detector, 0.15 um cell access devices, smaller latch pair, tails and precharge, detector reset without a fight, narrower control pull-ups; then a tail of 0.7 um, decoupling devices of 0.3 um, read gates of 0.3 um and precharge of 0.35 um. Not met; the figure is in signoff/pending, and the four rounds of attempts, with those that cost more than they saved or more than 10% of access, are in the design notes.
     - read_energy row, in signoff/pending; design notes, Read energy.
   * - R30
     - high
     - The model's access was the sum of two measured transistor runs that split the macro's own read, and the BL coupling was fitted on the read that the split is compared with.
     - Access from the model's equations: fitted gate delays for the front end and the output stage, the replica equation for word line to SET, the latch's regeneration from a DC run for SET to the decision. Each stage says whether it is computed or measured, and the coupling comes from the run with word lines off.
     - model_agreement row; tests/test_model.py (the model's stages add up to its access, the known gate paths and latch, every stage labelled).
   * - R31
     - high
     - In the routed port a reset reached the two CSB flip-flops through different buffers and dropped CSB for 0.1 to 0.2 ns while WEB and A could change.
     - CSB is one kit gate, the NAND of the registered request and the low clock, and a reset can only raise it (R47).
     - csb_runts row (gate-level reset run of the routed netlist with the flow's SDF, 0 short pulses; 98 pulses of 0.33 ns on the first port's netlist); the flow's check that csb comes from that gate through buffers.
   * - R32
     - medium
     - Supplies on 0.2 um Metal2 trunks with one pin each.
     - Metal4 straps with pins at both ends; drop estimated from squares and peak current.
     - far_column DRC and LVS; design notes, Drawn core.
   * - R33
     - medium
     - SET crossed BLB alone and BLB carried 3% more capacitance.
     - Mirrored precharge, SET and VDD from the centre line; BLB now 0.8% over BL. One nominal offset bisection on the far column's own amplifier: +0.92 mV extracted against -0.03 mV on the schematic at tt.
     - far_column extraction; ``make offset-far`` (benches/offset_far.sp); design notes, Drawn core.
   * - R34
     - medium
     - SET and WLF on adjacent lanes with 8.3 fF between them.
     - VSS lane between them, 0.41 fF left. WLF is still falling at the SET edge; the access bench prints its largest reversal there (0.00 mV at tt, 105 C).
     - far_column extraction; access bench, wlf_bump_mv; design notes, Drawn core.
   * - R35
     - medium
     - The layout script had grown a contact solver and a track router.
     - Fast set as a fixed subcell placed by coordinates.
     - Reading of layout/column_far.tcl.
   * - R36
     - medium
     - `make` failed on a fresh clone, because it did not build the layout.
     - `all` builds the layout; the README says what `make` needs.
     - `make` on a fresh clone.
   * - R37
     - medium
     - Nothing tested the macro model's timing checks.
     - tb/timing_tb.sv drives the model 10 ps inside, at and 10 ps outside each limit of the timing table, in a write and in a read (30 cases), including the 0.5 ns CSB high pulse.
     - macro_model_checks row.
   * - R38
     - low
     - The flow script passed warnings and never checked the path groups or CSB's latency.
     - It fails on any warning that its table does not list with a reason, and requires the clk, csb and asynchronous groups, each kind of path and a propagated, non-zero CSB latency.
     - flow rows; tests/test_flow.py with recorded and written report cases in tests/cases/flow.
   * - R39
     - low
     - The model bench's measurements had no known-answer tests.
     - Tests on synthetic waveforms for the capacitance, the read column's edges and signs, the offset bisection, the front end, the gate fit and the latch fit.
     - tests/test_model.py.
   * - R42
     - low
     - Setup slack of 0.046 ns at 80 MHz at the slow corner, on Q into rdata.
     - The CSB gate takes the toggle flip-flop and the XNOR out of the CSB launch, whose latency at the slow corner fell from about 1.09 to 0.49 ns.
     - flow_setup row.
   * - R43
     - high
     - An ungated output latch would take the write data, since SET fires in writes.
     - Read gates on RD ahead of the set-reset pair.
     - write_holds_q row; access and pattern benches.
   * - R44
     - high
     - The split cannot be cut to 150 to 350 mV with this detector, and the word-line pulse was assumed.
     - The word line ends one gate after the detector; the measured end path is in the design notes. The split is what the replica gives, 400 mV or more on the extracted column.
     - split row at every corner; word_line_end row.
   * - R45
     - high
     - The second-cut budget came to about 1.9 pJ, over the 1.8 pJ target.
     - The narrower access device was taken; read SNM rose to 194 mV and the pattern at sf_cold writes every bit.
     - read_snm and pattern rows; read_energy row.
   * - R46
     - high
     - An offset bench with sources on the gates misses the charge that the amplifier draws from floating bitlines.
     - Offset bench from precharged bitlines released by PREB, split coupled in. The gate-input amplifier was built and dropped (design notes), so the split bench's gate-difference print has no pair to probe and was not added.
     - offset row at every corner.
   * - R47
     - high
     - A synchronous reset would not make the XNOR CSB safe.
     - As R31. The gate's request input is timed against both clock edges at the gate by two data checks in flow/constraint.sdc.
     - flow rows and csb_runts row.
   * - R48
     - high
     - A CSB held low past its cycle started a second cycle, which sampled the inputs again and overwrote the word just read.
     - REQ clears only once N1 holds ARM low or CSB is high.
     - one_cycle_per_fall, early_read and pattern rows.
