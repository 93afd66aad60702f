* idle: powered-down analog current (transistors: the extracted core, the shifter and switch from
* their schematics).
* The specification, section Figures, pd_current_na: EN low, taken from a transient after the
* circuit has settled, not from an operating point. The macro runs first from zero state (EN high,
* HOLD released at 20 us), EN falls at 100 us and HOLD with it (the converter drops HOLD when EN
* falls), and the mean current from VDD into the switch, header, oscillator, level shifter and
* clamp (jts_analog; the converter's logic is not in it) is taken from 1.5 to 2 ms.
* Around the macro, as in every bench (benches/bench_drive.spice): VDD through 10 ohm, EN and HOLD
* from logic drivers, OSC into the converter's clock input and wire. The step is error-controlled,
* at most 1 us: the current is read long after the last edge.
.include spice/jts_analog.spice
.include spice/jts_osc_load.spice
.include benches/bench_drive.spice
vsup vs 0 {vdd}
xsup vs vdd jts_bench_supply
.ic v(vs)={vdd} v(vdd)={vdd}
venctl enctl 0 pwl(0 1 100u 1 100.001u 0)
xen vdd 0 enctl en jts_bench_logic
vholdctl holdctl 0 pwl(0 0 20u 0 20.001u 1 100u 1 100.001u 0)
xhold vdd 0 holdctl hold jts_bench_logic
xdut vdd 0 en hold osc jts_analog
xload osc 0 jts_osc_load
.save i(vsup) v(osc) v(xdut.vreg)
.control
tran 0.1u 2m 0 1u uic
meas tran idd avg i(vsup) from=1.5m to=2m
let pd_current_na = -idd * 1e9
print pd_current_na
meas tran vreg_off_v avg v(xdut.vreg) from=1.5m to=2m
.endc
.end
