* idle: powered-down analog current (transistors; schematic view).
* The specification, section Figures, pd_current_na: EN low, taken from a transient after the
* circuit has settled, not from an operating point. The macro runs first (EN high, ring released),
* EN falls at 100 us, and the mean current from VDD into the switch, header, oscillator, level
* shifter and clamp (jts_analog; the converter's logic is not in it) is taken from 1.5 to 2 ms.
.include spice/jts_analog.spice
vdd vdd 0 {vdd}
ben en 0 v = v(vdd) * v(enstep)
venstep enstep 0 pwl(0 1 100u 1 100.005u 0)
bhold hold 0 v = v(vdd) * v(hstep)
vhstep hstep 0 pwl(0 0 20u 0 20.005u 1 100u 1 100.005u 0)
xdut vdd 0 en hold osc jts_analog
.save i(vdd) v(osc) v(xdut.vreg)
.control
tran 0.1u 2m 0 uic
meas tran idd avg i(vdd) from=1.5m to=2m
let pd_current_na = -idd * 1e9
print pd_current_na
meas tran vreg_off_v avg v(xdut.vreg) from=1.5m to=2m
.endc
.end
