Design review: the project's review table
=========================================

One line per finding of the design review of the plan (R1-R10), of the second review of the plan
(S1-S3, its cases 1 to 3), of the review of the first cut (F1-F6), of the review of the revised
plan (G1-G6) and of the review of the built specification (H1-H9), with the test or run that must show it fixed and where it stands. "Run" names a bench
of the sign-off configuration and the corner it ran at; each figure says its view (schematic,
extracted core or model).

The second review's cases, in brief:

1. The frequency floor at the slow corner allowed a die that can't meet both the resolution and
   the conversion-time rows: a slow die with a low slope stays below the reference over much of the
   range, and one look-up entry then spans a wide band of frequencies, so the stop count that gives
   the resolution at the band's fast end takes more than 10 ms at its slow end. The look-up
   generator must check every bin's time on simulated f(T).

2. Calibration readings "taken with any trim" could fail: with a short window a fast die's estimate
   has fewer than two valid bits (no look-up entry), and an oscillator-side watchdog of 64 cycles
   trips on a healthy fast die. One calibration trim word for every die (P = 8, M = 1536) is to be
   fixed in the plan, the datasheet and the converter's bench, and K < 2 ends in ERR (built).

3. The START handshake was undefined: the converter samples START on the reference clock, so a
   poll of DONE right after raising START could read the previous result, and a short pulse could
   be missed. A rising START now requests one conversion (the converter counts START's rising edges,
   so none is missed); the reference side receives it 2 to 3 periods later, raising BUSY and
   clearing DONE and ERR on that edge; firmware holds START until BUSY rises; a START raised during
   the wake sequence is received at once and taken when the wake ends (the review of the built
   specification, H2 and H3, replaced the earlier rule that cleared DONE and ERR at once).

