# The macro bench ran the typical die's trim words at every corner

Seen: the first cut's deck fixed P = 1, M = 32 (the typical die's words at 27 C). At ff_hot, with
OSC at about 0.96 MHz, the estimation window of 32 oscillator cycles holds K = 1.1 reference
cycles, under the two the table needs: the conversion ends in ERR (the converter's smoke bench in
Icarus, ideal OSC at 962 kHz: ERR 0.15 ms after the take). The conversion had never run away from
tt (design review F6).

Cause: trim words belong to the die (its process), and a die's words come from its calibration
readings; a deck with constant words can only fit one die at one temperature.

Fix: the macro bench picks each corner's words from its process's nominal die with an interim
rule stated in benches/macro.py (the model's trim rule is later work): ss P = 1, M = 64; tt P = 1,
M = 128; ff P = 4, M = 64. All three corners then end with DONE (signoff sim macro, schematic).
