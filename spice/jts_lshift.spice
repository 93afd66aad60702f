* jts_lshift: level shifter from the regulated ring rail (VREG, ~0.41-0.55 V) to 1.8 V logic.
*
* Ratio-free (the architecture, level shifter row; design review F1): every node that decides
* OSC's state is pulled by the on input against the off input, or against a copy of the
* complementary input's current, never against a keeper or a replica of another device.
*
*   stage 1, cross-coupled current-steering pair: INP and INN (the ring's complementary outputs,
*     0..VREG) steer the tail current, a copy of the header's native current source, into X or
*     Y. Each load is a PMOS diode with a half-size cross-coupled PMOS beside it (gate on the
*     other node): gain, but no latch (a loop gain of 1/2), so the stage holds no state.
*   stage 2, current comparator: Z is pulled up by a PMOS copy of X's current (INP's side) and
*     pulled down by an NMOS copy of Y's current (INN's side, through the diode W). In either
*     steady state one copy carries the tail current and the other only the off input's leakage
*     (VGS < 0 on the off input: the tail node sits above VSS), 4-5 decades apart at every corner,
*     so no mismatch of the copies can flip Z.
*   stage 3, the one regenerative stage: a Schmitt trigger on Z in current mode. S is pulled down
*     by Z's NMOS through a sink that is a copy of the native current source (so the crowbar
*     while Z ramps at the ring's pace is bounded by a copy of the ring's own current) and up by
*     Z's PMOS. Hysteresis comes from two more copies, switched by T (= not S): while S is high a
*     copy of Y's current (INN's side, the complementary input) holds it up, and while S is low a
*     small native copy holds it down. A trip needs the on side's current to beat a copy ten times
*     smaller (or an unlimited PMOS to beat a copy), never one device against another's ratio.
*     Hysteresis, no state bit: at either rail of Z its output is set by Z alone.
*   stage 4, output: a slow-input inverter (L = 1 um, to bound its crowbar while S falls at the
*     limited rate), two minimum inverters that sharpen the edge, and OSC = T AND EN with a
*     driver for the converter's clock input and its wire (OSC's 10-90 % transition <= 1.5 ns,
*     design review G3).
*
* No state anywhere: with INP and INN at rest every node is set by them (and by EN); a
* simulator step that passes over an edge lands in the same state as a fine one. The block runs
* at ngspice's standard tolerances (reltol 1e-3, default chgtol); the old armed latch needed
* chgtol = 1e-17 (doc/notes).
*
* Polarity: OSC is high while INP (the ring's OUTP) is high.
* Power-down (EN = 0): INP and INN clamped to VSS; the tail and the Schmitt's sink are copies of a
* current source that has no off state, so the tail is cut by a footer; X and Y are pulled to
* VDD (stage 2's copies off), Z to VSS, and the NAND holds OSC low. Every node is driven.
* Input load: the gate of one minimum low-Vt NMOS and the off clamp's drain, ~0.8 fF per input;
* no DC current from INP/INN.
* Sizes in um (the kit's models are in um scale). Junctions: ad=as=W*0.29, pd=ps=2*(W+0.29).
* Currents quoted: the native source 0.42/0.9 at VGS = 0, VDS ~0.1-0.2 V: ~0.7 nA ss 0 C,
* 5.5 nA tt 27 C, 45 nA ff 70 C (scratch DC sweeps, schematic).

.subckt jts_lshift VREG VDD VSS EN INP INN OSC

* --- EN inverter (VDD domain): enb drives the clamps and Z's power-down pull-down.
* PMOS hvt: a regular PMOS at L = 0.15 leaks ~2 nA at ff_hot, hvt ~14 pA.
xmenp enb EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- input clamps: EN = 0 ties INP/INN to VSS; off (gate 0, VDS <= VREG) they leak fA-pA into
* the ring. L = 0.5 for low leakage; minimum W: ~0.1 fF of drain on the ring node.
xmclp INP enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcln INN enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- stage 1 tail: a copy of the header's native current source (nfet_05v0_nvt, VGS = 0), at
* the kit's minimum size; its source sits at VSS (the header's at VREG), so it carries more per
* square than the header's: ~5.5 nA at tt, and it scales with the ring's current over corners and
* temperature. The footer cuts it at EN = 0 (the native has no off state).
xmtl tl VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmft cs EN tl VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- input pair: low-Vt NMOS, minimum size (0.6 fF of gate). At VGS = VREG - V(cs) it carries
* the whole tail with cs at ~0.05-0.15 V; the off input then sits at VGS < 0.
xmip x INP cs VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmin y INN cs VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- stage 1 loads: diodes (0.84/1) with half-size cross-coupled devices (0.42/1) beside them:
* the cross-coupling adds gain at the crossing and its loop gain of 1/2 keeps the stage from
* latching under mismatch. X and Y swing from VDD to VDD - VSG (~0.8 V); they are low-impedance
* nodes, so the input devices' gate-drain charge into the ring is small (< 0.1 fC an edge).
* L = 1 for matching of the copies and low leakage.
xmdx x x VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmdy y y VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmcx x y VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcy y x VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- stage 2: Z up by a copy of X's current (INP on), down by a copy of Y's current (INN on).
* 1:1 copies: in either steady state Z sits at a rail and neither output device conducts, so the
* stage's static current is Y's copy in the W branch while INN is high.
xmoz z x VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmow w y VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnw w w VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnz z w VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- power-down forcing: X, Y to VDD (EN = 0), Z to VSS (enb = 1); off when EN = 1 (pA).
xmpx x EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpy y EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfz z enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- stage 3: current-mode Schmitt trigger, S = not Z.
* Sink sn: a copy of the native source, W = 4 (~50 nA at tt, ~6 nA ss 0 C, ~0.4 uA ff 70 C): the
* crowbar while Z ramps flows through it, and S falls at about that rate (tens of ns at tt, a few
* us at ss 0 C against a 100 us period). S rises through Z's PMOS, unlimited.
* A 6-transistor Schmitt with this limited sink stuck at ss 0 C under mismatch: its feedback
* NMOS, a follower, took the whole limited current and the input stack's upper device never
* turned on (doc/notes). Here the input is a single pair and the feedback is currents:
xmsl sn VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsu s z VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsd s z sn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold-up while S is high (T low): a copy of Y's current (INN on, Z low), at most the tail's
* ~5.5 nA at tt, and it dies away as the ring's edge turns INN off: S falls once the sink's
* copy (W 4 against 0.42: ~10x) overcomes it.
xmh2 hp y VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmh1 s t hp VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold-down while S is low (T high): a minimum native copy; Z's unlimited PMOS overcomes it once
* Z has fallen below ~VDD - |VTP|.
xmh3 s t hn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmh4 hn VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- stage 4: T = not S through a long inverter (0.42/1: its crowbar while S falls at the sink's
* rate is ~1/7 of a minimum one's), then two minimum inverters (U, V = T) that bring the edge to
* under a nanosecond before the output gate. Without them OSC's rise took 2.2 ns at ss_cold.
xmi2p t s VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi2n t s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi3p u t VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi3n u t VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi4p v u VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi4n v u VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- OSC = V AND EN: NAND2 + driver. Driver PMOS 0.84 (hvt is weaker than the NMOS): ~0.3-0.8 ns
* 10-90 % into the converter's clock input and wire (22 fF) at ss_cold, tt and ff_hot.
xmna1 na v VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna2 na EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna3 na v nam VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna4 nam EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmop OSC na VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmon OSC na VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends jts_lshift
