Design notes
============

Each entry is a failure met while building the macro, its cause and the fix. Figures come from ``signoff sim`` runs on the schematic at the corner named, or from the whole ``signoff run signoff/unaset.toml`` where that is said.

Cell NMOS length
   Longer cell NMOS devices leaked more, not less (ff_hot, W = 0.2 um: 0.87 nA at L = 0.13 um, 7.8 nA at L = 0.35 um, benches/ioff.sp). Every cell NMOS is at minimum length. The cell leaks 4.39 nA per bit at ff_hot (leakage bench), and 4.43 nA with the 0.15 um access devices of the second cut, which raised the read SNM from 178 to 194 mV. A pull-up of L = 0.25 um was tried once and cut the read SNM at ff_hot from 195 to 143 mV for 0.8 nA more leakage, so the pull-ups stay at minimum length too.

Sense amplifier offset
   An input pair of 0.5 um2 gave about 11 mV sigma with sources on the bitlines, because the kit's beta and length mismatch add to the threshold term. The offset bench now drives the amplifier from precharged bitlines that float once PREB rises, with the trial split coupled in through 2 fF on each side, so the charge that the latch draws from the bitlines at SET is part of the figure. Measured that way, the 3.0/0.25 um pair (0.75 um2) gave 5.8 to 6.3 mV sigma over the five corners, so it could shrink to save read energy. The pair is now 1.8/0.25 um (0.45 um2) with 0.7/0.25 um loads, which gave 7.5 to 8.3 mV sigma at the five corners with a 1 um tail. With the 1.4 um tail of record it gives 9.5 to 9.7 mV (offset bench, 30 samples a corner, schematic, ``signoff sim``), above the 9 mV design target and within the 12 mV limit.

SET load
   The SET line carries 16 tails and 32 decoupling gates and, in the drawn column, 22 fF of wiring. It was about 110 fF with 2 um tails and 0.5 um decoupling devices. The tails are now 1.4 um and the decoupling devices 0.4 um, and the fast-set PMOS went from 10 to 6 um with them. A 1 um tail saved 12 fJ more but left the SET to Q stage 100 ps slower on the extracted column.

Control start path
   The first control took 480 ps from CSB to CYC and 370 ps more to release the rails, through NOR latches and long delay inverters. The cycle latch is now a NAND pair set by STARTB, and the rails are released from CYC without a delay line, since the inputs are held 0.6 ns after CSB falls. Access at tt went from about 2.0 ns to 1.47 ns (access bench, tt, 27 C).

Replica stacks lagged the word line
   The FS stacks were gated by the set generator's regenerated word line and started 80 ps after the cells. They are now gated by the word line itself.

Replica detector trips late
   The skewed detector inverter needs a full PMOS threshold below VDD, so in the first cut FS was at about 0.13 V when the fast-set gate fell, SET rose 300 ps after the word line and the split came to 476 to 831 mV over corners and samples. Six stacks a row (three devices of two fingers on a shared drain, so FS gains little drain) brought the fall ratio from 1.6 to 1.9 on the schematic, and the split at the tail threshold to 472 to 544 mV over the five corners (split bench, nominal, schematic core). A 4 um detector PMOS gained only 6 ps and is back at 2 um. The trip itself is still late, since the PMOS needs about 0.6 V of droop, so SET follows the word line by 308 ps at tt and 513 ps at ss_cold against the plan's 200 and 350 ps. We keep it, because the split it gives at the tail threshold is 440 to 490 mV nominal on the extracted core, inside the 400 to 600 mV that the plan aims at, and the access keeps 2.9 ns of margin at the worst corner. A faster trip would need a detector with an NMOS input referred to a bias, which the replica's tracking would then depend on. Its pull-down was 0.15/1.0 um and held READY back after every cycle. A 0.6 um NMOS gated by the precharge pulled the detector low once precharge began, but FS was still low then and the detector's PMOS fought it. An NMOS gated by FS is now in series with it, so the reset acts only once FS is back up. On the extracted column the detector output starts to rise only when FS is near 0.5 V and crosses half the supply with FS near 0.25 V, because it drives the fast-set NAND, the word-line end and READY. A two-inverter buffer behind a detector with one small gate as its load was tried on the schematic with the column's extracted wire loads added, and it tripped 28 ps later with a 2 um PMOS and 55 ps later with a 1 um PMOS, so it was not kept.

Word-line end
   SET ended the word line about 800 ps later, through WLEND, the rails and the decoder, so the bitlines and FS swung fully in every read. The low predecoder is now a NAND3 whose third input is WLEN, the NOR node of the WLEND latch itself. The latch is now set by the detector output (FSLOW) instead of SET, so WLEN is one gate behind the detector. On the schematic at tt the word line fell 68 ps sooner at its far end, and the read energy dropped by 0.02 pJ. The detector takes 1.2 um gates from this, half what SET drove. The end path measured at tt on the extracted column is 72 ps from the detector to WLEN and 192 ps from WLEN to the far end of the word line falling, so the word line is on for 470 ps there. SET to the word line falling is given by the word_line_end row (CI run). WLEN is high in standby too, which is harmless because the rails are low then and are withdrawn at WLEND, so no word line can pulse when the input latches open (word_line_pulses row).

