* freq: the oscillator's frequency at the corner and its slope S = d ln f / dT (schematic view).
* Frequency as the specification defines it (section Figures): rising edges of the level shifter's
* output OSC at half the supply, after settling, whole periods over their total time. S from f at
* T - 2.5 C and T + 2.5 C, in the same run. Each transient starts from zero state (uic) with EN high
* and the ring held; HOLD is released at 20 us. A 0.1 ms probe counts OSC's edges, then each run
* lasts 30 periods at a hundredth of a period a step (the frequency converges there).
.include spice/jts_analog.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vhold hold 0 pwl(0 0 20u 0 20.1u {vdd})
xdut vdd 0 en hold osc jts_analog
.save v(vdd) v(osc) v(xdut.vreg) i(vdd)
.control
set wr_singlescale
set wr_vecnames
set numdgt=16
let tbase = $temp
foreach dt -2.5 0 2.5
  let tc = tbase + $dt
  set temp = $&tc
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
  wrdata freq_{$dt}.dat v(osc) v(xdut.vreg) i(vdd)
  destroy all
end
.endc
.end
