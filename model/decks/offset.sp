* model: input offset of @COUNT@ sense amplifiers, each with its own mismatch draw, at one trial split each
.include "@HEADER@"
.include "@NETLIST@"
.option klu

Vdd vdd 0 {vdd}
Vrd rd 0 {vdd}

* SET from a kit buffer onto every amplifier, as in the array
Vset setin 0 PWL(0 0 300p 0 350p {vdd})
Xdrive set setin vdd 0 sg13g2_buf_8
Xwset set 0 cparasitic c=10f

* Each amplifier's bitlines float from a precharged start, one lowered by its trial split, so
* the split stays as set while the latch decides.
@AMPLIFIERS@

.control
set wr_singlescale
set wr_vecnames
save @SAVES@
tran 2p 1.5n
wrdata decisions.txt @SAVES@
quit
.endc
.end
