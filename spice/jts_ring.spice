* jts_ring: three SCCF cells in a differential ring, with a HOLD start-up.
* Three inverting stages wired straight (cell 3's OUTP/OUTN, the ports, feed cell 1) make an odd ring: one edge circulates.
* Frequency: f = 1 / (2 N t_d), N = 3; the header's current (~9 nA at tt, 27 C) over the charge the
* ring moves each period sets t_d ~ 1.3 us, ~130 kHz.
* Node capacitance: each output drives the next cell's m1 and m7 gates and its own m3/m5/m6 gates
* and drains, about 10-12 fF (schematic estimate from the sizes); the last cell's outputs also carry
* the level shifter's input (~1 fF). The core is drawn (layout/jts_core.py): its wiring comes from the
* extraction, so the schematic carries no estimate of it.
* HOLD (VDD-level logic, low = hold): cell 1's OUTP is pulled to VSS and its OUTN to VREG, so
* every node of the ring rests in one defined state with the single conflict at cell 1; releasing
* HOLD lets exactly one edge go round (design review R3). OUTN is pulled up as well, since with
* OUTN left free cell 1's own input pulls it low too, and cell 2 would then see equal inputs.
.subckt jts_ring VREG VSS HOLD OUTP OUTN
x1 VREG VSS OUTP OUTN p1 n1 jts_sccf_cell
x2 VREG VSS p1 n1 p2 n2 jts_sccf_cell
x3 VREG VSS p2 n2 OUTP OUTN jts_sccf_cell
* holdb = not HOLD on VREG: HOLD at VDD level turns the lvt NMOS fully on; its PMOS, gate at up to
* 2 V over a ~0.5 V source, is cut off hard. Minimum sizes: it switches once per wake-up.
xhi_p holdb HOLD VREG VREG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1302 as=0.1302 pd=1.46 ps=1.46
xhi_n holdb HOLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1302 as=0.1302 pd=1.46 ps=1.46
* hold pull-down on p1: W/L = 1/0.15 at VGS = VREG sinks ~10x what m7 and m3 of cell 1 can source.
xhold_n p1 holdb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.31 as=0.31 pd=2.62 ps=2.62
* hold pull-up on n1: gate on HOLD itself (0 V = on at |VGS| = VREG); W/L = 2/0.35 (lvt PMOS minimum L) outruns cell 1's
* input NMOS and footer (about 2 x 13 squares in series at the same VGS, ~7x weaker per square).
xhold_p n1 HOLD VREG VREG sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.62 as=0.62 pd=4.62 ps=4.62
.ends jts_ring
