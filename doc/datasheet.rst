unaset datasheet
================

unaset is a 16-word by 16-bit static RAM macro for IHP SG13G2 at 1.2 V, built as the packet buffer of a low-power 2.4 GHz radio SoC. It is self-timed: each falling edge of CSB starts exactly one cycle, the inputs are latched and then cut off, and the sense amplifiers are fired by a replica of the far bitline at the end of the accessed word line. Q is latched and holds the last word read. The array is 6T cells of sg13_lv devices on the ordinary logic rules.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - CSB
     - input
     - Chip select, active low. Each falling edge starts one cycle, however long CSB then stays low.
   * - WEB
     - input
     - Write enable, active low, sampled when CSB falls.
   * - A[3:0]
     - input
     - Word address, sampled when CSB falls.
   * - D[15:0]
     - input
     - Write data, sampled when CSB falls.
   * - Q[15:0]
     - output
     - Read data, latched. It holds the last word read through write cycles and standby.
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, -40 to 105 C.

Operation
---------

In standby the bitlines and the replica line FS are precharged, every word line is low and the input latches are transparent. When CSB falls, the control's cycle latch raises CYC, which closes the input latches and turns the precharge off. The latched address rails are released into two 2-to-4 predecoders, and one word-line driver raises its word line. In a write the write drivers pull BL or BLB low ahead of the word line. At the far end of the row the set generator starts a slow set of SET and discharges FS through six copies of the cell's read path. When FS has fallen far enough, the fast-set detector pulls SET up, and the sense amplifiers latch and pass the result to the output latches, which drive Q in a read.

The detector's output, repeated beside the far column for its run to the control, also ends the word line through WLEN, the third input of the low predecoder, so a cycle has exactly one word-line pulse. Precharge of the bitlines and FS starts only once the word line is low at its far end. READY rises when FS is restored, the detector output is low again, SET is low and the precharge has run long enough to restore a bitline that a write pulled low. A CSB fall that comes before READY is held and starts its cycle at READY, so the hold time then counts from READY.

A CSB fall arms nothing further until CSB has been high again. The fall sets a request latch and clears an arm latch, and the start of the cycle clears the request only once the arm latch holds itself low or CSB is high again. So a CSB that stays low past the end of its cycle, as the host port holds it for half a clock, starts no second cycle, and the inputs may change freely once the hold time has passed.

Timing
------

The figures hold at every corner of the table below. The benches drive every input through a kit buffer (sg13g2_buf_2) with 100 ps edges and load every Q with a kit flip-flop's D pin and 10 fF.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Setup of A, D and WEB before CSB falls
     - 0.3 ns
   * - Hold after CSB falls, or after READY where CSB fell before READY
     - 0.6 ns
   * - CSB low and CSB high pulse widths
     - 0.5 ns each at least, with no longest low
   * - Cycle, CSB fall to the next CSB fall
     - 5 ns
   * - Access, CSB fall to the last Q within 10% of its new rail
     - 5 ns at most

Specification rows
------------------

