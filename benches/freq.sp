* freq: the oscillator's frequency at the corner and its slope S = d ln f / dT (schematic view).
* Frequency as the specification defines it (section Figures): rising edges of the level shifter's
* output OSC at half the supply, after settling, whole periods over their total time. S from f at
* T - 2.5 C and T + 2.5 C, in the same run. Each transient starts from zero state (uic) with EN high
* and the ring held; HOLD is released at 20 us. A run is lengthened until OSC has 40 rising edges.
.include spice/jts_analog.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vhold hold 0 pwl(0 0 20u 0 20.1u {vdd})
xdut vdd 0 en hold osc jts_analog
.save v(vdd) v(osc) v(xdut.vreg) i(vdd)
.control
set wr_singlescale
set wr_vecnames
let tbase = $temp
foreach dt -2.5 0 2.5
  let tc = tbase + $dt
  set temp = $&tc
  let cnt = 0
  let ts = 0.4e-3
  while (cnt < 40) and (ts < 0.2)
    tran 0.1u $&ts 0 uic
    let vh = v(vdd)[0] / 2
    let b = v(osc) gt vh
    let nb = length(b)
    let d = b[1,nb-1] - b[0,nb-2]
    let cnt = mean(d gt 0.5) * (nb - 1)
    let ts = ts * 4
  end
  wrdata freq_{$dt}.dat v(osc) v(xdut.vreg) i(vdd)
  destroy all
end
.endc
.end