.. list-table::
   :header-rows: 1
   :widths: 5 25 35 35

   * - #
     - finding
     - test or run that shows it
     - status
   * - R1
     - octave window steps can't place a die's 0-70 C range
     - resolution rows at every corner, plus the row that scales the model's f by 2^(k/8)
     - shown (sign-off run of 8dffe1e, model view unless named): bench resolution at every corner, the generated table and the trim rule's words on each corner's nominal die: spread 24.8 / 18.4 / 20.1 %, longest conversion 7.8 / 7.3 / 7.5 ms (ss_cold / tt / ff_hot); the project's rows resolution_spread_scaled and conversion_time_scaled (f scaled by 2^(k/8), k = 0..7) met with the same worst figures; the generator checks both temperature ends for every trim it picks (build/lut/report.md)
   * - R1b
     - the table served only dies 2^(k/8), k = 0..7
     - rows resolution_spread_dies, conversion_time_dies (dies 2^(k/32), k = -16..31)
     - shown (bench resolution, model): 24.5/17.9/20.2 %, 7.6/7.3/8.8 ms; index {TRIM_P, TRIM_M, p, b}; doc/notes
   * - R1c
     - bench resolution drew one start phase a degree
     - row resolution_spread_phases (six phases a degree)
     - partly: the row holds; every phase at ss_cold reaches 25.9 % (0.25 C steps, model), a floor of the bins; pending; doc/notes
   * - R2
     - one LUT does not know S
     - resolution rows; the LUT generator's worst bin per trim
     - shown: the trim rule picks the class by the calibration slope, and each class's groups of dies have their own trim words and entries; the generator's report gives each group's worst entry; resolution rows met at every corner (R1)
   * - R3
     - the differential ring can start in a wrong mode
     - bench mode (one edge, OUTP/OUTN in anti-phase, from zero state, mismatch off) at every corner; the wake-up post script fails a wrong mode; a planted fault (HOLD removed)
     - shown (extracted core): rows ring_start (bench mode: one edge, OUTP and OUTN in anti-phase, from zero state, mismatch off) and ring_hold (no edge while held) met at ss_cold, tt and ff_hot in CI, and at the three crossings of make crossings; the wake-up run fails on a wrong mode; the planted fault hold_removed (drawing and schematic) fails ring_hold in CI
   * - R4
     - a header whose only load is the ring is a slow follower
     - bench wakeup at ss_cold; a header bench printing VREG against temperature and supply
     - shown (extracted core): the header is a twice-cascoded native current source; row vreg_settle (<= 0.4 ms) and row wakeup met at every corner in CI (figures in the README's results table); bench header prints VREG against temperature and supply
   * - R5
     - a window started on a common edge loses a count
     - converter's window on slower-clock edges; row typ_conversion within one count
     - shown: bench fdc (converter RTL around the model, Icarus): counts within one count of the faster counter (worst 0.94) over random ratios on both sides of f_ref and random phases, every trim word and the calibration word, and the check that the result's window is on the slower clock's edges; the rebuilt converter (issue of H1-H5) runs both windows at once, one on each clock's edges, and returns the pair of the slower clock's window; bench fdc: 0 failures in 5983 checks (see H1)
   * - R6
     - aborts rest on the stopped clock
     - reset test: missing reference, stopped oscillator, EN and RST_N low mid-window, trim change mid-conversion
     - shown: both watchdogs built (no OSC edge for 9 to 12 reference periods since H1, seen on the raw OSC; no reference edge for 256 prescaled cycles); the reset test (bench fdc) counts 0 unknown output bits over 569 samples with RST_N and EN low mid-window, a trim change mid-conversion, a missing reference and a stopped oscillator, each followed by a checked conversion; the planted fault osc_watchdog_dead fails row fdc_bench
   * - R7
     - the batch curve read past its end points gives false errors
     - measurement-package test with a sample 10 C outside the nominal span
     - shown: tests/test_trim.py (cubic G, monotonic check, extrapolation distance) passes in `make test`
   * - R8
     - the ss_cold frequency floor contradicted the typical range
     - typ prints f and S; the corner runs print f; active_current row
     - shown (extracted core): bench freq prints f and S at every corner (10.3 kHz at ss_cold, 128 kHz at tt, 0.93 MHz at ff_hot, CI); the header's current source was widened to 18.4/0.9 to bring tt back into 120-160 kHz once the drawn wiring was in (doc/notes); row active_current met at tt
   * - R9
     - the simulation budget did not fit a 2-core CI
     - CI prints each configuration's wall time; one mismatch sample timed at ss_cold
     - partly: the whole signoff run is inside 200 core-minutes (.ci/run prints each bench's core-minutes); one mismatch sample takes 27-30 s of one core on average, up to 44 s on a loaded machine, and the wake-up run at ff_hot about 250 s against 2 minutes a bench (signoff/pending, simulation-budget)
   * - R10
     - model agreement checked on its own fit points
     - model bench prints f and S errors at each corner
     - open for S: bench model at every corner (model against the extracted core at 0, 27, 70 C): frequency within 0.30 % (row model_agreement met), S within 1.76 % at tt, 0 C against the project's 1 % (row model_s_error, signoff/pending with three recorded attempts, doc/notes)
   * - S1
     - the 8 kHz floor at ss_cold allows a core that can't meet 25 % and 10 ms
     - LUT time check on simulated f(T) before the core is drawn
     - shown (model view): the generator's report names where f / P crosses 32.768 kHz for each class (ss 21.6 C at S 4.81 %/C, tt 11.3 C at 4.65 %/C, ff 1.8 C at 4.35 %/C) and every bin's time; the longest conversion at every corner is under 8 ms (bench resolution)
   * - S2
     - calibration readings taken with any trim can return ERR or have no LUT entry
     - one calibration trim word (P = 8, M = 1536) in plan, datasheet and converter bench; K < 2 gives ERR
     - shown: the calibration word (P = 8, M = 1536) has its own row of the generated table, every entry that a reading can reach valid; bench resolution takes each die's readings with it through the converter's RTL (DONE at every corner, resolution 0.8-31 mC, 16-680 ms); bench fdc runs it on the ss_cold die at 10 C and the ff_hot die at 60 C at 1.6, 1.8 and 2.0 V (DONE); the datasheet gives the procedure
   * - S3
     - the START handshake was undefined
     - a bench that raises START off the reference's edges, during the wake, and holds it
     - shown: bench fdc's START cases (raised off the reference's edges, during the wake, held high for a whole conversion, a 3 ns pulse, raised again mid-conversion; DONE and ERR clear on the receipt since H3); bench macro raises START during the wake at every corner on transistors
   * - F1
     - the level shifter is a ratio design that loses edges under mismatch
     - mc at every corner with every sample giving a value (CI); the shifter under mismatch, 200 samples at ss and ff, 0 and 70 C, outside CI and recorded; the same figures at reltol = 1e-3 and the default chgtol as at 1e-4
     - shown for edges, open for one bound: a new ratio-free, stateless level shifter (spice/jts_lshift.spice); every mismatch sample of row inaccuracy gives a value at every corner in CI; make lshift-mc: no lost or extra edge in 200 samples at each of ss and ff, 0 and 70 C, at reltol 1e-3 (default chgtol) and 1e-4 alike; the frequency moves up to 0.09 % between the two tolerances, against 0.01 %, through the ring's own numerics (signoff/pending, lshift-reltol-frequency; doc/notes)
   * - F2
     - the inaccuracy's systematic part is the batch curve's own misfit
     - mc prints the nominal's own trimmed error (inaccuracy_systematic_c) beside the figure
     - shown: bench mc prints inaccuracy_systematic_c beside inaccuracy_c and untrimmed_c at every corner in CI
   * - F3
     - the header, not the SCCF cells, sets S
     - freq bench prints the header's current and the charge per period at 0, 27 and 70 C
     - shown: bench freq prints the header's current and the charge per period at 0, 27 and 70 C at every corner in CI (tt: the current spans about 17x, the charge per period grows about 37 %); the README states the split
   * - F4
     - TRIM_P cancels out of the LUT's index
     - converter bench: TRIM_P = 0 and 3 at the same prescaled ratio select their own entries; resolution rows
     - shown: the index is {TRIM_P, TRIM_M, p, b}; bench fdc runs TRIM_P = 0 and 2 at the same prescaled ratio and TRIM_M and checks each entry used against the table; resolution rows met (R1)
   * - F5
     - the simulation does not fit a 2-core CI
     - `.ci/run` prints each bench's core-minutes and the total: <= 200 core-minutes and <= 30 min on 8 cores
     - shown for the whole run, open for two per-run budgets: .ci/run prints each bench's core-minutes and the total (inside 200 core-minutes); see R9
   * - F6
     - the main function has never run away from tt
     - bench macro at ss_cold, tt and ff_hot in CI (rows conversion_typical, conversion); make corners (twelve runs) recorded
     - shown: bench macro at ss_cold, tt and ff_hot in CI; make corners, twelve runs, each within one count (README)
   * - G1
     - the conversion figure counted a prescaled count as P counts
     - bench macro at ff_hot with P > 1
     - shown: the figure counts N_fast = max(N_OSC, N_REF) in the converter's own counts; bench macro runs P = 2 at tt and P = 4 at ff_hot with the trim rule's words (CI), and make corners runs P = 1, 2, 4
   * - G2
     - START taken only after the oscillator domain's release deadlocks on a dead OSC
     - converter bench: OSC stuck low and high, START raised during the wake: ERR within about 70 reference cycles; TRIM_P changed between conversions with OSC running
     - shown: START is taken with the oscillator domain held clear; bench fdc: OSC stuck low and stuck high with START raised during the wake give ERR on the 9th reference edge after the take (64th before H1); the slowest healthy die (8 kHz at P = 8) never trips a watchdog; TRIM_P changed between conversions with OSC running
   * - G3
     - the shifter's current left no room for a logic edge, and a starved OSC edge passes every row
     - project row on OSC's 10-90 % transition at every corner; active row
     - shown: project row osc_transition (OSC's 10-90 % into the converter's clock input and its wire, <= 1.5 ns) met at every corner in CI and at the crossings; row active_current met at tt
   * - G4
     - the three-term model form cannot hold S within 1 %
     - model bench prints the S error at each corner
     - shown for the form, open for S at one point: the model is ln f = a + b/T + c ln T + e T + d (VDD - 1.8) per corner, fitted at 5, 20, 35, 50, 65 C; bench model prints the S error at each corner: 0.96 / 1.76 / 0.52 % at worst (R10)
   * - G5
     - calibration readings land on LUT entries that no conversion uses
     - converter bench with the ss model at 10 C and the calibration word: DONE
     - shown: bench fdc, the ss_cold model at 10 C with the calibration word: DONE; every calibration entry valid by construction of the generator (S2)
   * - G6
     - the plan's ring row said HOLD leaves cell 1's OUTN free
     - row ring_hold and the planted fault hold_removed
     - shown: row ring_hold and the planted fault hold_removed in CI
   * - H1
     - a stopping oscillator returns DONE with a wrong count
     - converter bench: OSC stopped at random points of both windows at each class's trim words, at least 100 conversions: 0 DONE; a project row on that count
     - shown (bench fdc, converter RTL around the model; signoff sim on the issue's commits, and CI): the rebuilt converter runs both windows from one start and ends only after its copy of the oscillator side's gate has fallen, which needs OSC edges; the oscillator watchdog on the raw OSC trips 9 to 12 reference periods after OSC's last edge, from the take to DONE; 114 stop cases (OSC stuck low or high at a random point from the take to the expected end, at the trim rule's words of the ss_cold, tt and ff_hot dies and at the calibration word, and pauses of 13 to 30 reference periods): 0 DONE (rows fdc_done_after_stop, fdc_stop_cases); 12 pauses of 1 to 6 periods end in DONE with their counts checked; the planted fault osc_watchdog_64 (the old 64-cycle limit) fails fdc_done_after_stop
   * - H2
     - START is lost or kept stale by timing alone
     - converter bench: START at every half reference period 0-4 after BUSY, EN low at every half period 0-4 after START: each as the handshake says
     - shown (bench fdc): START's rising edges are counted in a Gray count clocked by START, read on CLK_REF; START at every half period from 0 to 4 after BUSY with new trim words: received, the conversion restarted, one DONE, with the new words (case restart); EN low at every half period from 0 to 4 after START: no receipt, no take, no DONE after EN rises again (case enlow); a START raised while EN is low is cancelled (reset test)
   * - H3
     - DONE and N change on the same edge; DONE and ERR are gates on other domains' flops
     - converter bench: N constant for a whole reference period before DONE rises and while it is high; the flow times outputs from registers
     - shown for the bench (bench fdc): BUSY, DONE and N_REF are CLK_REF registers, N_OSC the frozen oscillator counter, ERR the OR of two registers; the bench's monitor checks on every DONE (302 in the run, row fdc_done_monitored) that N_OSC and N_REF last changed at least one reference period before DONE and not while it is high: 0 failures. The flow's part: see H4
   * - H4
     - the flow command does nothing, and the SDC leaves crossings and prescaled clocks untimed
     - `make fdc` runs the flow; the flow's rows with the new SDC; its report of unconstrained endpoints is empty
     - shown (CI run of 4543603, bench flow): flow is .PHONY (`make -n fdc` runs the bench, then the flow); the SDC has a generated clock for each prescaler tap into the mux and one mux clock a tap, physically exclusive; every crossing has set_max_delay -ignore_clock_latency of one destination period with its hold check removed (OpenSTA has neither set_bus_skew nor -datapath_only: each bus's skew bound is recorded and measured in the bench's OpenSTA sessions, largest 13.3 ns against a source period); OSC's input transition from the shifter's 1.5 ns 10-90 % (1.125 ns at the Liberty's 20-80 %); outputs timed from registers; 0 violations, setup slack 318.9 ns, hold slack 0.101 ns, 0 unconstrained endpoints (project row flow_unconstrained_endpoints), no crossing path without its own bound
   * - H5
     - the converter is 40 times the analog core and leaks orders of magnitude more
     - bench flow: area <= 12,000 um2 of cells; leakage at tt and at the hottest Liberty corner and energy per conversion at the macro's clock rates printed
     - shown for the area, reported for the rest (CI run of 4543603, bench flow): 11,159 um2 of the converter's cells (141 flops in a plain Yosys synthesis of the RTL, 104 of them with a reset: two 16-bit counters that serve both windows, a 5-bit K snapshot, a 10-bit up/down count of the two windows' offset, no capture registers or subtractors); leakage 4.92 nW at tt 25 C, 1,483 nW at tt 100 C, 12,845 nW at ff 100 C 1.95 V (the kit has no 70 C Liberty); one conversion at each corner's frequency and trim words with the activity of its own simulation: 0.233 / 0.746 / 4.32 uW dynamic, 1.34 / 3.34 / 40.7 nJ (ss_cold / tt / ff_hot); the always-on leakage at hot is still far above the analog part's 0.10 nA powered down: firmware that drops EN between readings does not remove it (the converter stays powered)
   * - H6
     - the header's current source is not saturated
     - bench header prints the source's and inner cascode's VDS at 0, 27, 70 C at every corner: >= 100 mV; mc rerun
     - open: the analog issue that follows the converter's
   * - H7
     - CPU-like supply droops move the reading 8x more than the static line sensitivity says
     - a project row: the shift under a seeded CPU-like droop pattern at tt and ff_hot <= 0.3 C, designed to 0.1 C
     - open: the analog issue that follows the converter's
   * - H8
     - the product cannot be used from its own documents
     - `make lut` and `make model` on a fresh clone; the datasheet names a clean commit; `make typ` prints the reading in C
     - partly: `make lut` runs on a fresh clone (the model runner and the generator make their work folders absolute; a test runs the runner from a relative folder), and `make model` on a fresh clone refits the model and regenerates the table unchanged, then exits non-zero on the model bench's missed row model_s_error (pending); rtl/jts_fdc_trim.json holds each class's batch-curve coefficients (generated by make lut); `make typ` prints reading_c and reading_error_c (26.804 C, -0.196 C at tt: bench macro, transistors + converter RTL with the model's calibration readings); README states the converter's sequence, outputs' domains and the firmware formula; the datasheet's pin table describes the rebuilt converter. Open: the datasheet and README's results from one clean run, the prerequisites list, PEP 668 outside CI (the analog issue that follows)
   * - H9
     - the drawn ring's complementary nets are not equal
     - the core's bench prints each ring node's extracted capacitance; pairs within 3 %
     - open: the analog issue that follows the converter's