Every figure below comes from the CI run (``.ci/run``) of commit 6de4b5f in a clean clone, one whole ``signoff run`` of each configuration, and is the worst over the corners (tt, ss_cold, ff_hot, sf_cold and fs_hot, each at -40 and 105 C for the access rows) and mismatch samples that the row asks for. In the macro benches the far column and the replica column are simulated from the capacitance extraction of their layout and the other 15 columns keep estimated wire loads (signoff reports these rows as "on the schematic"). The README's results table gives the same run with the typical figures.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Where
     - View
     - Status
   * - Read access, CSB fall to the last Q valid
     - 5 ns at most
     - 2.26 ns
     - ss_cold, -40 C
     - macro, far column extracted
     - met
   * - Checkerboard and its inverse written and read back, CSB low for half of each 5 ns cycle
     - 512 bits
     - 512 bits
     - every corner
     - macro, far column extracted
     - met
   * - Bitline split when the sense amplifier sets, worst of 25 samples
     - 80 mV at least
     - 353 mV
     - sf_cold
     - row bench, far column extracted
     - met
   * - Sense-amplifier input offset sigma, 30 samples
     - 12 mV at most
     - 10.05 mV
     - fs_hot
     - schematic
     - met
   * - Read static noise margin, butterfly method
     - 120 mV at least
     - 194 mV
     - fs_hot
     - schematic
     - met
   * - Array leakage per bit, 1.32 V, 105 C
     - 10 nA at most
     - 4.43 nA
     - ff_hot
     - schematic
     - met
   * - Read energy at 100 MHz, 1.2 V, 27 C, every read flipping 16 bits, the larger of CSB low 0.5 ns (2.16 pJ) and 5 ns (2.17 pJ)
     - 2 pJ at most
     - 2.17 pJ
     - tt
     - macro, far column extracted
     - missed
   * - Start-up, first write and read after the supply ramp
     - 16 bits
     - 16 bits
     - every corner
     - macro, far column extracted
     - met
   * - Model access against the extracted transistors
     - 10% at most
     - 1.0%
     - tt
     - model against the macro, far column extracted
     - met
   * - Host port testbench failures
     - 0
     - 0
     - RTL
     - Icarus
     - met
   * - Host port outputs unknown after reset
     - 0
     - 0
     - RTL
     - Icarus
     - met
   * - Host port setup slack, slow and fast corners, 5% derate
     - 0 ns at least
     - 0.779 ns
     - slow corner
     - routed layout of the port and its self-test
     - met
   * - Host port hold slack, slow and fast corners, 5% derate
     - 0 ns at least
     - 0.108 ns
     - fast corner
     - routed layout of the port and its self-test
     - met
   * - Host port detailed-route violations
     - 0
     - 0
     - 
     - routed layout of the port
     - met

Our own rows in the same run: precharge starts at least 394 ps after the far end of the word line falls (ff_hot, -40 C), READY comes at most 4.55 ns after a write (ss_cold, -40 C, against 4.7 ns), SET to the far end of the word line falling takes at most 400 ps (ss_cold, 105 C, against 450 ps), every CSB fall starts exactly one cycle and every cycle has exactly one word-line pulse with CSB held low 0.5, 2.5, 4.5 and 6.25 ns, no Q bit moves in a write, and every read of the access bench is right at every corner, the read whose CSB falls before READY and the reads after CSB was held low among them. The macro model passes its 30 timing cases, the routed port shows no CSB pulse under 0.5 ns at gate level, and the self-test passes on the model and misses no injected fault besides the expected ones. The drawn core passes its own configuration (signoff/far_column.toml) with zero DRC errors, an LVS match and its split row.

The read energy is missed. The bitline restore, the control's clock and enable lines and the output latches take most of it, and the arm latch of the one-cycle start adds about 0.04 pJ (2.125 pJ before it by ``signoff sim`` and 2.161 pJ in the CI run, both with CSB low 0.5 ns and the far column extracted) (Read energy and Read energy breakdown in doc/design_notes.rst, with the rounds of cuts since the first cut's 2.66 pJ).

Plots
-----

The plots are written by doc/plots.py (``make plots``) from recorded runs, each named in its title. The split and access plots use the figures of ``signoff run --release`` on the clean clone of 94e90e7, the butterfly a run of the snm bench, the energy plot ``make energy-breakdown`` and the access over supply and temperature ``make model-records``.

.. image:: plots/access_model.png
   :alt: Read access over supply and temperature at each corner, from the model

.. image:: plots/access.png
   :alt: Read access at each corner at -40 and 105 C, macro with the far column extracted

.. image:: plots/split.png
   :alt: Bitline split at each corner with its 25 mismatch samples

.. image:: plots/butterfly.png
   :alt: Read butterfly of the bit cell at fs_hot

.. image:: plots/energy.png
   :alt: Read energy by block group at tt

.. image:: plots/column_far.png
   :alt: Drawn far column and replica column
   :width: 190

Host port
---------