Read energy
   The limit is 2 pJ a read at tt. The energy bench reads word 12 before its window, so that every read in the window flips all 16 outputs, and it prints each read's energy and the bits it flipped (the first cut's window began with Q at 0xFFFF, which read 2.62 pJ against a steady 2.66 pJ). ``make energy-breakdown`` runs the same bench with every block group on its own supply (schematic core). The first four rounds of cuts, on the old bench, took the schematic core from 2.78 to 2.40 pJ and left the extracted macro at 2.62 pJ. The second cut of the read path was measured step by step with the energy bench at tt through ``signoff sim``, on the schematic core with the far column by its schematic names:

   .. list-table::
      :header-rows: 1

      * - Step
        - pJ a read, schematic core
      * - First cut, every read flipping 16 bits
        - 2.496
      * - Output latch with read gates and a NAND set-reset pair, no ratioed fight
        - 2.393
      * - Word line ended from the detector output
        - 2.371
      * - Cell access devices 0.15 um, and the replica's stack access devices with them
        - 2.278
      * - Latch pair 2.2/0.25 um, loads 0.8/0.25 um, tail 1.0 um
        - 2.112
      * - Latch pair 1.8/0.25 um, loads 0.7/0.25 um, decoupling 0.4 um, precharge 0.45 and 0.2 um
        - 2.027
      * - Detector reset in series with an FS-gated device
        - 2.021
      * - WLEN, WLEND, RELB and WLF pull-ups narrowed
        - 1.995
      * - Word-line driver sized for the lighter word line
        - 1.973
      * - Fast-set PMOS 6 um, Q driver 0.6/0.3 um
        - 1.932

   The extracted far column adds about 0.16 pJ, mostly the wiring of FS (36 fF, full swing every cycle), SET (22 fF), WLF (19 fF) and bitline 15, which the schematic core does not carry. With the extracted column the energy bench gave 2.132 pJ after the word-line driver step and 2.107 pJ after the fast-set and Q-driver step. That circuit read 12% slower than the first cut at tt (1.398 against 1.25 ns at -40 C), mostly from SET to Q15 (423 ps against 295 ps), because the drawn output latch's inner nodes carry about 2 fF of wiring each. A cycle-latch and start path narrowed by a third saved 41 fJ (2.066 pJ). We gave part of that back for speed: the latch gates at 0.45 um, the input inverters' PMOS at 0.5 um, the Q driver at 0.8/0.4 um and the tails at 1.4 um brought the access to 1.316 ns at tt and 2.195 ns at ss_cold, within 6% of the first cut, at 2.226 pJ with the first-cut start path. The narrowed start path is kept, and the circuit of record reads 2.190 pJ (energy bench at tt, extracted far column, ``signoff sim``). A stronger word-line driver pull-down, to end the word line sooner, cost 15 fJ more than it saved. An AOI set-reset latch cut one gate from the set path but made the reset path 63 ps slower, so it was not kept.

   A third round was measured on the extracted far column (energy bench at tt, ``signoff sim``), each step with a probe run of one read at tt and the access bench at ss_cold, because the drawn output latch proved slower than its schematic:

   .. list-table::
      :header-rows: 1

      * - Step
        - pJ a read, extracted far column
        - Kept
      * - Circuit of the second cut
        - 2.190
        - yes
      * - Read gates and set-reset pair 0.3 um, input inverters' PMOS 0.35 um, Q driver 0.6/0.3 um, tail 0.7 um, decoupling 0.3 um
        - 2.038
        - no: the last Q 62 ps later at tt
      * - The same with the input inverters and Q driver as before
        - 2.060
        - no: with the next step, access at ss_cold 2.306 ns, 11% over the first cut
      * - And the precharge pull-ups at 0.35 um, the PREB driver at 3.0/1.5 um
        - 2.046
        - no, as above
      * - Read gates back at 0.45 um, set-reset pair at 0.3 um
        - 2.071
        - no: access at ss_cold 2.285 ns, 3 ps inside the 10% bound
      * - Set-reset pair back at 0.45 um, read gates at 0.3 um
        - 2.086
        - yes: access at ss_cold 2.254 ns (+8.4%)

   The tail at 0.7 um and the decoupling devices at 0.3 um read no slower on the schematic (the last Q 2 ps later and 3 ps sooner), and the offset bench at tt gave 9.62 mV sigma with both. On the drawn column the set-reset pair at 0.3 um put 35 ps on the last Q (SL to RSTN, RSTN to HOLDB and HOLDB to Q), against 3 ps on the schematic, because each inner node of the drawn latch carries about 2 fF of wiring.

   Trials that cost more than they saved, on the same benches:

   - Replica stacks of 0.45/1.5 um and 0.6/2.0 um in place of 0.3/1.0 um (schematic core): 2.020 and 2.029 pJ against 2.011 pJ, and FS crossed 0.6 V 8 ps later, not sooner, because the stacks' drains on FS (48 of them) grow with the devices, and only one row pulls. Stacks of 0.2/0.7 um saved 7 fJ (extracted) and put SET 18 ps later.
   - A faster word-line end (WLEN pull-down 2.4 um, the NAND3's WLEN PMOS 2.0 um): 2.046 pJ against 2.038 pJ. The end path from the detector to the far end of the word line falling is 263 ps at tt (66 ps to WLEN, 62 to PB, 36 to PL, 41 to WLB and 49 to the word line), and speeding one stage saves less bitline charge than its larger gates draw.
   - The fast-set PMOS at 4 um with a lighter FSETB NAND: 2.033 pJ against 2.046 pJ, with SET 16 ps later, the last Q 24 ps later and a Metal1 spacing error in the fast set's drawing; not kept.
   - A latch pair of 1.5/0.25 um with loads of 0.6/0.25 um: Magic's extraction of the drawn column had not finished after 20 minutes and was stopped, so this step was not measured.
   - A longer cell access device: the kit's NMOS of 0.15 um width gives 22% less current at L=0.2 um and 33% less at 0.26 um than at 0.13 um (single device at tt, 1.2 V on the gate, 0.6 V on the drain), while its off-current at ff_hot rises with length (ioff bench, in the bit cell's schematic), so it was not tried in the macro.

   After the third round the row stayed open at 2.086 pJ, the best figure that kept the access within 10% of the first cut's at every corner. In a read at tt on the extracted column, the falling bitline is at 0.41 V when SET crosses half the supply and at 0.09 V when the word line has fallen at its far end, so every bitline and FS still swing fully: the detector needs about 0.8 V of FS droop before its output crosses half the supply, and the end path then takes 263 ps. The cuts left (smaller latch pair, narrower Q driver, the fast set) each trade access or offset for tens of fJ, and the 2 pJ limit needs a word line that ends before the bitline has fallen by half, which the detector and decoder of this scheme do not give.

   A fourth attempt shortened the word line's end by two gates. The low predecoder became a NAND2 whose output inverters share a header PMOS, with a pull-down on each line, both gated by the detector output, so FSLOW ended the word line through one gate in place of WLEN, the NAND3 and its inverter. On the schematic core at tt (energy breakdown deck, by hand) the word line fell 41 ps sooner and the read energy fell from 1.911 to 1.882 pJ. The 7 um of gate that it hung on the detector put FSLOW 27 ps, SET 32 ps and the last Q 29 ps later, so it was not kept. A probe of the same deck by device (each PMOS source's current integrated over the reads) found no pull-up fighting a pull-down in the control. Its largest lines are PREB (0.075 pJ), RELB (0.063 pJ), WLEN (0.044 pJ), CYC (0.043 pJ) and the cycle latch node (0.037 pJ), the delay lines of DONE and of the precharge time take about 0.055 pJ between them, and the SET driver takes 0.090 pJ.

   The detector's run to the control then got its wire load and a repeater (Detector output run), which added 0.03 pJ, and that circuit read 2.115 pJ (energy bench at tt, extracted far column, ``signoff sim``). The start that takes one cycle per CSB fall (CSB held low past its cycle) switches the arm latch in every cycle. The energy bench now reads seven words with CSB low 0.5 ns and seven with CSB low 5 ns of the 10 ns cycle and gives the larger run. Before that mend the same bench gave 2.125 pJ and 3.97 pJ at tt, and with it 2.161 and 2.170 pJ (CI run of 6de4b5f).

Planted cell faults after the schematic texts changed
   The leakage and read SNM faults are patches of xschem/bitcell.sch whose context lines held the cell's old comment texts. Once the texts were shortened, neither patch applied, and the CI run of e377c33 reported both faults as errors. The patches were rebuilt on the new texts with the same device changes, and the CI runs of 3f641c0 and 89c7a88 caught all four faults of the macro.

Detector output run
   The second cut sets the WLEND latch and READY's detector check from FSLOW, which runs from the far column to the control beside WLF, but the estimated wire loads had nothing for that run. With 8 fF on FSLOW the detector (a 2 um PMOS on the slowly falling FS, and a weak reset) drove it slowly. At ss_cold the access grew from 2.277 to 2.323 ns, and READY after a write came 4.78 ns after CSB at 105 C, over the 4.7 ns of ready_in_cycle (access bench, ``signoff sim``). A repeater beside the far column (xschem/detector_buffer.sch, a low-trip inverter of 0.4/0.6 um and a 2.0/1.0 um driver) now takes the run, so the detector sees one small gate again. That gave the access back (2.258 ns at ss_cold), but the repeater added 290 ps to FSLOW's slow fall at ss_cold and 105 C, so READY came at 4.93 ns, and SET to the word line's end grew from 267 to 400 ps. Precharge now starts earlier instead. The WLF pull-up, which restores WLF once the word line's far end has fallen, went from 0.3 to 0.6 um, and the inverter that senses WLF got a low trip (0.3/0.6 um). READY after a write then came at 4.55 ns at ss_cold, and precharge still starts 1.0 ns after the far end of the word line falls there (392 ps at ff_hot). The split and far-column benches load FSLOW with the same repeater and wire.

Gate-input sense amplifier
   The plan's second cut put the bitlines on the gates of a latch-type amplifier (input pair under a cross-coupled latch whose small nodes are precharged high), to take the 15 fF sense nodes off the bitlines. We built it and ran it in the offset bench from floating bitlines (30 samples, tt, schematic), and it does not reach the offset limit at an energy that pays. The first try (pair 1.5/0.3 um, latch NMOS 0.8/0.2 um, PMOS 0.5/0.2 um) gave 20 mV sigma. Its nominal offset was -45 mV until the output latch's input devices were moved next to ground, because a NAND input whose source sits on a floating stack node loads SL and SLB by the stored bit. The precharge devices on SET fought the tail during the SET edge and added about 10 mV, so they moved to PREB. With the kit's mismatch switched off device by device (mm_ok=0), the latch NMOS alone gave 12.9 mV and the input pair 4.8 mV. The bitlines sit at the supply, so the pair runs at a large overdrive and hands the latch almost no gain before the latch NMOS conduct. The pair's gate charge also halves the split on floating bitlines while the latch decides (-9.7 mV became -4.3 mV). The best point, 10.5 mV, needed 1.6 um2 a pair device and 0.48 um2 a latch device, which puts about 13 fF on each bitline. A small version saved 0.20 pJ a read on the schematic core (2.50 to 2.30 pJ) but had 21 mV sigma, and a two-stage version with a NOR latch behind the pair gave 48 mV. We kept the first cut's decoupled latch, whose latch pair sees the split directly, and made it smaller instead (Read energy below).

