* active: active analog current, oscillator, header and level shifter (transistors; schematic view).
* The specification, section Figures, active_current_na: EN high, after wake-up (HOLD released at
* 20 us, average taken after 0.6 ms), the mean current from VDD into jts_analog over a whole number
* of oscillator periods (at least 16), counted on OSC by the post script.
.include spice/jts_analog.spice
vdd vdd 0 {vdd}
ven en vdd 0
bhold hold 0 v = v(vdd) * v(hstep)
vhstep hstep 0 pwl(0 0 20u 0 20.005u 1)
xdut vdd 0 en hold osc jts_analog
.save i(vdd) v(osc) v(xdut.vreg)
.control
set wr_singlescale
set wr_vecnames
set numdgt=16
tran 0.1u 1m 0 uic
wrdata active.dat v(osc) i(vdd) v(xdut.vreg)
.endc
.end