rtl/unaset_port.sv gives the SoC a clocked interface like the PDK's own SRAM macros: one request per rising clock edge, and read data one cycle later. It launches WEB, A and D on the request's rising edge. CSB is one kit gate (sg13g2_nand2b_2), the NAND of the request registered on that edge and the low clock, so CSB falls on the next falling clock edge and rises again on the next rising edge, where rdata takes Q. The request changes only while the clock is high at the gate, and a reset clears it, so a reset can only raise CSB. rtl/unaset_macro.sv is a SystemVerilog model of the macro with its timing as parameters, which checks the rules of the Timing table and turns a violation into X. It serves the port's testbench and an SoC's simulations.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - Clock, 12.5 ns (80 MHz) in the flow's constraints
   * - rst_n
     - input
     - Reset, active low, asserted asynchronously and released through two flops. Assert it only while the port is idle, because a reset while CSB is low cuts the macro's cycle short.
   * - req, we
     - input
     - A request on this rising edge, and whether it is a write
   * - addr[3:0], wdata[15:0]
     - input
     - Word address and write data of the request
   * - rdata[15:0], rvalid
     - output
     - Read data, valid with rvalid after the edge that follows a read request
   * - csb, web, a[3:0], d[15:0]
     - output
     - To the macro
   * - q[15:0]
     - input
     - From the macro

.. list-table::
   :header-rows: 1

   * - Timing of the port at 12.5 ns
     - Value
   * - CSB falls
     - on the falling clock edge of the request's cycle, 0.22 to 0.52 ns after clk (fast and slow corners, routed port with its self-test, CSB latency in the timing reports of the flow bench of the CI run of 6de4b5f)
   * - CSB rises
     - on the next rising edge
   * - Setup and hold that the macro sees
     - about 5 ns and 6 ns, against 0.3 and 0.6 ns
   * - Q to rdata
     - 6.25 ns less the CSB launch, against the 5 ns access limit; 0.78 ns of slack at the slow corner (same run)

Self-test
---------

rtl/unaset_host.sv puts a March C- self-test in front of the host port's request interface. A rising edge on ``bist_start``, sampled on a rising clock edge, runs the elements up w0, up r0 w1, up r1 w0, down r0 w1, down r1 w0 and up r0 over the 16 words, three times: with the backgrounds 0x0000 and 0xFFFF, and with a checkerboard of 0x5555 and 0xAAAA by word, so that every read of the checkerboard moves Q. That is 480 macro cycles, one a clock, and ``bist_done`` rises 485 clocks after the start edge, about 6.1 us at 80 MHz. While ``bist_busy`` is high the self-test owns the port and SoC requests are ignored. The results hold until the next start.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - bist_start
     - input
     - A rising edge starts the self-test, ignored while it runs
   * - bist_busy
     - output
     - The self-test owns the port
   * - bist_done
     - output
     - Run finished, results valid
   * - bist_pass
     - output
     - Done, and no read differed
   * - bist_fail_address[3:0]
     - output
     - Address of the first failing read
   * - bist_fail_expected[15:0], bist_fail_read[15:0]
     - output
     - The word that read should give, and the word it gave

Coverage, from the macro model with one fault at a time injected by the testbench into its own copy (tb/march_tb.sv, logic bench of the CI run of 6de4b5f, RTL in Icarus):

.. list-table::
   :header-rows: 1

   * - Fault class
     - Faults
     - Detected
   * - Stuck-at 0 and 1
     - 512
     - 512
   * - Transition up and down
     - 512
     - 512
   * - Inversion coupling, neighbouring words
     - 960
     - 960
   * - Idempotent coupling, neighbouring words
     - 1920
     - 1920
   * - Inversion coupling, neighbouring bits
     - 960
     - 960
   * - Idempotent coupling, neighbouring bits
     - 1920
     - 1920
   * - Two addresses on one word
     - 240
     - 240
   * - One address on no word
     - 32
     - 32
   * - Deceptive destructive read (expected miss)
     - 512
     - 0

March C- cannot see a read that returns the right word and then flips the cell, because every read is followed by a write of the same word or by the end of its background. Catching it needs two reads in a row. The self-test has not yet run on the transistor macro beyond the first 20 cycles at tt (``make march MARCH_CYCLES=20``, 0 bits wrong).

Model
-----

