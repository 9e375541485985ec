# unaset

unaset is a 16-word by 16-bit self-timed SRAM macro for IHP SG13G2, the packet buffer of a low-power 2.4 GHz radio SoC. Its main figure is a read access under 5 ns from CSB falling to latched data, from 1.08 to 1.32 V and -40 to 105 C. It follows the scheme of the 15-ns CMOS 64K RAM of 1986: a cycle starts only when CSB falls, one cycle however long CSB then stays low, inputs are latched and cut off, and the sense amplifiers are fired by a set generator at the far end of the word line, whose FS line is a replica bitline.

## Block diagram

```
 CSB WEB A[3:0] D[15:0]
    |     |      |
 [input latches]--[control]--PREB, WEN, RD, RELB, RELDB, WLEN
    | rails            |  ^ SET, WLF, FSLOW
 [predecoders, the low one gated by WLEN]
 [word-line drivers]-->WL0..WL15-->[16 x 16 array of 6T cells]-->[set generators, FS]
                                     |  precharge, write drivers    |
                                     |  sense amplifiers <---- SET--+
                                     |  output latches
                                   Q[15:0]
```

Leaf cells are xschem schematics in xschem/, the levels above them are SPICE in spice/, and every specification row has a plain ngspice testbench in benches/. A cycle starts at a CSB fall, or at READY for a fall that came before it. SET ends the word line through WLEN, and the data latches are clocked and their rails released only in writes.

## Drawn core

The far column (bit 15 with its 16 cells, precharge, sense amplifier, output latch and write driver) and the replica column (16 dummy cells, 16 set generators and the fast set) are drawn by one Magic script, layout/column_far.tcl, on a 2.21 by 2.63 um cell under the ordinary logic rules. The core is 17.7 by 69.0 um, with its supplies on Metal4 straps pinned at both ends. `signoff run signoff/far_column.toml` checks it with the kit's KLayout DRC deck and LVS, and every macro bench simulates its capacitance extraction in place of the schematic column.

<img src="doc/plots/column_far.png" width="190" alt="Drawn far column and replica column">

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the ports, the timing, the host port, the self-test, the model, the plots and what changed from the 1986 design. Every figure below comes from the CI run (`.ci/run`) of commit 6de4b5f in a clean clone with an empty HOME: one whole `signoff run` of each configuration, with the second cut of the read path, the detector's output repeated for its run to the control, the redrawn core, and the start that takes one cycle per CSB fall however long CSB stays low. In the macro benches the far column and replica column are simulated from their capacitance extraction and the other 15 columns keep estimated wire loads; signoff labels these rows "on the schematic", because most blocks are still schematics. The verdict for the macro is SIGNOFF OPEN, so it is not signed off: every row is met but the read energy. The drawn core passes `signoff run signoff/far_column.toml` (SIGNOFF PASS: zero DRC errors, LVS match, split at least 430 mV at tt, ss_cold and ff_hot, extracted).

| Row | Limit | At tt | Worst figure | Where | View | Status |
|---|---|---|---|---|---|---|
| function_tt | 512 bits | 512 bits | 512 bits | tt | macro, far column extracted | met |
| pattern | 512 bits at every corner, CSB low half the 5 ns cycle | 512 bits | 512 bits | every corner | macro, far column extracted | met |
| access | at most 5 ns | 1.34 ns at -40 C, 1.41 ns at 105 C | 2.26 ns | ss_cold, -40 C | macro, far column extracted | met |
| access_stretch | under 3.5 ns, printed only | as access | 2.26 ns | ss_cold, -40 C | macro, far column extracted | met |
| split | at least 80 mV, worst of 25 samples | | 353 mV | sf_cold | row, far column extracted | met at every corner (353 to 585 mV over corners and samples) |
| offset | at most 12 mV sigma | | 10.05 mV (30 samples) | fs_hot | schematic | met at every corner (9.64 to 10.05 mV) |
| read_snm | at least 120 mV | | 194 mV | fs_hot | schematic | met at every corner |
| leakage | at most 10 nA per bit | not run | 4.43 nA | ff_hot | schematic | met |
| read_energy | at most 2 pJ | 2.17 pJ (2.16 with CSB low 0.5 ns, 2.17 with CSB low 5 ns of the 10 ns cycle) | 2.17 pJ | tt | macro, far column extracted | missed, see the design notes |
| startup | 16 bits | 16 bits | 16 bits | every corner | macro, far column extracted | met |
| model_agreement | at most 10% | 1.0% | 1.0% | tt | model against the macro, far column extracted | met |
| logic_bench | 0 failures | 0 | 0 | RTL | Icarus | met |
| logic_reset | 0 unknown outputs | 0 | 0 | RTL | Icarus | met |
| flow_setup | at least 0 ns | | 0.779 ns | slow corner | routed host port with its self-test | met |
| flow_hold | at least 0 ns | | 0.108 ns | fast corner | routed host port with its self-test | met |
| flow_violations | 0 | | 0 | | routed host port with its self-test | met |
| precharge_after_word_line | at least 0 ps | | 394 ps | ff_hot, -40 C | macro, far column extracted | met |
| early_read | 112 bits, with the reads after CSB held low 2.5, 4.5 and 6.25 ns | 112 bits | 112 bits | every corner | macro, far column extracted | met |
| one_cycle_per_fall | 0 falls without exactly one cycle, CSB low 0.5 to 6.25 ns | 0 | 0 | every corner | macro, far column extracted | met |
| ready_in_cycle | at most 4.7 ns | | 4.55 ns | ss_cold, -40 C | macro, far column extracted | met |
| word_line_end | at most 450 ps | | 400 ps | ss_cold, 105 C | macro, far column extracted | met |
| word_line_pulses | 0 cycles | 0 | 0 | every corner | macro, far column extracted | met |
| write_holds_q | 0 bits | 0 | 0 | every corner | macro, far column extracted | met |
| macro_model_checks | 0 failed cases | 0 | 0 | RTL | Icarus, macro model at each timing limit | met |
| csb_runts | 0 CSB pulses under 0.5 ns | | 0 | slow and fast corners | routed port, gate level | met |
| march_model_run | 0 failures | 0 | 0 | RTL | Icarus, self-test against the macro model | met |
| march_coverage | 0 missed faults besides the expected | 0 | 0 | RTL | Icarus, 7,568 injected faults | met |

