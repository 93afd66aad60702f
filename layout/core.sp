* core: the drawn core alone, its ring's frequency at the corner (bench of signoff/jts_core.toml).
* jts_core from an ideal VDDSW at the corner's supply, from zero state; HOLD (VDD logic) released at
* 20 us. A 0.12 ms probe at 50 ns steps counts OUTP's crossings of OUTN and sizes the run: then 14
* periods at a hundredth of a period a step (0.15 ms a period, the slowest expected, when the probe
* saw fewer than three). f = 10 periods between the 3rd and the 13th rising crossing after release.
* Each output carries the level shifter's input, about 1 fF (the architecture, ring node capacitance).
vvddsw vddsw 0 {vdd}
vhold hold 0 pwl(0 0 20u 0 20.005u {vdd})
xdut vddsw 0 hold vreg outp outn jts_core
cinp outp 0 1f
cinn outn 0 1f
.save v(outp) v(outn) v(vreg)
.control
tran 50n 120u 0 uic
let vd = v(outp) - v(outn)
let b = vd gt 0
let nb = length(b)
let d = b[1,nb-1] - b[0,nb-2]
let cnt = mean(d gt 0.5) * (nb - 1)
let per = (cnt ge 3) * 100e-6 / (cnt - 1 + (cnt lt 3) * (3 - cnt)) + (cnt lt 3) * 0.15e-3
let tstop = 20e-6 + 14 * per
let tstep = per / 100
set tstep = $&tstep
set tstop = $&tstop
destroy all
tran $tstep $tstop 0 uic
let vd = v(outp) - v(outn)
meas tran tr3 when vd=0 rise=3 from=20u
meas tran tr13 when vd=0 rise=13 from=20u
meas tran vreg_avg avg v(vreg) from=tr3 to=tr13
let f_khz = 10 / (tr13 - tr3) / 1e3
let vreg_mv = vreg_avg * 1e3
print f_khz
print vreg_mv
.endc
.end