Output latch in writes
   SET fires in writes too, so the output latch is written only through read gates (NAND of RD and each inverted sense node) into a NAND set-reset pair, and Q holds the last word read through writes. The access bench now prints the Q bits that change in its writes (write_holds_q row). Its first run at ss_cold and 105 C counted 16, all in the first write: the latches came out of the operating point unset and settled then. The access bench now starts every output latch holding 0x0000 (benches/generated/q_start.inc).

Bitline coupling on the drawn column
   On the extracted column at tt the bitline that stays high sags by 0.25 V at SET and by 0.36 V when the word line falls, because BL and BLB are neighbouring Metal2 lanes with about 4.5 fF between them. Only bitline 15 is drawn, so the energy bench sees this on one column.

Start-up record
   The first start-up run stopped at 610 ns, 0.5 ns short of the record that the measurement needs after the last CSB fall. The record length now comes from the stimulus script, like every other macro bench. The supply ramp was also cut from 500 ns to 200 ns, with the first CSB fall at 250 ns, because the idle ramp cost 6 CPU-minutes a run at 100 ps steps. A 200 ns ramp is still slow against every gate delay of the macro. Start-up gives 16 of 16 bits at tt (3.5 CPU-minutes) and at every corner in the whole run.

Batch-mode rerun
   No .control block of the macro benches ended with ``quit``, so ``ngspice -b`` ran the netlist's transient again after the block. The energy and start-up decks also ran a ``tran`` of their own inside the block, so they simulated the record twice even before that. The rerun doubled every macro run, and its measures replaced those of the first run. Every .control block now ends with ``quit``, and each macro deck runs the one ``.tran`` line that benches/stimulus.py writes.

Pattern run time
   The tt pattern run (322 ns of the whole macro with its bench cells, about 3,400 PSP103 devices) did not finish in 60 minutes with ``reltol=1e-4`` and ``.tran 20p``, because ngspice takes the print step as the largest step when none is given. The macro benches now use gear with the default reltol, KLU and a 100 ps largest step. The pattern run at tt then takes 13.7 CPU-minutes and reads 512 of 512 bits, and an access run at tt takes 2.9 CPU-minutes and gives 1.516 ns (27 C). The first cut's run with the tight settings gave 1.469 ns, so the access moves by 3.2%. That is more than the 2% that we allow a faster setting, so the access bench now steps at 20 ps (Simulator settings below).

Pattern start state
   The pattern started from a stored checkerboard equal to the first pattern written, so its first 16 writes flipped no cell and a dead write path would still have read back right. The macro benches now start from the inverse checkerboard, and tests/test_generated.py checks the start state against the script.

Slow corner
   At ss_cold the first cut read wrong bits with 5 ns cycles. The waveforms of the access bench showed why. After a write, READY came 5.3 ns after CSB fell, because the word line ended 1.33 ns after SET (through the rails) and the starved detector held FSLOW high 630 ps after FS was restored. The next CSB fall then waited for READY, so the input latches closed after the bench had changed the inputs 0.6 ns after CSB fell, and a CSB pulse that ended before READY was lost altogether. The word line now ends through WLEN, the detector is reset, and READY after a write comes 4.2 to 4.4 ns after CSB at ss_cold. A request latch holds a CSB fall that comes before READY until READY rises, and the hold time counts from the later of CSB fall and READY. The pattern and access benches are right at ss_cold, as the whole run in the README shows.

Input latches closed late
   Clocking the data latches in writes only through a NOR and an inverter closed them 780 ps after CSB fell at ss_cold, past the 0.6 ns hold, and the first write of the access bench stored half its bits from the next cycle's data. Both latch clocks now come from the cycle latch node, one gate after it, and close the latches about 470 ps after CSB falls at ss_cold.

Early request lost, then repeated
   The request latch was first cleared while CYC and READY were both high. At ss_cold and 105 C READY falls 1.6 ns into a cycle, so a CSB fall 1.1 ns after the last one was cleared with the running cycle and never started its own. A clear window of CYC and CYC delayed through three inverters then raced the latch: at tt and ff_hot the window closed before the request had flipped, and every cycle started a second one at READY (pattern 32 of 512 bits at ff_hot in a whole run). Clearing until ARM rose again ate an early request at ff_hot, where CSB falls while CYC is still high. The request is now cleared from the start of a cycle until a TAKEN flag sees it low, and TAKEN holds until CYC falls, so the clear ends by itself and a later CSB fall in the same cycle is kept (access bench at ff_hot: 112 bits, no extra word-line pulse).

CSB held low past its cycle
   A CSB that was still low when its cycle ended started a second cycle at READY, which took WEB, A and D again. Every macro bench had held CSB low for 0.5 ns, so none saw it, although the host port holds CSB low for half its clock. The access bench now holds three reads low for 2.5, 4.5 and 6.25 ns while the inputs show a write of other data into the word just read, and the pattern bench holds CSB low for half its cycle. On the control before the mend (``signoff sim signoff/unaset.toml access``, every corner at -40 and 105 C) 1 to 3 CSB falls had a second CYC pulse, 1 to 4 cycles did not have exactly one word-line pulse, and the reads got 48 to 80 of 112 bits right, because the second cycles wrote the words. The pattern read 256 of 512 bits at tt. The read energy with CSB low for 5 ns of the 10 ns cycle was 3.97 pJ at tt, since every read ran twice.

   The waveforms of the 2.5 ns read at tt and 27 C (a copy of the access deck with the far column extracted, run by hand with the control's nodes saved) show the race. The fall set REQ at 12.37 ns and CYC rose at 12.45 ns, and the clear by CYC and not TAKEN dropped REQ at 12.52 ns, 0.14 ns after it rose. REQ clears ARM through one 0.3 um device, so ARM did not fall in that time, N1 never flipped and the fall was never consumed. When CYC fell at 14.11 ns and TAKEN cleared, the armed, low CSB set REQ again, and at READY a second cycle began (CYC at 15.02 ns) and wrote the word.

   REQ is now cleared at the start of a cycle only once N1 is high, so that ARM is held low by its own latch, or once CSB is high again, which arms the next fall at once. N1 and the clear see CSB through a new inverter on CSBB with a low trip (0.3 um PMOS, 0.45 um NMOS), so on a slow CSB edge they switch after the start gate has seen the fall. In the same read REQ now falls at 12.68 ns, 0.11 ns after N1 rose, and CYC pulses once. With the 4.5 ns low, ARM is armed again 0.28 ns after CSB rises, ahead of the next fall 0.5 ns later. A CSB driven from 1 kOhm with 3 ns edges and held low 1.5 ns between them started one cycle at ff_hot at -40 and 105 C (a copy of the access deck, outside CI). So did the access bench's early read, whose CSB falls before READY, when it was held low for 8.4 ns until 0.5 ns before the next fall: one CYC pulse and one word-line pulse at tt and 105 C, ff_hot and -40 C and ss_cold and -40 C (copies of the access deck of the CI run of 6de4b5f, outside CI, with the inputs held and no write shown). ARM, N1 and the new inverter now switch in every cycle, where ARM had never fallen in a 0.5 ns cycle, which costs about 0.04 pJ a read (Read energy). In the CI run of 6de4b5f every CSB fall started one cycle and every read was right at every corner and both temperatures, the pattern read 512 bits at every corner, and the rows that held before still held, their worst figures within 5 ps of those before (access 2.26 ns, READY after a write 4.55 ns, SET to the word line's end 400 ps).

Operating point at ss_cold
   After the clear window's delay chain was added, the operating point of the access bench failed at ss_cold and -40 C with 'timestep too small'. The macro start state sets the control's latch nodes, TAKEN among them. The pattern bench's operating point at ss_cold still converges only through ngspice's transient fallback after gmin stepping fails, which signoff notes in every run. The start state fixes the control's latches and every cell there, and the pattern reads all 512 bits right at ss_cold.