The five planted faults are caught: the cell pull-downs at 0.25 um by the leakage row, the cell's access and pull-down widths swapped by the read SNM row, the dummy-cell tie left out of the layout by LVS, the host port's CSB gate without its inverted clock input by the logic testbench, and a self-test that stops after two backgrounds by the march coverage row. The access at ss_cold is 8.5% over the first cut's. The read energy is the one open row in signoff/pending; four rounds of attempts, and those that cost more than they saved, are in the design notes (Read energy). The start that takes one cycle per CSB fall added about 0.04 pJ a read, because its arm latch now switches in every cycle: the energy bench at tt with CSB low 0.5 ns gave 2.125 pJ on the control before the mend (`signoff sim`, macro with the far column extracted) and 2.161 pJ in the CI run (design notes, CSB held low past its cycle).

That run took 292.2 CPU-minutes by `time` (17,450 s user and 82 s system, 43.0 minutes on 8 cores, alone on the machine), over the 200 CPU-minutes that CI may spend, so the CI budget stands in signoff/pending. The benches that this commit did not change took 19 to 50% longer than in the run of e377c33 (206.8 CPU-minutes), so most of the growth is the machine (design notes, Bench run time).

`signoff run --release` allows no open row, so it fails on the read energy, and unaset is not released. On a clean clone of commit f97f255, with the locked limits beside it, it gave SIGNOFF PASS for signoff/far_column.toml and SIGNOFF FAIL for signoff/unaset.toml with the read energy the one failed row; it has not been rerun on the present circuit.

## Host port

rtl/unaset_port.sv gives the SoC one request per rising clock edge and read data one cycle later. It drives the macro's CSB from one kit gate, the NAND of the registered request and the low clock, so CSB falls on the falling edge of a request cycle, rises on the next rising edge, and a reset can only raise it. At 80 MHz the macro gets about 5 ns of setup and 6 ns of hold. rtl/unaset_macro.sv is a SystemVerilog model of the macro with its timing as parameters, for the port's testbench and an SoC's simulations, and tb/timing_tb.sv tests its timing checks at each limit. flow/run_flow.py takes the port through the stock OpenROAD flow, fails on any warning that it does not list, and runs the routed netlist at gate level through resets.

rtl/unaset_host.sv puts a March C- self-test (rtl/unaset_bist.sv) in front of the port's request interface, so every cycle of the test has the port's CSB timing. The SoC starts it with a rising edge on `bist_start` and reads `bist_done`, `bist_pass` and the first failing address, expected word and read word. tb/march_tb.sv counts the memory faults that it detects, injected into the bench's own copy of the macro model, and `make march` (outside CI) replays the test's own cycles on the transistor macro at tt and ss_cold (`MARCH_CYCLES=N` keeps the first N cycles, since the whole run takes hours a corner).

## Commands

The project needs `signoff`, the sign-off command installed on the machine. Only a run whose last line is SIGNOFF PASS is signed off. It also needs ngspice, xschem, Magic, KLayout, Icarus Verilog, OpenROAD with Yosys and OpenROAD-flow-scripts (FLOW_HOME), and the IHP SG13G2 PDK under PDK_ROOT.

```
make        # netlists, layout and the pattern bench at tt
make test   # netlists, layout, Python tests and signoff run on every configuration in signoff/
```

`make` needs PDK_ROOT pointing at the kit, the tools above on PATH and Python 3 with numpy. It takes about 15 to 20 CPU-minutes (18.3 on a fresh clone of 6de4b5f with an empty HOME, run beside a CI run), nearly all of it the pattern run, and writes build/signoff/unaset.sim.pattern/. A good result prints `bits_correct=512` and the row function_tt met. `make test` also needs pytest, Icarus Verilog with the kit's Verilog cell models under PDK_ROOT, and FLOW_HOME, and took 292.2 CPU-minutes (43.0 minutes on 8 cores) in the CI run of 6de4b5f.

Outside CI, `make energy-breakdown` gives the read energy by block group, `make crossings` runs each block's shortest bench at the crossings of the corner ranges, `make offset-far` bisects the far column's own amplifier offset on its extraction and on its schematic, `make model-records` runs the model over supply, temperature and mismatch at every corner, and `make plots` writes the datasheet's plots (it needs matplotlib).
