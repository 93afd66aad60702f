* wakeup: enable to frequency within 1 % of final, from zero state (transistors; schematic view).
* The specification, section Figures, wakeup_ms: every node at 0 V (uic), VDD already at the corner's
* supply; EN rises at t0 = 10 us; HOLD is released as the converter releases it, 4 reference cycles
* (4 / 32.768 kHz = 122.07 us) after EN. The run ends at t0 + 2 ms. The post script takes the end of
* the first oscillator period after which every period lies within 1 % of the final one (the mean of
* the 16 periods ending at t0 + 2 ms), and fails the run on a wrong ring mode. The step is held
* to 20 ns, a thirtieth of the fastest corner's period, so the periods converge to well under 1 %.
.include spice/jts_analog.spice
vdd vdd 0 {vdd}
ben en 0 v = v(vdd) * v(enstep)
venstep enstep 0 pwl(0 0 10u 0 10.005u 1)
bhold hold 0 v = v(vdd) * v(hstep)
vhstep hstep 0 pwl(0 0 132.07u 0 132.075u 1)
xdut vdd 0 en hold osc jts_analog
.save v(osc) v(xdut.vreg) v(xdut.xcore.xring.p1) v(xdut.xcore.xring.n1) v(xdut.xcore.xring.p2)
+ v(xdut.xcore.xring.n2) v(xdut.outp) v(xdut.outn)
.control
set wr_singlescale
set wr_vecnames
set numdgt=16
tran 20n 2.01m 0 uic
wrdata wakeup.dat v(osc) v(xdut.vreg) v(xdut.xcore.xring.p1) v(xdut.xcore.xring.n1) v(xdut.xcore.xring.p2) v(xdut.xcore.xring.n2) v(xdut.outp) v(xdut.outn)
.endc
.end