Access bench operating point at ss_cold
   The CI run of commit 6b75e00 failed: the access bench at ss_cold and -40 C found no operating point ('timestep too small' at the initial time point after gmin and source stepping failed, every node NaN), so its ten rows had no value at that corner. Run by hand on the same deck, gmin stepping completed once the Newton iteration limits were raised, and also with a 1e12 Ohm shunt on every node; without KLU it converged as well. The access deck now sets itl1=500 and itl6=200 and keeps KLU and the circuit as they are.

Decoupling devices at 0.3 um
   The first drawing with 0.3 um decoupling devices failed DRC (Metal1 space, 0.14 um against 0.18 um) between the via pads on their contacts and the SET wire above them, because the pads sit at the middle of the narrower device. The drawing now leaves the height of a 0.4 um device there, whatever the width.

Tail threshold device of the split bench
   The split, far-column and model read-column decks find the instant that SET reaches the tail's threshold from a lone 1.5/0.13 um device, sized for the first cut's 1.4 um tail. After the tail went to 0.7 um in two fingers, that device no longer matched it. The decks now use one 0.35/0.13 um finger at the same 100 nA per square (0.2692 uA), which puts the threshold at 0.409 V against 0.379 V at tt and gives it the finger's own mismatch (18 mV sigma over 25 samples). The split at tt moved to 427 mV at least over 25 samples, and model_agreement to 2.07% at tt.

Net names differ only in case
   The request latch's inner node n3 shorted to the cycle latch node N3, because SPICE names are not case-sensitive, and every cycle ended as soon as it started. Internal nodes of the control now have distinct names, and MPCWb and MPCWB failed the same way as devices.

Dummy cells at mid-rail
   In the extracted far column the 16 dummy cells had no start state that the benches could name, and the operating point left all of them at 0.57 V, so the macro drew 0.5 mA in standby at ff_hot and the energy bench counted their current. The dummy cell now has its FS-side node tied to ground, in the schematic and the layout, so its state is fixed from power-up. Standby current at ff_hot is back to 3.4 uA.

Duplicate device name
   The fast set first had two devices named MNR (the PREB inverter and the SET reset), and ngspice stopped with 'device already exists'. The reset device is MNRST.

Probing ports
   A port of a subcircuit takes the name of the parent's net, so ``v(xdut.xctl.ready)`` does not exist and the benches probe ``v(xdut.ready)``.

Split start state on the schematic
   The split deck set the far column's cells by their extracted names (xfar.xdata_xcell0_q), and ngspice stops at an .ic name that the netlist lacks, so the wcs wire-load case on the schematic core could not run. The deck now holds both sets of names under .if on a parameter, far_view_schematic, which the crossing's corner sets to 1.

Host port pins and placement threads
   With the port's pins on the left and right edges, the pins ran into the power ring's via stacks and the detailed router took 16 passes (138 CPU-seconds) to clear a clock-to-VDD spacing error. The macro-side pins are now on the top edge and the SoC side on the bottom, and routing takes 6 CPU-seconds. Global placement of the 88 cells also cost about 200 CPU-seconds while OpenMP threads spun on a loaded machine; the flow script sets OMP_WAIT_POLICY=passive, which brings it under 1 s.

Drawn core
----------

The far column and replica column were redrawn with the second-cut cells (layout/column_far.tcl, 17.7 by 69.0 um, 1233 um2 as signoff measures it, after the third round of read-path cuts). ``signoff run signoff/far_column.toml`` gives SIGNOFF PASS on the final script: zero DRC errors in the kit's KLayout deck, LVS match of 433 devices and 30 ports, split at least 418 mV at tt, ss_cold and ff_hot (extracted, CI run of 30973dd), and the planted dummy-tie fault caught by LVS.

.. list-table::
   :header-rows: 1

   * - Item
     - Drawing
     - Figure
   * - Supplies
     - Metal4 straps the column's height, VDD 1.90 um wide (37.2 squares), VSS 2.09 um (33.8 squares), pins at both ends
     - 88 mOhm a square (kit's Magic extraction rules), 3.3 and 3.0 Ohm end to end
   * - SET and WLF
     - VSS lane between them
     - coupling 8.3 fF before, 0.41 fF after
   * - Symmetry
     - precharge one mirrored strip, SET and VDD fed from the centre line, mirror VSS lanes beside SLB and BL
     - BL 14.99 fF, BLB 15.12 fF (0.8% apart, 3% before); SL 2.34 fF, SLB 2.32 fF
   * - Fast set
     - fixed subcell drawn by coordinates, no contact solver or track router
     - a layer-by-layer XOR against the old solver's output was empty before the resizing

The SET driver's supply reaches the VDD strap 54.6 um from the top pin and 15.5 um from the bottom one, which is 0.56 Ohm of strap, in series with about 0.76 Ohm of Metal3 link and the fast-set tier's 0.3 um Metal1 rail. SET rises at about 14 V/ns into about 80 fF, so the fast-set PMOS draws about 1.2 mA at the edge, and the strap and link drop about 1.6 mV. The Metal1 rail's share was not computed. The capacitance-only extraction cannot show the drop, so this estimate stands in for it. The kit's antenna deck (antenna.drc, KLayout 0.30.8, one thread, 2.1 CPU-seconds) was run on the drawn core of this release (build/layout/column_far.gds from ``make layout`` at commit 1320368, whose layout script CI has since run unchanged) and reported no item in any of its 31 rules. It is run by hand, not in CI.

The offset that the drawing adds was bisected once on the far column's own amplifier (``make offset-far``: benches/offset_far.sp, tt, nominal devices, FS pulled low through a kit buffer and NMOS so that the column's own precharge, detector and fast set raise SET on its drawn lane, Q loaded by a kit flip-flop and 10 fF, the split coupled onto the floating bitlines as in the offset bench). The extracted column gives +0.92 mV (the amplifier favours BL) and its schematic -0.03 mV, so the drawing adds about 1 mV of systematic offset, against the 12 mV sigma limit and a measured sigma of 9.6 to 10.1 mV. The bitlines' 0.8% capacitance difference and SET's lane are the candidates; the run does not separate them. A first version of the deck drove the FS pull-down's gate straight from its source and loaded Q with 10 fF alone; it gave +1.48 mV, so the bench's drive and load move the figure by about half a millivolt; the two changes were not run apart.

WLF is still falling when SET rises, pulled low by the selected row's set generator through the drawn line: in the read of word 15 at tt and 105 C it was at 0.39 V when SET began to rise and at 0.02 V 100 ps after SET reached 90%. The access bench prints wlf_bump_mv, the largest rise of WLF above its running minimum from SET's 10% crossing to 100 ps after its 90% crossing, over its reads; a bump from the 0.41 fF left between the lanes would show as a reversal of that fall. The run at tt (105 C, ``signoff sim signoff/unaset.toml access --corner tt``) gave 0.00 mV: WLF fell monotonically through the edge. The most that 0.41 fF could couple onto WLF's 19 fF if it floated is about 26 mV.

Simulator settings
------------------

The access bench was run three ways on the same deck, with gear and KLU throughout: the default reltol with a 100 ps largest step, the default reltol with 20 ps, and reltol=1e-4 with 20 ps, which we take as the reference. At ss_cold the deck was the one before the far column was extracted, and at tt the final one rerun at 27 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - reltol=1e-4, 20 ps
     - default, 20 ps
     - default, 100 ps
   * - tt, 27 C
     - 1.2615 ns, 6.9 CPU-min
     - 1.2733 ns (+0.9%), 4.7 CPU-min
     - 1.2842 ns (+1.8%), 3.6 CPU-min
   * - ss_cold, -40 C
     - 1.8406 ns, 5.9 CPU-min
     - 1.8469 ns (+0.3%), 4.3 CPU-min
     - 1.9028 ns (+3.4%)

The pattern bench stopped at sf_cold with 'timestep too small' at 148 ns and again at 283 ns, each about 1.1 ns after a CSB fall of a read, when a 90 ps step at reltol=2e-3 ran into the sense event. With the default reltol it read 512 bits in 19 minutes, and with reltol=2e-3 and a 50 ps largest step in 13 minutes on the same loaded machine, so the pattern bench now steps at 50 ps.

A 100 ps largest step misses the 2% bound at ss_cold, and 50 ps was no better (1.8990 ns, +3.2%). reltol=1e-4 with 100 ps came to 1.8407 ns but took 5.9 CPU-minutes. The access bench therefore steps at 20 ps with the default reltol. The other macro benches keep 100 ps, since their figures are bit counts or an energy over whole cycles.

