* jts_lshift: level shifter from the regulated ring rail (VREG, ~0.45-0.53 V) to 1.8 V logic.
*
* The ring's complementary outputs INP/INN (0..VREG, slow subthreshold edges, nA-driven nodes)
* pull down the latch nodes X and Y of a cross-coupled stage through two regular-Vt NMOS, each
* under a low-Vt cascode whose gate sits on VREG. Each latch node has a current-limited keeper
* (PMOS mirror of a replica of the input device biased at VREG, so it tracks corner and
* temperature) and two armed strong paths of minimum devices:
*   X is pulled up by MPX1 (gate Y) + MPX2 and pulled down by MNX1 (gate Y) + MNX2,
*   Y is pulled up by MPY1 (gate X) + MPY2 and pulled down by MNY1 (gate X) + MNY2.
* A state bit S (S=1: X low, Y high, OSC high) arms only the two paths of the next transition:
* in state A (S=0) X's pull-down and Y's pull-up, in state B (S=1) X's pull-up and Y's pull-down.
* The high node therefore rests on its keeper alone, so a subthreshold input device beats it;
* once the input has dragged the high node about a PMOS threshold below VDD, the armed paths
* regenerate both nodes in nanoseconds. S changes only when both nodes have completed their
* swing: Schmitt triggers on X and Y feed a C-element; a two-inverter delay then lets the strong
* paths finish before they are disarmed (the rising node is past 0.7 VDD, the falling one under
* 0.03 VDD when S changes, at ss_cold, tt and ff_hot). OSC = S AND EN, full-swing, one edge per transition.
*
* The ring's nodes are nA-driven, so the shifter loads them as little as a passive capacitor:
* - inputs: gates of small devices (0.87-0.97 fF per pin with the clamp's drain, from the charge
*   over a full swing in the ring runs); the cascode keeps the input devices' drains within
*   0..~0.3 V, so the latch's 1.8 V swing does not couple back: < 0.05 fC per edge measured;
* - VREG: only gates (cascodes, replica); no DC current. With the current-source header, VREG's
*   capacitance slows the ring, so the replica is one 0.42/8 device (3.4 um2 of gate), not a
*   longer stack.
* Measured in scratch runs of switch + header + ring (schematic) with this block, against the same
* ring with an equal passive capacitor on OUTP/OUTN instead: frequency -0.19 to -0.46 % (ss_cold,
* tt at 0/27/70 C, ff_hot); current from VDD of this block 17.0 nA at tt, 27 C, 128 kHz, with
* 5 fF on OSC (2.9 nA of it static, the replica); powered down 0.14-0.20 nA at ff_hot.
*
* Power-down (EN=0): INP and INN clamped to VSS, the input pair and replica cut by the footer,
* the keeper bias tied to VDD, X forced high, Y forced low (so S=0 and OSC=0), and MPY2 held
* off so that no stack with VDS=VDD has a single off device. Every latch node is driven.
* Power-up: with EN low while VDD ramps (or from zero state with EN low, as in the wake-up
* bench), the forcing devices define X, Y and through them every other node (OSC stays low
* until the ring's first edge after HOLD); with EN already high from zero state, OSC can give one
* pulse before the latch settles to the held ring's state (seen: up to 32 us at ss_cold).
*
* Simulation: transients need .option method=gear reltol=1e-4 chgtol=1e-17 (clean at ss_cold,
* tt 0/27/70 C and ff_hot with a 0.1 us maximum step). At the defaults (chgtol=1e-14, more than
* the whole charge of a latch node) the step jumps over the nanosecond regeneration, state S
* changes while a latch node is still part-way, and OSC shows false extra edges and garbage
* supply current, also with a 20 ns step; reltol=1e-4 alone does not cure it, and gear with
* chgtol=1e-16 still gave one false early edge at ff, 0 C.
*
* No DC current is taken from INP/INN: they see only the input gates and the clamp drain.
* Sizes in um (the kit's models are in um scale). Junctions: ad=as=W*0.29, pd=ps=2*(W+0.29).
* Currents quoted below: DC at VGS = VREG of the corner's ring (0.48 ss_cold, 0.45 tt 0 C,
* 0.475 tt 27 C, 0.53 tt 70 C, 0.52 ff_hot), drain at 0.75 VDD (scratch operating points).

.subckt jts_lshift VREG VDD VSS EN INP INN OSC

* --- EN inverter (VDD domain); enb drives the clamps and the Y forcing device
* minimum logic; PMOS hvt: pfet_01v8 at L=0.15 leaks ~2 nA at ff_hot, hvt ~14 pA
xmenp enb EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- input clamps: EN=0 ties INP/INN to VSS; off (gate 0, VDS <= VREG) they leak fA-pA into
* the ring; L=0.5 for low leakage, W minimum: ~0.2 fF of drain on the ring node
xmclp INP enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcln INN enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- footer: cuts input pair, replica and floor device when EN=0; shared by them, it carries
* at most ~0.25 uA (ff_hot), where its drop is a few millivolts
xmft vsg EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- input pair: regular-Vt NMOS, VGS = VREG at most (below threshold at every corner).
* W/L 0.42/0.25: 2.3 nA ss_cold, 2.9 nA tt 0 C, 13 nA tt 27 C, 99 nA tt 70 C, 200 nA ff_hot
* (with the cascode); 0.105 um2 of gate. L=0.25 and not 0.15: the narrow rvt device at L=0.15
* carries ~10x less at ss_cold (its threshold rises at the shortest L); L=0.5 doubles the gate.
* Off (VGS=0) they leak 0.04-3 pA.
xminp mp INP vsg VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminn my INN vsg VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcp x VREG mp VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcn y VREG my VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* (cascodes MCP/MCN, above) low-Vt, gate on VREG: an input's drain (mp/my) stays within
* 0..~0.3 V while X/Y swing 1.8 V, so the latch's edges do not couple into INP/INN through the
* input's gate-drain capacitance (the first cut, with wider inputs and no cascode: ~0.4-1 fC
* per edge); low-Vt so that at VGS <= VREG they cost the stack little current; L=0.5 keeps
* X's swing off mp.

