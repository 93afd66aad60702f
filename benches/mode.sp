* mode: the ring's mode from exact zero state, mismatch off (design review R3; schematic view).
* Every node starts at 0 V (uic) with VDD and EN already high; HOLD is released at 100 us. While
* held, the ring must rest: no rising edge on any ring node from 50 us (the held state reached from
* zero state) to the release. Once released it
* must run with one edge: the rising edges of p1, n2, OUTP (one tap a stage, in the order the edge
* travels), then of their complements n1, p2, OUTN, follow one another at T / (2N), and each stage's
* OUTP and OUTN are in anti-phase. A probe counts OUTP's edges; the run then lasts 30 periods
* after the release.
.include spice/jts_analog.spice
.param MC_MM_SWITCH=0
vdd vdd 0 {vdd}
ven en vdd 0
bhold hold 0 v = v(vdd) * v(hstep)
vhstep hstep 0 pwl(0 0 100u 0 100.1u 1)
xdut vdd 0 en hold osc jts_analog
.save v(vdd) v(osc) v(xdut.vreg) v(xdut.xcore.xring.p1) v(xdut.xcore.xring.n1)
+ v(xdut.xcore.xring.p2) v(xdut.xcore.xring.n2) v(xdut.outp) v(xdut.outn)
.control
set wr_singlescale
set wr_vecnames
set numdgt=16
* probe to 0.25 ms at 20 ns steps and count OUTP's edges after the release (n edges in 0.15 ms bound
* the period by 0.15 ms / (n - 1), taken as 0.15 ms when n < 3); then a run to the release plus
* 30 periods at a hundredth of a period a step
tran 20n 0.25m 0 uic
let vh = v(xdut.vreg)[length(v(xdut.vreg)) - 1] / 2
let b = v(xdut.outp) gt vh
let nb = length(b)
let d = b[1,nb-1] - b[0,nb-2]
let cnt = mean(d gt 0.5) * (nb - 1)
let per = (cnt ge 3) * 0.15e-3 / (cnt - 1 + (cnt lt 3) * (3 - cnt)) + (cnt lt 3) * 0.15e-3
let tstop = 100e-6 + 30 * per
let tstep = per / 100
set tstep = $&tstep
set tstop = $&tstop
destroy all
tran $tstep $tstop 0 uic
wrdata mode.dat v(xdut.vreg) v(xdut.xcore.xring.p1) v(xdut.xcore.xring.n1) v(xdut.xcore.xring.p2) v(xdut.xcore.xring.n2) v(xdut.outp) v(xdut.outn)
.endc
.end
