* header: the regulated rail VREG (design review R4; schematic view).
* 1. Settling: from zero state (uic) with VDD at the corner's supply, EN rises at 10 us and HOLD is
*    released 4 reference cycles later, as in the macro; vreg_settle_ms is the time from EN after
*    which VREG stays within its final ripple band (post script) at 0.6 ms.
* 2. VREG against temperature and supply at the corner's process: at 0, 27 and 70 C (1.8 V) and at
*    1.6 and 2.0 V (27 C), each the mean over 0.3 to 0.4 ms of a run like the first.
.include spice/jts_analog.spice
vdd vdd 0 {vdd}
ben en 0 v = v(vdd) * v(enstep)
venstep enstep 0 pwl(0 0 10u 0 10.005u 1)
bhold hold 0 v = v(vdd) * v(hstep)
vhstep hstep 0 pwl(0 0 132.07u 0 132.075u 1)
xdut vdd 0 en hold osc jts_analog
.save v(xdut.vreg)
.control
set wr_singlescale
set wr_vecnames
set numdgt=16
tran 0.1u 0.6m 0 uic
wrdata header_settle.dat v(xdut.vreg)
destroy all
set names = ( t0 t27 t70 v16 v20 )
set temps = ( 0 27 70 27 27 )
set sups = ( 1.8 1.8 1.8 1.6 2.0 )
foreach k 1 2 3 4 5
  set nm = $names[$k]
  set temp = $temps[$k]
  alter vdd dc = $sups[$k]
  tran 0.1u 0.4m 0 uic
  meas tran vreg_{$nm}_v avg v(xdut.vreg) from=0.3m to=0.4m
  destroy all
end
.endc
.end
