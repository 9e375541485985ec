* stimulus of the small energy bench
.tran 20p 40n 0 100p
Vcsb csb 0 PWL(0 {vdd} 10n {vdd} 10.1n 0 10.5n 0 10.6n {vdd})
Va0 a0 0 0
Vd0 d0 0 0
