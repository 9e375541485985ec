Design notes
============

Each entry is a failure met while building the first cut, its cause and the fix. Figures come from ``signoff sim`` runs on the schematic at the corner named, or from the whole ``signoff run signoff/unaset.toml`` where that is said.

Cell NMOS length
   Longer cell NMOS devices leaked more, not less (ff_hot, W = 0.2 um: 0.87 nA at L = 0.13 um, 7.8 nA at L = 0.35 um, benches/ioff.sp). Every cell NMOS is at minimum length. The cell leaks 4.39 nA per bit at ff_hot (leakage bench).

Sense amplifier offset
   An input pair of 0.5 um2 gave about 11 mV sigma, because the kit's beta and length mismatch add to the threshold term. The pair is 3.0/0.25 um (0.75 um2), which gives 7.49 mV sigma over 30 samples at tt (offset bench).

SET load
   The SET line is about 110 fF (16 tails, 32 decoupling gates and wire), more than the 90 fF planned. The fast-set PMOS is 10 um.

Control start path
   The first control took 480 ps from CSB to CYC and 370 ps more to release the rails, through NOR latches and long delay inverters. The cycle latch is now a NAND pair set by STARTB, and the rails are released from CYC without a delay line, since the inputs are held 0.6 ns after CSB falls. Access at tt went from about 2.0 ns to 1.47 ns (access bench, tt, 27 C).

Replica stacks lagged the word line
   The FS stacks were gated by the set generator's regenerated word line and started 80 ps after the cells. They are now gated by the word line itself.

Replica detector trips late
   The skewed detector inverter needs a full PMOS threshold below VDD and the fast FS edge couples into its output, so it fires late. With a 77 uA cell the bitline falls about 4 V/ns, and the split at the tail threshold is 733 mV at tt (split bench, nominal). In the second whole run (the one in the README) the 25 samples a corner gave 476 to 831 mV, with FS at about 0.13 V when the fast-set gate falls. The row is met but the replica times little. A detector with a trip nearer VDD is the next step (replica_split in signoff/pending).

Word-line end
   SET ends the word line about 800 ps later, through WLEND, the rails and the decoder, so bitlines and FS swing fully in every read.

Read energy
   The energy bench gives 2.78 pJ per read at tt against 2 pJ (whole run), because of the full bitline swing above. A shorter word-line end and a replica that fires earlier are the fixes under way.

Start-up record
   The first start-up run stopped at 610 ns, 0.5 ns short of the record that the measurement needs after the last CSB fall. The record length now comes from the stimulus script, like every other macro bench. The supply ramp was also cut from 500 ns to 200 ns, with the first CSB fall at 250 ns, because the idle ramp cost 6 CPU-minutes a run at 100 ps steps. A 200 ns ramp is still slow against every gate delay of the macro. Start-up gives 16 of 16 bits at tt (3.5 CPU-minutes) and at every corner in the whole run.

Batch-mode rerun
   No .control block of the macro benches ended with ``quit``, so ``ngspice -b`` ran the netlist's transient again after the block. The energy and start-up decks also ran a ``tran`` of their own inside the block, so they simulated the record twice even before that. The rerun doubled every macro run, and its measures replaced those of the first run. Every .control block now ends with ``quit``, and each macro deck runs the one ``.tran`` line that benches/stimulus.py writes.

Pattern run time
   The tt pattern run (322 ns of the whole macro with its bench cells, about 3,400 PSP103 devices) did not finish in 60 minutes with ``reltol=1e-4`` and ``.tran 20p``, because ngspice takes the print step as the largest step when none is given. The macro benches now use gear with the default reltol, KLU and a 100 ps largest step. The pattern run at tt then takes 13.7 CPU-minutes and reads 512 of 512 bits, and an access run at tt takes 2.9 CPU-minutes and gives 1.516 ns (27 C). The first cut's run with the tight settings gave 1.469 ns, so the access moves by 3.2%. That is more than the 2% that we allow a faster setting, and the check is open (settings_check in signoff/pending).

Pattern start state
   The pattern started from a stored checkerboard equal to the first pattern written, so its first 16 writes flipped no cell and a dead write path would still have read back right. The macro benches now start from the inverse checkerboard, and tests/test_generated.py checks the start state against the script.

Slow corner
   At ss_cold (ss, 1.08 V, -40 C, wcs) the macro fails with 5 ns cycles. The whole run gave 216 of 512 bits in the pattern, 56 of 112 in the access bench at -40 C, and at 105 C no read of the access bench got every bit right. In that run READY rose 0.73 ns after the write at 42 ns, which suggests that this write started no cycle. The waveforms have not been read yet, so the cause is not known. Every row that this touches is listed in signoff/pending with its figure.

Duplicate device name
   The fast set first had two devices named MNR (the PREB inverter and the SET reset), and ngspice stopped with 'device already exists'. The reset device is MNRST.

Probing ports
   A port of a subcircuit takes the name of the parent's net, so ``v(xdut.xctl.ready)`` does not exist and the benches probe ``v(xdut.ready)``.

Bench run time
--------------

CPU time of each bench in the whole run of signoff/unaset.toml on 8 cores, summed over its runs. Each ngspice run uses one thread, and the times are the spans of the run folders, so they include the slowing of eight runs sharing the machine. The whole run took 154 CPU-minutes by ``time`` and 20 minutes of wall time, against the 200 CPU-minutes that CI may spend. The CI run of the same tree in a clean clone took 175 CPU-minutes by the same spans (23 minutes of wall time), so the figure moves by about a seventh with the load on the machine, and the margin to 200 is smaller than the first run shows.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-minutes
     - Longest run
   * - pattern
     - 5
     - 65.3
     - 14.3
   * - split
     - 125
     - 37.8
     - 0.5
   * - access
     - 10
     - 27.6
     - 3.2
   * - startup
     - 5
     - 11.3
     - 2.4
   * - offset
     - 150
     - 9.0
     - 0.1
   * - energy
     - 1
     - 2.7
     - 2.7
   * - leakage
     - 1
     - 1.6
     - 1.6
   * - snm
     - 5
     - under 0.1
     - under 0.1

The run before it took 227 CPU-minutes. Three changes brought it down. Our own sequencing rows now use the access runs at -40 C and 105 C, which the access row needs anyway, so the five runs at the corners' own temperatures are gone. The start-up ramp is 200 ns instead of 500 ns. The split bench steps at 10 ps instead of 5 ps. A 200 ps largest step on the pattern bench was tried and left out, because it saved only 8% (12.6 against 13.7 CPU-minutes at tt, both 512 bits).