To bring CI under its CPU budget (Bench run time), the access and pattern benches were rerun on the circuit of record (commit 1320368, extracted far column) with looser settings, each beside a reference, one ngspice thread a run, the times in CPU-seconds of ngspice alone. The access deck at ss_cold and -40 C and at tt and 105 C:

.. list-table::
   :header-rows: 1

   * - Settings
     - ss_cold, -40 C
     - tt, 105 C
   * - reltol=1e-4, 20 ps (reference)
     - 2.2499 ns, 592 s
     - 1.3986 ns, 494 s
   * - default, 20 ps (CI until then)
     - 2.2536 ns (+0.16%), about 510 s
     - 1.4082 ns (+0.69%), about 365 s
   * - trtol=3, 50 ps (kept)
     - 2.2766 ns (+1.19%), 383 s
     - 1.4181 ns (+1.39%), 329 s
   * - reltol=5e-4, 100 ps
     - 2.2890 ns (+1.73%), 384 s
     -
   * - trtol=1, 100 ps
     - 2.2590 ns (+0.40%), 530 s
     -
   * - trtol=3, 100 ps
     - 2.2829 ns (+1.47%), 374 s
     -
   * - vntol=1e-4, abstol=1e-10, 50 ps with trtol=3
     - no operating point
     - 1.4181 ns, 311 s

With trtol=3 and 50 ps, READY after the write moved from 4.497 ns (reference) to 4.535 ns at ss_cold and -40 C, and SET to the word line's end from 252 to 258 ps. The access bench keeps those settings: 1.2 to 1.4% over the reference, inside the 2% that we allow a faster setting. The two "about" figures are the spans of the run folders on a loaded machine. A gear order of 3 changed nothing, as the runs with maxord=3 gave the same figures and time points.

The pattern deck at sf_cold, where it once stopped: reltol=2e-3 with 50 ps (CI until then, about 1,100 s), reltol=2e-3 with 100 ps (1,007 s), reltol=5e-3 with 100 ps (758 s), reltol=2e-3 with 100 ps and trtol=1 (1,654 s), and reltol=2e-3 with 100 ps, vntol=1e-4 and abstol=1e-10, which stopped on 'timestep too small' at 188 ns. Every finished run read 512 of 512 bits. Against the run at reltol=2e-3 and 50 ps, reltol=5e-3 with 100 ps moved the 488 Q edges by at most 23 ps (median 8.6 ps later) and kept every one, so the pattern bench now runs at reltol=5e-3 and 100 ps. The start-up bench, whose figure is also a bit count, was tried at a 500 ps largest step: at ss_cold it read 16 of 16 bits in 84 s against about 125 s at 100 ps, and at the five corners of a whole run it read every bit, but at two crossings (``make crossings``: ss, -40 C, 1.08 V with bcs, and ff, -40 C, 1.32 V with wcs) it stopped on 'timestep too small', once in the supply ramp at 44.5 ns and once at the first CSB fall, so it keeps 100 ps. The split bench steps at 20 ps, which moves the split by under 0.5% against 10 ps (and 10 ps did against 5 ps), and its record ends at 2.6 ns, since SET crosses half the supply by 1.85 ns at the slowest corner and sample. Its threshold sweep now spans 0.1 to 0.8 V at 10 mV, and 10 mV steps with linear interpolation give the threshold within 0.2 mV of 1 mV steps at tt: the lone finger's threshold fell between 0.24 and 0.53 V over the five corners and two samples each, and at tt the threshold moved by 0.13 mV against 1 mV steps; the sweep at 5 mV over 0 to 1 V had taken 3.6 of the 15.1 s of a split run alone on the machine.

With the detector's repeater and the earlier WLF sense (Detector output run) the pattern bench failed at three corners of the CI run of 7270611: at ss_cold no operating point was found, and at ff_hot and sf_cold ngspice stopped on 'timestep too small' at a CSB rise (302.6 and 258.3 ns), in the bench's CSB buffer. With rshunt=1e12, which puts 1 pS from every node to ground, the operating point at ss_cold was found at once, and sf_cold, ss_cold and tt read 512 of 512 bits, but ff_hot stopped at the same instant. A largest step of 80 ps, a reltol of 3e-3 and trtol=3 each let ff_hot read every bit (708, 759 and 811 CPU-seconds on a loaded machine, against 706 s for the run at 100 ps that stopped at 94% of its record). The pattern bench now runs at 80 ps with rshunt, and so it read 512 of 512 bits at all five corners (708 to 907 CPU-seconds a run, by hand on a loaded machine). In the next CI run (e377c33) 15 of the 125 split runs found their operating point only after true gmin stepping had failed, and took 45 s against 18 s for the others, and the whole run took 206.8 CPU-minutes. The same shunt in the split and access benches moved the split of ss_cold sample 5 by 0.012 mV and the access bench's figures by under 1 ps, but in the CI run of 3f641c0 two split runs (ss_cold samples among them) then found no operating point at all, and that run took 227 CPU-minutes with a fresh-clone ``make`` beside it. The split and access benches therefore went back to their settings of e377c33, and only the pattern bench carries the shunt. The leakage bench, whose figure is a few nA, never had one.

Earlier settings:

The pattern bench counts bits, so it runs with reltol=2e-3. We checked that on one pattern run at tt and one at ss_cold, each against the same deck at the default reltol: every bit read right in all four runs, the Q edges moved by at most 22 ps at tt and 45 ps at ss_cold (19 ps later in the median at ss_cold, about 1% of the access), and the runs took 20% fewer Newton iterations and 28% fewer time points. The split bench finds the tail threshold from a DC sweep of a lone tail device, which solves the whole deck at each step. At 5 mV steps in place of 1 mV the threshold moved by 0.07 mV at tt (0.37159 against 0.37166 V) and the sweep took less than half the time. The start-up bench ramps the supply in 50 ns in place of 200 ns and starts the first cycle 50 ns after the ramp, which is still thousands of gate delays, so every node follows the supply.

Crossings
---------

``make crossings`` runs each block's shortest bench once at the crossings of the specification's ranges, through benches/crossings.toml, which includes signoff/unaset.toml and adds only the crossing corners. It is outside CI. The split runs on the extracted far column, except the last column, which runs on the schematic core so that the kit's wire loads follow the wcs cap corner (the extracted capacitances do not). The table is the run on the second-cut circuit (commit 6d3775f, 2 cores at a time, 72 CPU-minutes), with the four start-up runs repeated at the 100 ps step that the bench keeps (Simulator settings).

.. list-table::
   :header-rows: 1

   * - Bench
     - ss, -40 C, 1.08 V, bcs
     - ff, 105 C, 1.08 V, typ
     - ff, 105 C, 1.08 V, wcs
     - ff, -40 C, 1.32 V, wcs
     - tt, wire loads at wcs, schematic
   * - split, nominal
     - 475 mV
     - 380 mV
     - 381 mV
     - 477 mV
     - 1018 mV
   * - split, worst of 25 samples
     - 382 mV
     - 332 mV
     - 332 mV
     - 422 mV
     - 844 mV
   * - offset sigma, 30 samples
     - 9.83 mV
     - 9.67 mV
     - 9.67 mV
     - 9.66 mV
     - not run
   * - read SNM
     - 262 mV
     - 200 mV
     - 200 mV
     - 285 mV
     - not run
   * - leakage per bit
     - no operating point
     - 3.79 nA
     - 3.79 nA
     - 0.066 nA
     - not run
   * - start-up
     - 16 bits
     - 16 bits
     - 16 bits
     - 16 bits
     - not run

Every row that ran is met at every crossing. The leakage run at ss, -40 C with bcs found no operating point: ngspice stopped with 'timestep too small' at the initial time point, on bl0 of the leakage array, both with the default iteration limits and with the access bench's (itl1=500, itl6=200, tried once and not kept). It ran on the first cut, where it gave 0.005 nA a bit, and its cause is not found; it stays a listed miss of this run, outside CI, whose leakage row is judged at ff_hot. The thinnest split is at ff, 105 C and 1.08 V, as the plan expects. The schematic core with wcs wire loads gives far more split (1018 mV nominal) because its estimated FS wire load is heavier than the drawn line's, so FS falls slower against the bitline there than on the extracted column. That case runs with the split deck's parameter far_view_schematic = 1, which picks the schematic's names for the far column's start state.

