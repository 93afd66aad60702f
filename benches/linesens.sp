* linesens: line sensitivity over 1.6 to 2.0 V at the corner's process and temperature (schematic view).
* The specification, section Figures, line_sensitivity_c_per_v: f at 1.6, 1.8 and 2.0 V, and S from
* f at T - 2.5 C and T + 2.5 C at 1.8 V, in the same run. Each transient starts from zero state with
* EN (tied to VDD) high; HOLD is released at 20 us; a 0.1 ms probe counts OSC's edges, then each
* run lasts 30 periods at a hundredth of a period a step.
.include spice/jts_analog.spice
vdd vdd 0 1.8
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
* runs: file name, supply (V), temperature offset (C)
set names = ( v16 v18 v20 tm tp )
set sups = ( 1.6 1.8 2.0 1.8 1.8 )
set dts = ( 0 0 0 -2.5 2.5 )
foreach k 1 2 3 4 5
  set nm = $names[$k]
  set sup = $sups[$k]
  set dt = $dts[$k]
  let tc = tbase + $dt
  set temp = $&tc
  alter vdd dc = $sup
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
  wrdata linesens_{$nm}.dat v(osc) v(vdd) v(xdut.vreg)
  destroy all
end
.endc
.end
