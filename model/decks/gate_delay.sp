* model: gate delay fit, three inverter chains that differ only in the load of their third stage
.include "@HEADER@"
.option klu

Vdd vdd 0 {vdd}
Vin in 0 PWL(0 0 0.2n 0 0.25n {vdd} 1.2n {vdd} 1.25n 0)

.subckt model_inverter a y vdd
Xn y a 0 0 sg13_lv_nmos w=@N_UM@u l=0.13u ng=1 m=1
Xp y a vdd vdd sg13_lv_pmos w=@P_UM@u l=0.13u ng=1 m=1
.ends model_inverter

* fanout 1
X1a in a1 vdd model_inverter
X1b a1 b1 vdd model_inverter
X1c b1 c1 vdd model_inverter
X1d c1 d1 vdd model_inverter
X1e d1 e1 vdd model_inverter

* fanout 4
X4a in a4 vdd model_inverter
X4b a4 b4 vdd model_inverter
X4c b4 c4 vdd model_inverter
X4d c4 d4 vdd model_inverter
X4f c4 f4 vdd model_inverter
X4g c4 g4 vdd model_inverter
X4h c4 h4 vdd model_inverter
X4e d4 e4 vdd model_inverter

* fanout 1 and an ideal wire load
X9a in a9 vdd model_inverter
X9b a9 b9 vdd model_inverter
X9c b9 c9 vdd model_inverter
X9d c9 d9 vdd model_inverter
X9e d9 e9 vdd model_inverter
Cwire c9 0 @WIRE_FF@f

.control
set wr_singlescale
set wr_vecnames
save v(b1) v(c1) v(b4) v(c4) v(b9) v(c9)
tran 2p 2.2n
wrdata gate_delay.txt v(b1) v(c1) v(b4) v(c4) v(b9) v(c9)
quit
.endc
.end