The first cut's run (59 CPU-minutes) gave a split of 483, 389, 390, 510 and 907 mV nominal and 404, 343, 343, 459 and 724 mV worst in the same columns, offset sigma 7.36 to 7.52 mV, read SNM 254, 186, 186 and 259 mV, leakage 0.005, 3.73, 3.73 and 0.07 nA a bit and 16 bits at start-up at every crossing.

Read energy breakdown
---------------------

``make energy-breakdown`` on the circuit of record (commit 1320368, schematic core with estimated wire loads, tt, five reads of 10 ns alternating between two words that differ in every bit, 223 CPU-seconds) against the architecture's budget for the second cut. Each group's figure includes the lines that its drivers charge (the control holds CYC, PREB, RELB, WLEN and the rest, the output latches hold Q and its load). The groups add up to 1.911 pJ; the energy bench with the extracted far column gives 2.086 pJ on the same circuit, so the drawn column and its real wiring (FS, SET, WLF and bitline 15) add about 0.18 pJ, which the budget's groups also carry.

.. list-table::
   :header-rows: 1

   * - Group of the budget
     - First cut (budget)
     - Second cut (budget)
     - Measured, schematic core
     - Groups of the breakdown
   * - Bitline restore and sense nodes
     - 0.68
     - 0.42 (0.29 with the narrower access device)
     - 0.430
     - precharge
   * - Output latches and Q
     - 0.41
     - 0.25
     - 0.363
     - output latches
   * - Control
     - 0.66
     - 0.45
     - 0.562
     - control
   * - SET, FS and detector
     - 0.31
     - 0.22
     - 0.193
     - fast set 0.172, set generators 0.021
   * - Tails, decoder, input latches, word-line drivers
     - 0.47
     - 0.47
     - 0.363
     - sense amplifiers 0.117, input latches of A and WEB 0.101, predecoders 0.090, word-line drivers 0.055
   * - Not probed
     - 0.13
     - 0.13
     - 0
     - every group is on its own supply
   * - Total
     - 2.66
     - 1.94 (1.81)
     - 1.911 (2.086 extracted)
     -

The data latches, write drivers and cells draw nothing from the supply in a read. Three groups miss their budget. The bitline line misses it because the narrower access device slowed the replica with the cells, so the word line stays on as long in bitline swing as before and every bitline and FS still swing fully (Read energy); its 0.29 assumed that half the cell current would halve the swing. The output latches miss theirs by 0.11 pJ, because the read gates and the set-reset pair of the drawn latch were kept at 0.3 and 0.45 um for the access (Read energy, third round), and the control by 0.11 pJ, which was not probed line by line on this circuit. The tails, decoder and input latches come in 0.11 pJ under their line.

The earlier breakdown, on the first cut (commit 94e90e7, 179 CPU-seconds), gave control 0.659, precharge 0.629, output latches and Q 0.388, fast set 0.310, sense amplifiers 0.171, predecoders 0.103, input latches of A and WEB 0.101, word-line drivers 0.083 and set generators 0.024 pJ, 2.47 pJ in all, with the extracted macro at 2.62 pJ. Inside its control the largest parts, from a run with each PMOS source of the control and the fast set on its own probe, were the PREB driver (0.10 pJ, 17 precharge cells and the fast set), the rail release (0.06 pJ), CYC and its complement, WLEN and the cycle latch. In the fast set the SET driver took 0.18 pJ, since SET carries 16 tails and 32 decoupling gates.

Read path stages
----------------

The stages of a read of word 15 at 17 ns, from the access bench's waveforms with the extracted far column in the macro, against the next-cut column of the plan's budget. Times are between 50% crossings (SET at half the supply, not at the tail threshold, and Q15 for the last stage). The tt column is a rerun of the tt access deck at 27 C.

.. list-table::
   :header-rows: 1

   * - Stage
     - tt, 27 C
     - next cut, tt
     - ss_cold, -40 C
     - next cut, worst corner
   * - CSB to CYC, latches closed
     - 303 ps
     - 120 ps
     - 465 ps
     - 220 ps
   * - CYC to rails released
     - 20 ps
     - 100 ps
     - 33 ps
     - 180 ps
   * - Rails to word line at the far end
     - 301 ps
     - 200 ps
     - 494 ps
     - 360 ps
   * - Word line to SET
     - 308 ps
     - 200 ps
     - 513 ps
     - 350 ps
   * - SET to Q15
     - 295 ps
     - 200 ps
     - 537 ps
     - 360 ps
   * - Access, access bench at -40 C and 105 C
     - 1.26 to 1.32 ns
     - 0.82 ns
     - 2.12 to 2.14 ns
     - 1.47 ns

The rails are released from the cycle latch node, two gates ahead of CYC, so the first two stages are best read together: 323 ps at tt and 498 ps at ss_cold against 220 and 400 ps. CSB to CYC is five gates (the CSB buffer, the start gate with three devices in series, the two NAND gates of the cycle latch and the CYC buffer), and CYC loads five latches, their wire and a dozen control gates. It is 2.5 times its next-cut figure at tt. The word line rises four gates after the rails and then charges about 30 fF through the driver. SET follows the word line by 308 ps at tt, because the detector needs about 0.6 V of droop on FS, and the SET to Q stage includes the output latch, whose pull-ups were halved to save energy. Both stay within 1.6 times their figures, and the access is 2.1 ns at the worst corner against the 5 ns limit. We leave CSB to CYC above 1.5 times its figure. Its start gate has three devices in series because it holds a CSB fall that comes before READY until READY rises, and the cycle latch must stay a latch so that one fall starts exactly one cycle. A shorter start would lose the early request again (see Early request lost, then repeated), and with 2.9 ns of access margin at the worst corner we did not trade that away.

Model
-----

The Python model (model/unaset_model.py) predicts the split at SET, the sense margin and the access from parameters that the model bench (model/bench.py) fits from block runs at the same corner. The falling bitline drops by (C_FS/C_BL)(dV_FS/k) plus I_cell t_det/C_BL, where k is the stack current over the cell current, dV_FS the FS droop when the detector output crosses half the supply, and t_det the delay from there to SET at the tail threshold. The split is that drop less what the partner bitline follows through the coupling, which comes from the read-column deck run with every word line off (0.350 at tt). The margin is the split less 6 offset sigmas, about 1e-9 a side for one amplifier and 2e-8 for the 16 of a macro. The cell current and its spread come from DC runs of 32 cells, the offset from 16 sense amplifiers bisected to 0.25 mV, both under the kit's mismatch models, which the bench selects in its own decks because a command bench's header has none.

The model builds the access from its own equations, and each stage says whether it is computed or measured:

.. list-table::
   :header-rows: 1

   * - Stage
     - How it is found
     - tt
   * - CSB to the far end of word line 15
     - computed, nine gates
     - 575.3 ps
   * - Word line to FS 10 mV down
     - measured, read-column deck
     - 18.6 ps
   * - FS fall to the detector trip
     - computed, replica equation
     - 152.5 ps
   * - Detector to SET at the tail threshold
     - measured, read-column deck
     - 77.8 ps
   * - SET to the sense decision
     - computed, latch regeneration
     - 191.6 ps
   * - Decision to the last Q within 10% of its rail
     - computed, gate chain
     - 349.0 ps

The front end and the output stage are gate chains. Each gate's delay is (A W_drain + B W_gate + R C_wire)/W_drive, with A, B and R for each edge fitted on three inverter chains that differ only in one stage's load (model/decks/gate_delay.sp), and the drive widths and loads are read from the macro's flattened netlist. The front end takes the slower of the two predecoder branches. SET to the decision is the common-mode fall of both sense nodes to half the supply on their net discharge current, plus tau ln((VDD/2)/split), where tau = C/gm at the latch's metastable point from a DC run (model/decks/latch.sp, gm 242.7 uS and C 18.6 fF at tt). No parameter comes from the macro's read. The front-end deck still runs, but only to print its own figure beside the model's.

