# The macro bench's co-simulation ran ahead of ngspice on the rebuilt converter

Seen: `make typ` (bench macro at tt, extracted core, the converter in ngspice's d_cosim) after the
converter was rebuilt: ngspice printed "Error: time reversal ... in Icarus Shim VPI" four times
("XSPICE time is behind vtime" by about 0.2 ns); the conversion still ended with DONE and the same
counts, 269 and 138, but the bench fails on any error in the log.

Cause: the rebuilt converter drives N_OSC and N_REF from its running counters, so its 32 outputs
change on every count during a conversion; each change is an event of the co-simulation and, through
the bridges, an analog breakpoint, and ngspice stepped back behind a time the Icarus side had
already reached. The old converter changed them once, at the end. Latches on the analog side of the
bridges (XSPICE d_dlatch) did not help: the events still leave the co-simulation.

Fix: the bench co-simulates the converter through tb/jts_fdc_cosim.sv, a bench wrapper with the same
ports that latches N_OSC and N_REF while DONE is high (they are frozen then, so the pins carry the
converter's values whenever they are valid). `make typ`: 0.094 counts, no error in the log.
