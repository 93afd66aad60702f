* jts_lshift: level shifter from the regulated ring rail (VREG, 0.29-0.33 V) to 1.8 V logic.
*
* The ring's complementary outputs INP/INN (0..VREG, slow subthreshold edges, nA-driven nodes)
* pull down the latch nodes X and Y of a cross-coupled stage through two low-Vt NMOS. Each
* latch node has a current-limited keeper (PMOS mirror of a replica of the input device biased
* at VREG, so it tracks corner and temperature) and two armed strong paths of minimum devices:
*   X is pulled up by MPX1 (gate Y) + MPX2 and pulled down by MNX1 (gate Y) + MNX2,
*   Y is pulled up by MPY1 (gate X) + MPY2 and pulled down by MNY1 (gate X) + MNY2.
* A state bit S (S=1: X low, Y high, OSC high) arms only the two paths of the next transition:
* in state A (S=0) X's pull-down and Y's pull-up, in state B (S=1) X's pull-up and Y's pull-down.
* The high node therefore rests on its keeper alone, so a subthreshold input device beats it;
* once the input has dragged the high node about a PMOS threshold below VDD, the armed paths
* regenerate both nodes in nanoseconds. S changes only when both nodes have completed their
* swing: Schmitt triggers on X and Y (trip at about 0.65 VDD rising, 0.3 VDD falling, so the
* slow parts of the swing never reach a trip point) feed a C-element; a two-inverter delay then
* lets the strong paths finish before they are disarmed. OSC = S AND EN, full-swing, one edge
* per transition: the C-element cannot change again until the opposite input has regenerated.
*
* Power-down (EN=0): INP and INN clamped to VSS, the input pair and replica cut by the footer,
* the keeper bias tied to VDD, X forced high, Y forced low (so S=0 and OSC=0), and MPY2 held
* off so that no stack with VDS=VDD has a single off device. Every latch node is driven.
* Power-up: with EN low while VDD ramps, the forcing devices define X, Y and through them every
* other node (OSC stays low); the C-element inputs agree in both steady states, so its output is
* driven except during the few nanoseconds of a transition. EN must be low while VDD ramps: with
* EN already high the latch still settles to a valid state, but OSC can pulse during the ramp.
*
* No DC current is taken from INP/INN: they see only the input gates and the clamp drain.
* Sizes in um (the kit's models are in um scale). Junctions: ad=as=W*0.29, pd=ps=2*(W+0.29).
* Simulated at ss_cold, tt and ff_hot and at tt 0/70 C from the schematic (scratch benches).

.subckt jts_lshift VREG VDD VSS EN INP INN OSC

* --- EN inverter (VDD domain); enb drives the clamps and the Y forcing device
* minimum logic; PMOS hvt: pfet_01v8 at L=0.15 leaks ~2 nA at ff_hot, hvt ~14 pA
xmenp enb EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- input clamps: EN=0 ties INP/INN to VSS; off (gate 0, VDS<=0.33 V) they leak a few pA
* into the ring; L=0.5 for low leakage, W minimum: ~0.4 fF of drain on the ring node
xmclp INP enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcln INN enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- footer: cuts input pair and replica when EN=0 (stack with the off lvt devices);
* carries at most ~1 uA (ff_hot), where its drop stays below 3 mV; shared by replica and pair
xmft vsg EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- input pair: low-Vt, VGS = VREG only. W=1.8 at L=0.15 (best current per gate capacitance
* at ss_cold): 0.36 nA at ss_cold, 15 nA at tt, 0.77 uA at ff_hot; gate 1.45-1.8 fF per input
* (1.85-2.3 fF at the pin with the clamp's drain)
xminp x INP vsg VSS sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xminn y INN vsg VSS sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18

* --- replica of the input device at VGS=VREG and its PMOS diode: sets the keeper current so it
* tracks the input current over corners and 0-70 C. Minimum width: the narrow device gives
* 1/14-1/39 of the input current (17 pA ss_cold, 1.0 nA tt, 29 nA ff_hot; with the floor
* device below it is the block's only static current). Diode L=2 against keeper L=1 mirrors
* it up by ~2-3.
xmrep vbp VREG vsg VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper floor: an off low-Vt device of twice the input width (gate at VSS) adds its leakage
* to the replica current, so the keepers stay ~5x above the off input device's leakage while
* VREG is still ramping after EN (without it the latch toggled on leakage alone during the
* VREG ramp at ff_hot, 4 us OSC pulses). Static cost: its leakage, 5 nA at ff_hot, 33 pA tt.
xmlk vbp VSS vsg VSS sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmdio vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* EN=0 ties vbp to VDD: the keepers are then fully off at once (left to itself the idle diode
* node drifts up over milliseconds and the keepers leak meanwhile); off, it leaks pA into vbp
xmbpu vbp EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- keepers: current-limited, cross-coupled. MKX1/MKY1 (L=1) mirror ~2x the replica: the
* keeper is 1/6-1/19 of the on input current and 28-125x the off input device's leakage over
* the corners (DC check at 0.75 VDD). The cross-coupled switch MKX2/MKY2 is minimum hvt: it
* only switches the keeper, and a short gate keeps the latch node capacitance low.
xmkx1 kx vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkx2 x y kx VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmky1 ky vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmky2 y x ky VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- armed strong paths (regeneration in ns, tens of uA only while regenerating)
* MPX1/MPY1 (gate = other node): hvt L=0.35. When the other node rests below VDD after a
* transition (down to ~0.7 VDD), these leak 100x less than hvt L=0.15 at tt/ff (33 pA vs
* 2.7 nA at VSG=0.5 V, tt) while giving the same subthreshold trigger current at ss_cold.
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

* --- Schmitt trigger on X -> ix (ix=1 when X low). Top PMOS hvt L=0.35: it alone carries the
* current drawn while X sits ~0.6 V below VDD before a transition (the path through the
* feedback PMOS), so it limits that current; the other inputs and the feedback are minimum.
* Trip points (slow ramp) 0.62-0.67 VDD rising, 0.28-0.29 VDD falling over the corners.
xmsxp1 msxmp x VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsxp2 ix x msxmp VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsxp3 msxmp ix VSS VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsxn1 msxmn x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsxn2 ix x msxmn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsxn3 msxmn ix VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- Schmitt trigger on Y -> iyb (iyb=1 when Y low), same sizes; iy2 = not iyb (Y high)
xmsyp1 msymp y VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsyp2 iyb y msymp VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsyp3 msymp iyb VSS VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsyn1 msymn y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsyn2 iyb y msymn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsyn3 msymn iyb VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
* for ~0.1 ns edges into the converter's clock pin and wire (5 fF in the benches)
xmnapa na s VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnapb na EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnana na s mnam VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnanb mnam EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmop OSC na VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmon OSC na VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends jts_lshift
