* bench_drive: what every bench puts between its ideal sources and the macro's analog top.
* Every deck (and every deck that benches/oscbench.py writes) includes this file.
*
* jts_bench_supply: the supply's source impedance, 10 ohm between the ideal source and the macro's
* VDD pin, the one that the supply-rejection row names (the specification, section Figures,
* supply_shift_c), in every bench.
*
* jts_bench_logic: a logic output on the macro's VDD that drives EN or HOLD. CTL is an ideal control
* from 0 to 1 (a PWL with 1 ns ramps: a slow logic edge, within the 1.5 ns maximum transition that
* the converter's flow allows on sky130_fd_sc_hd nets); the output is CTL times VDD behind the
* driver's output resistance, 5 kOhm: sky130_fd_sc_hd__dfrtp_1's Q (the flop that drives HOLD in
* the converter) at tt_025C_1v80 in the kit's Liberty grows its 20-80 % transition by 7.9 ns/pF
* rising and 5.3 ns/pF falling, R = dt / (C ln 4) = 5.7 and 3.8 kOhm; 5 kOhm lies between them.
.subckt jts_bench_supply SRC PIN
rsrc SRC PIN 10
.ends jts_bench_supply

.subckt jts_bench_logic VDD VSS CTL OUT
bdrv drv VSS v = v(VDD, VSS) * max(0, min(1, v(CTL, VSS)))
rdrv drv OUT 5k
.ends jts_bench_logic
