Design notes
============

Each entry is a failure met while building the first cut, its cause and the fix. Figures come from ``signoff sim`` runs on the schematic at the corner named.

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
   The skewed detector inverter needs a full PMOS threshold below VDD and the fast FS edge couples into its output, so it trips near 0.45 V instead of about 0.85 V. With a 77 uA cell the bitline falls about 4 V/ns, and the split at the tail threshold is 733 mV at tt (split bench, nominal). The row is met but the replica times little. A detector with a trip nearer VDD is the next step (replica_split in signoff/pending).

Word-line end
   SET ends the word line about 800 ps later, through WLEND, the rails and the decoder, so bitlines and FS swing fully in every read.

Read energy
   The energy bench gives 2.82 pJ per read at tt against 2 pJ, because of the full bitline swing above. A shorter word-line end and a replica that fires near 150 mV of split are the fixes under way.

Start-up record
   The first start-up run stopped at 610 ns, 0.5 ns short of the record that the measurement needs after the last CSB fall. The transient now runs to 611 ns; it has not been rerun yet.

Pattern run time
   The tt pattern run (322 ns of the whole macro with its bench cells, about 3,400 PSP103 devices) did not finish in 60 minutes. A 23 ns access run took 5.5 minutes with 6,656 transient iterations, about 19 ms each. function_tt and pattern stay open until the run is made shorter.

Duplicate device name
   The fast set first had two devices named MNR (the PREB inverter and the SET reset), and ngspice stopped with 'device already exists'. The reset device is MNRST.

Probing ports
   A port of a subcircuit takes the name of the parent's net, so ``v(xdut.xctl.ready)`` does not exist and the benches probe ``v(xdut.ready)``.
