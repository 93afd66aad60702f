# The first oscillator watchdog of the rebuilt converter tripped on a running oscillator

Seen: bench resolution at ss_cold (model + converter RTL, the scaled die 1.30 at 60 C, P = 8,
M = 1536, the calibration word) on the first cut of the rebuilt converter: ERR 0.45 ms after START
with OSC running at about 195 kHz.

Cause: that cut watched the raw OSC through a flop that toggled on every OSC edge, read on CLK_REF
through two flops: a change meant an edge. The toggle is a square wave at f_OSC / 2, and sampled at
32.768 kHz it aliases: near f_OSC / 2 = k x 32.768 kHz (here 97.5 kHz against 98.3 kHz) the samples
stay equal for many reference periods, and ten in a row read as a stopped oscillator.

Fix: an edge flag in place of the toggle (set by any OSC edge, cleared from the reference side after
each sighting), which reads "at least one edge since the last clear" at any OSC frequency.
Bench resolution at ss_cold then had no failed conversion (0 of the calibration readings and
conversions, resolution_conversions_failed 0).
