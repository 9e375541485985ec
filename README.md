# unaset

unaset is a 16-word by 16-bit self-timed SRAM macro for IHP SG13G2, the packet buffer of a low-power 2.4 GHz radio SoC. Its main figure is a read access under 5 ns from CSB falling to latched data, from 1.08 to 1.32 V and -40 to 105 C. It follows the scheme of the 15-ns CMOS 64K RAM of 1986: a cycle starts only when CSB falls, inputs are latched and cut off, and the sense amplifiers are fired by a set generator at the far end of the word line, whose FS line is a replica bitline.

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

The far column (bit 15 with its 16 cells, precharge, sense amplifier, output latch and write driver) and the replica column (16 dummy cells, 16 set generators and the fast set) are drawn by one Magic script, layout/column_far.tcl, on a 2.21 by 2.63 um cell under the ordinary logic rules. The core is 17.2 by 66.3 um. `signoff run signoff/far_column.toml` checks it with the kit's KLayout DRC deck and LVS, and every macro bench simulates its capacitance extraction in place of the schematic column.

<img src="doc/plots/column_far.png" width="190" alt="Drawn far column and replica column">

## Results

Every figure below comes from one whole `signoff run signoff/unaset.toml` of the schematic macro, with estimated wire loads and no extracted column yet. The run took 154 CPU-minutes (20 minutes on 8 cores). Its verdict is SIGNOFF OPEN, so it is not signed off.

| Row | Limit | At tt | Worst figure | Where | View | Status |
|---|---|---|---|---|---|---|
| function_tt | 512 bits | 512 bits | 512 bits | tt | schematic | met |
| pattern | 512 bits at every corner | 512 bits | 216 bits | ss_cold | schematic | missed at ss_cold, 512 at the other four corners |
| access | at most 5 ns | 1.50 ns at -40 C, 1.56 ns at 105 C | no figure at ss_cold 105 C; 1.97 ns elsewhere | fs_hot, -40 C | schematic | open, the macro fails at ss_cold and the column is not extracted yet |
| access_stretch | under 3.5 ns, printed only | as access | as access | | schematic | not judged while access has no figure |
| split | at least 80 mV, worst of 25 samples | 594 mV | 476 mV | sf_cold | schematic | met at every corner |
| offset | at most 12 mV sigma | 7.49 mV | 7.63 mV (30 samples) | ff_hot | schematic | met at every corner |
| read_snm | at least 120 mV | 244 mV | 178 mV | fs_hot | schematic | met at every corner |
| leakage | at most 10 nA per bit | not run | 4.39 nA | ff_hot | schematic | met |
| read_energy | at most 2 pJ | 2.78 pJ | 2.78 pJ | tt | schematic | missed, bitlines swing fully |
| startup | 16 bits | 16 bits | 16 bits | every corner | schematic | met |
| precharge_after_word_line | at least 0 ps | 419 ps at -40 C, 559 ps at 105 C | no figure at ss_cold 105 C; 329 ps elsewhere | ff_hot, -40 C | schematic | open with the slow corner |
| early_read | 112 bits | 112 bits | 56 bits | ss_cold | schematic | open with the slow corner |
| ready_in_cycle | at most 4.7 ns | 3.36 ns at -40 C, 3.76 ns at 105 C | no figure at ss_cold 105 C; 4.64 ns elsewhere | fs_hot, 105 C | schematic | open with the slow corner |
| model_agreement, logic, flow | | not built | | | | open |

The slow corner (ss, 1.08 V, wcs) fails with 5 ns cycles at both temperatures, and its cause is not found yet. Open items are listed in signoff/pending, and the run times of the benches are in doc/design_notes.rst.

## Commands

The project needs `signoff`, the sign-off command installed on the machine, with ngspice, xschem and the IHP SG13G2 PDK under PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off.

```
make        # netlists and the pattern bench at tt
make test   # netlists, Python tests and signoff run on every configuration in signoff/
```