model/unaset_model.py predicts the bitline split at SET, the sense margin and the access time from parameters that the model bench fits from block runs at the same corner. The split follows from the replica: FS falls k times faster than the bitline, so the bitline has dropped by (C_FS/C_BL)(dV_FS/k) when the detector trips, plus the cell current times the detector-to-SET delay over C_BL, less what the partner bitline follows through their coupling. The margin is the split less 6 offset sigmas. The access comes from the model's equations: gate delays fitted on inverter chains for the front end and the output stage, the replica equation from the word line to SET, and the sense latch's regeneration from SET to its decision. At tt the model gives 1.367 ns against 1.354 ns for the whole macro with the far column extracted, an error of 1.0% (model bench in the CI run of 6de4b5f). Its stages do not agree as closely, and their errors partly cancel (doc/design_notes.rst, Model).

Over 1.0 to 1.4 V and -40 to 105 C at the five corners (make model-records, model only, run on the control before the one-cycle start, with which the macro read 3 ps faster at tt: 1.351 against 1.354 ns) the slowest access is 2.88 ns (ss_cold, 1.0 V, -40 C) and the least 6-sigma margin is 285 mV (sf_cold, 1.0 V, 105 C). In 1,000 draws of cell current and offset at each corner's own point the least split is 279 mV (sf_cold) and no draw is left without margin.

Changes from the 1986 design
----------------------------

unaset carries over the scheme of "A 15-ns CMOS 64K RAM" (Schuster et al., IEEE Journal of Solid-State Circuits, 1986), sections III and IV, from a 5 V process with a 4K by 16 array of four-device cells to a 1.2 V process and 16 words of 6T cells. The table lists what we kept, what changed and why.

.. list-table::
   :header-rows: 1

   * - Part
     - 1986 design
     - unaset
     - Why
   * - Cell
     - Four NMOS devices, with room for load resistors on a second polysilicon level, 210 um2, run without the resistors
     - 6T cell of sg13_lv devices on the logic rules, 2.21 by 2.63 um
     - At 1.2 V a dynamic four-device cell has too little charge and margin, and the PDK has no high-value load resistor. A 6T cell is static, and its pull-down to access ratio of 1.67 keeps the read SNM at 178 mV at the worst corner. The devices are sized first for leakage at ff_hot, the tightest row.
   * - Sense amplifier
     - Latch set by a two-slope set signal, with p-channel decoupling devices to the I/O lines (section IV-A)
     - The same latch and decoupling devices, one amplifier on each column's bitlines
     - The decoupling devices let the latch set without discharging the bitlines, which saves both time and energy at 1.2 V. With 16 columns and 16 bits there is no column decoder, so the bit switches and I/O lines are gone.
   * - Set signal generator and FS line
     - One generator at the end of each word line, with a slow set through a small PMOS and a fast set when the FS line is discharged (section IV-A)
     - The same two-slope set, but FS is a replica bitline loaded by 16 dummy cells, and each generator discharges it through six copies of the cell's access and pull-down devices. A detector inverter fires the fast-set driver.
     - In the original, the FS and set lines were only designed to have capacitance like the bitlines. Here the cell current itself sets the FS slope, so the split at SET tracks the cell over process, supply and temperature, which matters more with a 6T cell's small read current at 1.08 V.
   * - Input circuit
     - TTL receiver with a nonlinear front end and a self-referencing latch, cut off from the pin during the access (section IV-C)
     - CMOS latches, transparent in standby and closed while CYC is high, with dual-rail outputs that are both low in standby
     - The inputs come from on-chip logic at core levels, so no level conversion is needed. The sampling and cut-off are kept. The rails rise only after the latch has closed, so the decoding is monotonic and no word line can glitch.
   * - Row decoder and word-line end
     - Two-stage NOR and NAND decoder, the selected NOR discharged after the sense amplifiers set (section IV-B)
     - Two 2-to-4 predecoders and a NAND2 with an inverter driver per word line. The low predecoder is a NAND3 whose third input is WLEN, which SET clears.
     - SET ends the word line within five gates, so the bitlines and FS stop swinging soon after sensing, which cuts energy. No stack is deeper than three devices.
   * - Precharge timing
     - Precharge starts by itself at the end of the access (section III)
     - Precharge starts once the word line is low at its far end, which the set generators report on WLF. READY waits for FS to be restored.
     - Precharge never fights a selected cell, and a CSB fall that comes early waits for READY, so a 5 ns cycle holds at the slow corner.