The bench's run at tt (``signoff sim signoff/unaset.toml model --corner tt``, extracted far column, schematic cells, 3.7 CPU-minutes) gave 1.365 ns from the model against 1.364 ns for the whole macro, an error of 0.08% against the limit of 10%, on the circuit before the detector's repeater (Detector output run). With the repeater the macro reads in 1.351 ns and the error is 1.05% (CI run of e377c33); the model's access did not change, because none of its stages passes through the repeater. The stages agree less closely, and their errors largely cancel. The front end is 27 ps under the front-end block because the word line's wire resistance and the input slopes are left out, and word line to SET is 19 ps under the read column because the linear FS fall leaves out the word line's own rise. SET to Q is 76 ps over the block, because the common-mode fall and the regeneration are added although the pair already gains during the fall. Nothing was tuned to close these gaps. The first model, whose access was the sum of the front-end and read-column runs that split the macro's own read, gave 1.335 ns against 1.364 ns (2.1%) on the same circuit.

``make model-records`` runs the block decks over 1.0 and 1.4 V and -40 and 105 C at each corner, and at each corner's own point, and draws the split 1,000 times from the sampled cell current and offset. The table is from its run with the access from the model's equations and the detector's repeater in the block runs' cell list (commit f9e978c's records configuration, 59.3 CPU-minutes), and every point gave a fit. The figures are the model's.

.. list-table::
   :header-rows: 1

   * - Corner
     - Own point, access
     - Own point, 6-sigma margin
     - Slowest access, 1.0 to 1.4 V, -40 to 105 C
     - Least margin, same range
     - 1,000 draws: least split
     - Draws without margin
   * - tt
     - 1.365 ns
     - 367 mV
     - 2.151 ns (1.0 V, -40 C)
     - 320 mV (1.0 V, 105 C)
     - 338 mV
     - 0
   * - ss_cold
     - 2.223 ns
     - 394 mV
     - 2.879 ns (1.0 V, -40 C)
     - 343 mV (1.0 V, 105 C)
     - 310 mV
     - 0
   * - ff_hot
     - 0.993 ns
     - 331 mV
     - 1.628 ns (1.0 V, -40 C)
     - 296 mV (1.0 V, 105 C)
     - 328 mV
     - 0
   * - sf_cold
     - 1.783 ns
     - 334 mV
     - 2.246 ns (1.0 V, -40 C)
     - 285 mV (1.0 V, 105 C)
     - 279 mV
     - 0
   * - fs_hot
     - 1.708 ns
     - 363 mV
     - 2.096 ns (1.0 V, -40 C)
     - 357 mV (1.0 V, 105 C)
     - 328 mV
     - 0

No point misses the 5 ns access or the 80 mV split, and every margin is positive. The grid is the four corners of the supply and temperature range, not a finer sweep.

Host port
---------

The host port (rtl/unaset_port.sv) launches WEB, A and D on the rising edge of a request, and CSB falls on the next falling edge and rises again on the next rising edge, where rdata takes Q. At 80 MHz (12.5 ns) the macro therefore gets about 5 ns of setup and 6 ns of hold against its 0.3 and 0.6 ns, and Q has 6.25 ns less the CSB launch to arrive. CSB is one kit gate (sg13g2_nand2b_2), the NAND of the request registered on the rising edge and the low clock. The request moves only while the clock is high at the gate, so the two inputs never move together, and a reset clears the request and can only raise CSB. The first port formed CSB as the XNOR of a falling-edge toggle and a rising-edge follower. In its routed netlist a reset reached the two flip-flops through different buffers, so after an odd number of requests a reset dropped CSB for about 0.33 ns while WEB and A could change. A reset while CSB is low still cuts the macro cycle short, so rst_n must be asserted only while the port is idle.

The Icarus testbench (tb/logic_tb.sv) runs the port against the SystemVerilog model of the macro (rtl/unaset_macro.sv), which checks the macro's setup, hold, pulse-width and cycle rules and turns a violation into X. tb/timing_tb.sv drives the model itself 10 ps inside, exactly at and 10 ps outside each limit of the timing table, in a write and in a read (30 cases, the 0.5 ns CSB high pulse among them). Inside and at a limit it wants no violation and the right data, and outside exactly one violation and X where the model gives X. With its checks made 15 ps too strict or too loose, or with the CSB high check removed, the model fails 2 of its cases. ``signoff sim signoff/unaset.toml logic`` (about 1 CPU-second) printed 0 failures, 0 unknown outputs after reset and 0 failed timing cases. The planted fault, a plain NAND of the clock in place of the NAND of the low clock, drops CSB on the rising edge together with A, D and WEB and gives 5873 failures.

``python3 flow/run_flow.py`` (the flow bench) takes the port through the stock OpenROAD flow on ihp-sg13g2 and times the routed, extracted layout at the slow and fast corners, each in its own OpenROAD session, with a 5% derate and propagated clocks. CSB is a generated clock on the csb output, A, D and WEB are constrained against its fall, and Q arrives 5 ns after it. OpenSTA infers no clock gating check on the CSB gate, so two data checks in flow/constraint.sdc require the request to change after the clock rises at the gate and before it falls. The script fails on any warning that its table does not list with a reason, requires the clk, csb and asynchronous path groups, a setup and a hold path of each kind (the CSB gate, SoC inputs, reset, Q, the macro's inputs and the SoC outputs), a propagated non-zero CSB latency, and a routed netlist that drives csb from the one gate through buffers only. It then runs the routed netlist at gate level with each corner's SDF (tb/gate_reset_tb.sv), resetting the port after one or three requests at every 0.25 ns of the period, and counts the CSB low pulses shorter than 0.5 ns. A gate-level run with inertial delays can swallow a runt narrower than a gate's delay, so the construction and the gate's timed checks are the proof and this run is a check beside them. It found 98 pulses of 0.33 ns on the first port's netlist.

In ``signoff sim signoff/unaset.toml flow`` on the port alone, before the self-test was added (79 CPU-seconds), the worst setup slack was 0.672 ns at the slow corner, on Q into rdata (0.046 ns with the first port, whose CSB launch through the toggle flip-flop and XNOR took about 1.09 ns against 0.49 ns now). The worst hold slack was 0.125 ns at the fast corner, on the reset synchroniser. There was no route or antenna violation and no CSB pulse under 0.5 ns at either corner, and the CSB gate's request held 0.50 ns (slow) and 0.21 ns (fast) after the clock rose at the gate. OpenSTA writes the flip-flop's reset-to-Q delay as zero, so the gate-level run sees a reset's skew only through buffers and wires, and Icarus skips the SDF's timing checks and its conditional mux delays. The platform's extraction rules hold a single RC corner, so both timing corners use nominal RC and not the minimum and maximum RC that a sign-off at the kit's corners would use.

Self-test
---------

The March C- self-test (rtl/unaset_bist.sv) drives the port's request interface rather than the macro's pins, so it cannot change CSB's timing. Each read is compared when the port flags it with rvalid, three edges after its request, and the expected word follows through three stages. tb/march_tb.sv runs the self-test once against the macro model and then once for each of 7,568 faults injected into the bench's own copy of the model (tb/march_macro.sv). It detects 7,056, and the 512 that it passes are the deceptive destructive reads that March C- cannot see (datasheet, Self-test). The checkerboard is what catches idempotent coupling between neighbouring bits, because with solid backgrounds both bits are always written to the same level. The planted fault stops the test after two backgrounds, and the bench then passes 960 of those faults. A first planted slip, the fourth element stepping upwards, was not caught, since the other elements and backgrounds seem to cover that order; it stays in tests/cases/march as a listed miss, with its recorded run and a test that asserts that it is missed.

The first flow run of the port with its self-test had one CSB low pulse of 0.35 ns in the gate-level reset run. Synthesis had merged the self-test's two-stage reset synchroniser with the port's, so the port's request flop sat behind four buffers and a hold delay cell, and CSB could fall before a reset just ahead of the falling edge had cleared the request. The self-test now leaves reset from a third stage, and the rerun has no short pulse. The flow flattens the design, so Icarus could not match the SDF's escaped instance names with dots, and the gate-level run changes those dots to underscores in its copies of the netlist and the SDF. In ``signoff sim signoff/unaset.toml flow`` the port with its self-test has 0.779 ns of setup slack at the slow corner and 0.108 ns of hold slack at the fast corner (157 CPU-seconds).

``make march`` turns the self-test's own macro cycles, written by an Icarus run against the fault-free model (tb/march_trace_tb.sv), into a deck for the transistor macro (benches/march_deck.py) and checks every read against the expected word. The deck uses the macro benches' 5 ns cycle rather than the port's 12.5 ns clock. At a 100 ps largest step it stopped on 'timestep too small' at the first WEB rise at tt, so it steps at 50 ps. Only the first 20 cycles have run on the transistors (tt, 2 reads, 0 bits wrong, about 7.6 minutes of ngspice). The whole run of 480 cycles takes about three hours a corner and has not been run at tt or ss_cold.

Bench run time
--------------

The CI run of commit 6de4b5f (clean clone, empty HOME, 8 cores, alone on the machine) took 292.2 CPU-minutes by ``time`` (17,450 s user and 82 s system, 43.0 minutes of wall time), over the 200 CPU-minutes that CI may spend, so the budget stays in signoff/pending. The spans of its run folders, in CPU-minutes with the longest run: pattern 91.2 (5 runs, 19.9), access 86.7 (10, 9.9), split 60.5 (125, 1.4), offset 13.4 (150, 0.1), start-up 11.1 (5, 2.4), energy 7.8, leakage 2.4, snm under 0.1. Split, offset, start-up and leakage did not change since e377c33 and took 35, 33, 19 and 50% longer than in its run, and the split runs that needed source stepping were the same 15, so the host ran slower that day. Two tt split runs alone on it took 47 CPU-seconds each. Of the benches that changed, the access bench's record grew by 1.75 ns (3%) and the energy bench's by 70 ns, its second run of seven reads; their growth was not timed apart from the slower host. The CI run of 9d444c2, the same circuit and benches with a test written differently, had other runs beside it and took 313.3 CPU-minutes (49.3 minutes of wall time), with the same figures.

The CI run of commit e377c33 (clean clone, empty HOME, 8 cores, three pattern runs by hand beside it for its first eight minutes) took 206.8 CPU-minutes by ``time`` (12,334 s user and 75 s system, 31.1 minutes of wall time), over the 200 CPU-minutes that CI may spend, so the budget stands in signoff/pending. Its two cell faults did not run, because their patches no longer applied to the shortened bit-cell texts. The spans of its run folders, in minutes with the longest run: pattern 75.5 (5 runs, 16.4), access 62.2 (10, 8.2), split 44.7 (125, 1.2), offset 10.1 (150, 0.1), start-up 9.3 (5, 2.0), energy 4.4, leakage 1.6, far column 1.3 (3 runs), snm under 0.1. Against the run of 0ef6df7 the pattern bench grew by its 80 ps step and the split bench by the 15 runs whose operating point needed source stepping (Simulator settings), and the flow with the self-test and its gate-level runs takes 157 CPU-seconds against 67.

The CI run of commit 54a77bf (clean clone, empty HOME, 8 cores) took 186.7 CPU-minutes by ``time`` (11,138 s user and 64 s system, 30.7 minutes of wall time), within the 200 CPU-minutes that CI may spend. Up to five runs of ``make crossings`` shared the machine with it for part of that time, which lengthens the spans of its run folders; whether they added to its CPU time was not measured (the measurement below found nothing added by eight runs on eight cores). Those spans, in minutes with the longest run: pattern 69.6 (5 runs, 14.6), access 66.1 (10, 8.0), split 44.3 (125, 1.1), offset 12.9 (150, 0.1), start-up 5.0 (5, 1.2, at the 500 ps step then tried), energy 3.1, leakage 2.0, far column 1.5 (3 runs), snm under 0.1. Against the run of 1f0f6ab (220.4 CPU-minutes, alone on the machine) it saved 34 CPU-minutes, from the pattern bench at reltol=5e-3 and 100 ps, the access bench at trtol=3 and 50 ps, and the split bench's shorter threshold sweep (Simulator settings). The start-up bench has since gone back to 100 ps. The CI run of 0ef6df7, alone on the machine, gave the same figures in 185.9 CPU-minutes (11,091 s user and 65 s system, 27.0 minutes of wall time), so the margin is about 7%. Its spans, in CPU-minutes with the longest run:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-minutes
     - Longest run
   * - pattern
     - 5
     - 61.5
     - 12.9
   * - access
     - 10
     - 55.4
     - 6.4
   * - split
     - 125
     - 36.8
     - 0.9
   * - offset
     - 150
     - 10.0
     - 0.1
   * - startup
     - 5
     - 8.2
     - 1.8
   * - energy
     - 1
     - 3.3
     - 3.3
   * - leakage
     - 1
     - 1.9
     - 1.9
   * - far column (signoff/far_column.toml)
     - 3
     - 1.3
     - 0.4
   * - snm
     - 5
     - under 0.1
     - under 0.1

The planted faults took 125 s of wall time, and the model, logic and flow benches, which are commands and not run folders, are not in the table.

Runs of the same commit have differed by up to 20% on this machine (94e90e7 and 96f8ec7 below), so a slow day could still cross the budget; the next cuts would be the offset bisection's last halvings and the access bench's 57.5 ns record.

The earlier notes held that eight runs side by side inflate each run's CPU time. They do not: eight split runs at tt took 183.9 CPU-seconds one at a time, 192.6 two at a time and 183.9 eight at a time (``signoff sim signoff/unaset.toml split --samples 8 -j N``), so the CPU figure of a run on 8 cores stands for a 2-core machine too, where the same run would take about 95 minutes of wall time against CI's 120.

The CI run of commit 30973dd (clean clone, 8 cores, a low-priority ``make`` on another clone beside it) took 226.8 CPU-minutes (13,537 s user and 72 s system, 32.5 minutes of wall time), and the run of 1f0f6ab, alone on the machine, 220.4 CPU-minutes. Both missed the 200 CPU-minutes. The spans of the run folders in the 30973dd run, in CPU-minutes with the longest run: pattern 85.2 (5 runs, 21.4), access 66.8 (10, 7.6), split 40.7 (125, 0.9), offset 11.6 (150, 0.1), startup 8.7 (5, 1.9), energy 3.3, the long-pull-down fault's leakage run 2.1, leakage 2.0, far column 1.4 (3 runs), snm under 0.1. The split record was cut from 4 to 2.6 ns in 30973dd (47.1 to 40.7 CPU-minutes).

The older runs:

CPU time of each bench in the CI run (``.ci/run``) of commit 94e90e7 in a clean clone on 8 cores, summed over its runs. Each ngspice run uses one thread, and the times are the spans of the run folders, so they include the slowing of eight runs sharing the machine. The whole CI run took 163 CPU-minutes by ``time`` (9,721 s user and 59 s system, 23 minutes of wall time), within the 200 CPU-minutes that CI may spend.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-minutes
     - Longest run
   * - pattern
     - 5
     - 63.6
     - 17.4
   * - access
     - 10
     - 46.1
     - 7.1
   * - split
     - 125
     - 23.7
     - 0.4
   * - offset
     - 150
     - 10.4
     - 0.1
   * - startup
     - 5
     - 7.2
     - 1.5
   * - model
     - 1
     - 3.0
     - 3.0
   * - energy
     - 1
     - 3.0
     - 3.0
   * - leakage
     - 1
     - 1.8
     - 1.8
   * - flow
     - 1
     - 0.9
     - 0.9
   * - snm, logic
     - 5 and 1
     - under 0.1
     - under 0.1

The planted faults took 104 s of wall time. The CI run of the next commit (96f8ec7, the same circuits, benches and settings, again on a clean clone with nothing else running in the session) took 194.5 CPU-minutes (11,598 s user and 72 s system, 28 minutes of wall time). Every bench took 10 to 44% longer in it (pattern 74.0, access 55.1, split 30.8 CPU-minutes), so the machine itself ran slower, and the margin to the 200 CPU-minutes is only a few percent in such a run. The next cuts would be the access bench's ten runs at a 20 ps step, which hold the 2% settings bound, and the pattern bench's operating point at ss_cold. The CI run of 8be8e32 had taken 207 CPU-minutes. Since then the pattern bench runs at reltol=2e-3 (79.1 to 63.6 CPU-minutes), the split bench's threshold sweep steps at 5 mV (47.6 to 23.7) and the start-up ramp is 50 ns (13.1 to 7.2), while the model, logic and flow benches were added (Simulator settings).
