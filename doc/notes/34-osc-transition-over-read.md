# OSC's transition read 6 to 11 ns where the steps straddled its edges

Seen: the first freq bench with the project row osc_transition (design review G3, <= 1.5 ns) read
OSC's worse transition at tt as 10.7 ns, 7.3 ns in a run twice as long and 7.2 ns with half the
maximum step, at reltol 1e-3 and chgtol 1e-16; at reltol 1e-4, 0.42 ns, and at 1.25e-5, 0.42 ns
(`JTS_BENCH_CHECK=... signoff sim signoff/jalthermosc.toml freq --corner tt`, scratch copies,
schematic, ratio-free shifter).

Cause: the ratio-free shifter's output edge lasts under half a nanosecond; at reltol 1e-3 the
error control takes steps of several nanoseconds across it, and the 10 % and 90 % crossings,
interpolated between samples, lie that far apart. The figure then measures the step, not the edge
(and it could only read long, never short: it could fail the row, not pass it falsely).

Fix: freq measures the transitions in a run of their own ("edge": 3 settling edges and 4 periods at
the corner's temperature) at reltol 1e-4 (EDGE_PRECISION in benches/oscbench.py); the frequency
runs keep reltol 1e-3. At tt the edge run costs about 3 s of the bench's 17 s.
