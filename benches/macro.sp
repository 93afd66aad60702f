* macro: the whole macro at the corner (schematic view): enable, wake, then one conversion against a
* 32.768 kHz bench reference. jts_top is the analog top and the converter's RTL through ngspice's
* d_cosim (Icarus); the converter's compiled file comes from `make fdc-sim` (build/fdc/jts_fdc.vvp).
* EN rises at 10 us; START rises at 60 us, during the wake sequence, so it stays pending until the
* wake ends (33 reference cycles after EN), and falls at 1.2 ms, after BUSY has risen. Trim words:
* P = 1 (TRIM_P = 00), M = 32 (TRIM_M = 0100). The post script compares the converter's frequency,
* f = P N_OSC / N_REF x 32768 Hz, with OSC's own over the conversion (BUSY high until DONE), in
* counts of the faster counter: conversion_err_counts.
.include spice/jts_analog.spice
.include spice/jts_top.spice
vdd vdd 0 {vdd}
ben en 0 v = v(vdd) * v(enstep)
venstep enstep 0 pwl(0 0 10u 0 10.005u 1)
bstart start 0 v = v(vdd) * v(ststep)
vststep ststep 0 pwl(0 0 60u 0 60.005u 1 1.2m 1 1.20005m 0)
vclk clk_ref 0 pulse(0 {vdd} 0 5n 5n {0.5/32768 - 5n} {1/32768})
vrst rst_n vdd 0
vtm2 tm2 vdd 0
xtop vdd 0 en start clk_ref rst_n 0 0 0 0 tm2 0 busy done err
+ no0 no1 no2 no3 no4 no5 no6 no7 no8 no9 no10 no11 no12 no13 no14 no15
+ nr0 nr1 nr2 nr3 nr4 nr5 nr6 nr7 nr8 nr9 nr10 nr11 nr12 nr13 nr14 nr15
+ osc jts_top
.save v(vdd) v(osc) v(busy) v(done) v(err) v(xtop.xana.vreg) v(no0) v(no1) v(no2) v(no3) v(no4) v(no5) v(no6) v(no7) v(no8) v(no9) v(no10) v(no11) v(no12) v(no13) v(no14) v(no15)
+ v(nr0) v(nr1) v(nr2) v(nr3) v(nr4) v(nr5) v(nr6) v(nr7) v(nr8) v(nr9) v(nr10) v(nr11) v(nr12) v(nr13) v(nr14) v(nr15)
.control
set wr_singlescale
set wr_vecnames
set numdgt=16
tran 0.1u 5m 0 uic
let last = length(time) - 1
let vh = v(vdd)[0] / 2
let n_osc = 0
let n_ref = 0
let w = 1
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let n_osc = n_osc + w * (v(no$b)[last] gt vh)
  let n_ref = n_ref + w * (v(nr$b)[last] gt vh)
  let w = w * 2
end
let done_end = v(done)[last] gt vh
let err_end = v(err)[last] gt vh
print n_osc n_ref done_end err_end > macro_counts.txt
wrdata macro.dat v(osc) v(busy) v(done) v(xtop.xana.vreg)
.endc
.end
