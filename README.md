# unaset

unaset is a 16-word by 16-bit self-timed SRAM macro for IHP SG13G2, the packet buffer of a low-power 2.4 GHz radio SoC. Its main figure is a read access under 5 ns from CSB falling to latched data, from 1.08 to 1.32 V and -40 to 105 C. It follows the scheme of the 15-ns CMOS 64K RAM of 1986: a cycle starts only when CSB falls, inputs are latched and cut off, and the sense amplifiers are fired by a set generator at the far end of the word line, whose FS line is a replica bitline.

## Block diagram

```
 CSB WEB A[3:0] D[15:0]
    |     |      |
 [input latches]--[control]--PREB, WEN, RD, RELB
    | rails            |
 [predecoders]         |
 [word-line drivers]-->WL0..WL15-->[16 x 16 array of 6T cells]-->[set generators, FS]
                                     |  precharge, write drivers    |
                                     |  sense amplifiers <---- SET--+
                                     |  output latches
                                   Q[15:0]
```

Leaf cells are xschem schematics in xschem/, the levels above are SPICE in spice/, and every specification row has a plain ngspice testbench in benches/.

## Results

Figures from `signoff sim signoff/unaset.toml BENCH --corner CORNER` on the schematic, first cut. Other corners are not run yet.

| Row | Limit | Figure | Corner | View | Status |
|---|---|---|---|---|---|
| access | at most 5 ns | 1.47 ns (1.45 at -40 C, 1.51 at 105 C) | tt | schematic | met at tt, column not yet extracted |
| read_snm | at least 120 mV | 244 mV | tt | schematic | met at tt |
| offset | at most 12 mV sigma | 7.49 mV (30 samples) | tt | schematic | met at tt |
| leakage | at most 10 nA per bit | 4.39 nA | ff_hot | schematic | met |
| split | at least 80 mV | 733 mV nominal | tt | schematic | met nominal, mismatch not run |
| function_tt, pattern | 512 bits | run timed out after 60 min | tt | schematic | open |
| read_energy | at most 2 pJ | 2.82 pJ | tt | schematic | missed, bitlines swing fully |
| startup | 16 bits | not measured (record cut short, mended, not rerun) | tt | schematic | open |
| model_agreement, logic, flow | | not built | | | open |

Open items are listed in signoff/pending.

## Commands

The project needs `signoff`, the sign-off command installed on the machine, with ngspice, xschem and the IHP SG13G2 PDK under PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off.

```
make        # netlists and the pattern bench at tt
make test   # netlists, Python tests and signoff run on every configuration in signoff/
```
