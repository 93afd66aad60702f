* psrr: supply rejection at the typical corner (schematic view).
* The specification, section Figures, supply_shift_c: VDD is the corner's supply plus a square wave
* from 0 to +100 mV at 100 kHz (50 % duty, 5 ns edges), through 10 ohm into the macro's VDD pin.
* The frequency averaged over 16 oscillator periods after settling, with and without the wave, and
* S from f at T - 2.5 C and T + 2.5 C without it, in the same run; the post script takes the
* difference as a temperature. EN and HOLD follow the macro's VDD pin (HOLD released at 20 us).
.include spice/jts_analog.spice
vsup vs1 0 {vdd}
bwave vs vs1 v = v(wave) * v(wgain)
vwave wave 0 pulse(0 0.1 0 5n 5n 4.995u 10u)
vwgain wgain 0 dc 0
rsup vs vdd 10
ven en vdd 0
bhold hold 0 v = v(vdd) * v(hstep)
vhstep hstep 0 pwl(0 0 20u 0 20.005u 1)
xdut vdd 0 en hold osc jts_analog
.save v(vdd) v(osc) v(xdut.vreg)
.control
set wr_singlescale
set wr_vecnames
set numdgt=16
let tbase = $temp
* runs: file name, wave on (1) or off (0), temperature offset (C)
set names = ( off on tm tp )
set gains = ( 0 1 0 0 )
set dts = ( 0 0 -2.5 2.5 )
foreach k 1 2 3 4
  set nm = $names[$k]
  set g = $gains[$k]
  set dt = $dts[$k]
  let tc = tbase + $dt
  set temp = $&tc
  alter vwgain dc = $g
  * probe 0.1 ms at 20 ns steps to count OSC's edges; n edges bound the period by 0.1 ms / (n - 1);
  * then 30 periods at a hundredth of a period a step (0.15 ms, the slowest expected, when n < 3)
  tran 20n 0.1m 0 uic
  let vh = v(vdd)[0] / 2
  let b = v(osc) gt vh
  let nb = length(b)
  let d = b[1,nb-1] - b[0,nb-2]
  let cnt = mean(d gt 0.5) * (nb - 1)
  let per = (cnt ge 3) * 0.1e-3 / (cnt - 1 + (cnt lt 3) * (3 - cnt)) + (cnt lt 3) * 0.15e-3
  let tstop = 30 * per
  let tstep = per / 100
  set tstep = $&tstep
  set tstop = $&tstop
  destroy all
  tran $tstep $tstop 0 uic
  wrdata psrr_{$nm}.dat v(osc) v(vdd) v(xdut.vreg)
  destroy all
end
.endc
.end