* --- replica of the input device at VGS=VREG and its PMOS diode: set the keeper current so it
* tracks the input current over corners and 0-70 C. rvt W/L 0.42/8: 1.0 nA ss_cold, 2.9 nA tt,
* 23 nA ff_hot, the block's only static current. One device: its gate is the block's largest
* load on VREG (three in series, 1.4 nA at tt, slowed the ring 1.1 % at ss_cold).
xmrep vbp VREG vsg VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper floor: an off rvt device of 10x the input's width (gate at VSS) adds its leakage to
* the replica current, so the keepers stay above the off inputs' leakage while VREG is still
* near 0 after EN. Static cost: its leakage, pA.
xmlk vbp VSS vsg VSS sky130_fd_pr__nfet_01v8 w=4.2 l=0.25 ad=1.218 as=1.218 pd=8.98 ps=8.98
* diode L=1 against keeper L=6: the keepers get ~1/6 of the replica current
xmdio vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* EN=0 ties vbp to VDD: the keepers are then fully off at once (left to itself the idle diode
* node drifts up over milliseconds and the keepers leak meanwhile); off, it leaks pA into vbp
xmbpu vbp EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- keepers: current-limited, cross-coupled. MKX1/MKY1 (pfet 0.42/6) mirror ~1/6 of the
* replica: 0.27 nA ss_cold, 0.17 nA tt 0 C, 0.49 nA tt 27 C, 2.2 nA tt 70 C, 2.9 nA ff_hot, that
* is 1/8-1/70 of the on input and over 700x the off input's leakage (DC check at 0.75 VDD).
* The cross-coupled switch MKX2/MKY2 is minimum hvt: it only switches the keeper, and a short
* gate keeps the latch node capacitance low.
xmkx1 kx vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkx2 x y kx VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmky1 ky vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmky2 y x ky VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- armed strong paths (regeneration in ns, tens of uA only while regenerating)
* MPX1/MPY1 (gate = other node): hvt L=0.35. The high node is left at 0.7-0.95 VDD when its
* strong pull-up is disarmed and climbs on its keeper; meanwhile these leak 100x less than hvt
* L=0.15 (33 pA vs 2.7 nA at VSG=0.5 V, tt) while giving the same trigger current at ss_cold.
* Enables MPX2/MPY2/MNX2/MNY2 and the NMOS of the pairs: minimum devices.
xmpx2 px sb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpx1 x y px VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnx1 x y nx VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnx2 nx sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpy2 py spy VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpy1 y x py VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmny1 y x ny VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmny2 ny s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- power-down forcing: X high (EN=0), Y low (enb=1); off when EN=1 (pA into X and Y)
xmfx x EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfy y enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- supply limit of the two Schmitt triggers: an always-on hvt PMOS (gate VSS) and rvt NMOS
* (gate VDD), W/L 0.42/1, between the triggers and the rails. While a latch node swings, each
* trigger's feedback device fights its input stack until the output flips; at L=0.15 that
* crowbar was ~60 fC per period at tt (40 % of the block's current); limited to ~1-2 uA it is
* ~30 fC, and the triggers' outputs slow to a few ns, which only adds to the disarm delay.
* Shared: the two triggers switch together, and neither carries current at rest.
xmshp vsp VSS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmshn vsn VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- Schmitt trigger on X -> ix (ix=1 when X low). Top PMOS hvt L=0.35: with the supply
* limit it bounds the current drawn while X sits part-way below VDD before a transition; the
* other inputs and the feedback are minimum. Trip points (slow ramp, with the supply limit)
* 0.50-0.62 VDD rising, 0.26-0.28 VDD falling over the corners (ff_hot to ss_cold).
xmsxp1 msxmp x vsp VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsxp2 ix x msxmp VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsxp3 msxmp ix vsn VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsxn1 msxmn x vsn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsxn2 ix x msxmn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsxn3 msxmn ix vsp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- Schmitt trigger on Y -> iyb (iyb=1 when Y low), same sizes; iy2 = not iyb (Y high)
xmsyp1 msymp y vsp VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsyp2 iyb y msymp VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsyp3 msymp iyb vsn VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsyn1 msymn y vsn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsyn2 iyb y msymn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsyn3 msymn iyb vsp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmiy2p iy2 iyb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmiy2n iy2 iyb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- C-element on (ix, iy2): cn=1 in state A (X high, Y low), cn=0 in state B; holds between
* (a few ns per transition; in both steady states its inputs agree and drive it). Minimum.
xmcp1 cp ix VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcp2 cn iy2 cp VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcn1 cn ix cm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcn2 cm iy2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- delay (two minimum inverters, ~0.1-0.3 ns): the strong paths keep driving the nodes
* toward the rails after the C-element has changed, before they are disarmed
xmdlap dla cn VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdlan dla cn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdlbp dlb dla VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdlbn dlb dla VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- state S (s=1: state B) and enables: sb arms X's paths, s arms Y's pull-down,
* spy = NAND(dlb, EN) = s OR not EN arms Y's pull-up and holds MPY2 off when EN=0
xmsp s dlb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn s dlb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsbp sb s VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsbn sb s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpypa spy dlb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpypb spy EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpyna spy dlb mpym VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpynb mpym EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- output OSC = S AND EN: NAND2 + inverter; output PMOS 0.84 (hvt is weaker than the NMOS)
* for ~0.1 ns edges into the converter's clock pin and wire (5 fF in the scratch runs)
xmnapa na s VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnapb na EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnana na s mnam VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnanb mnam EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmop OSC na VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmon OSC na VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends jts_lshift
