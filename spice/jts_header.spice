* jts_header: three-transistor header of the kit's native NMOS, VDDSW -> VREG.
* A twice-cascoded native current source feeds the ring: mf, a 5 V native with VGS = 0, sets the
* ring's supply current I(T); the ring takes that charge each period, so f ~ I / (C VREG), and
* VREG settles where the ring draws I (~0.47 V at tt). mc and mc2 hold mf's drain-source voltage
* against VDDSW: each native cascode's source sits |VGS| (~0.1-0.2 V) above its gate, so
*   c  = VREG + |VGS(mc)|   (mf's VDS)
*   c2 = c + |VGS(mc2)|     (mc's VDS)
* and a change of VDDSW reaches mf's current only through two DIBL factors (line sensitivity, supply
* rejection). No bias branch and no VREG capacitor: the header's whole current is the ring's, and
* VREG charges at I / C in microseconds (wake-up). The regulated quantity is the ring's current;
* design review R4's slow follower is gone (see doc/notes).
* Native devices: nfet_05v0_nvt for mf (its threshold, ~0.25 V at L = 0.9 um, puts VGS = 0 in
* subthreshold, where d ln I/dT is 3-5 %/C); nfet_03v3_nvt (threshold near 0 V, L <= 0.9 um in the
* kit's bins) for the cascodes, whose negative VGS at nA gives them their headroom.
.subckt jts_header VDDSW VREG VSS
* mc2: outer cascode, gate on c. W/L = 2/0.9: |VGS| ~ 0.15 V at ~10 nA gives mc ~0.15 V of VDS.
xmc2 VDDSW c c2 VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.29 pd=4.58 ps=2.29
* mc: inner cascode, gate on VREG. Same size: mf's VDS ~0.15 V, past the 4 kT/q that subthreshold
* saturation needs; L = 0.9 um, the longest bin, against DIBL. mc and mc2 share one diffusion, c2 between
* them uncontacted (as drawn).
xmc c2 VREG c VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.29 as=0.58 pd=2.29 ps=4.58
* mf: the current source, VGS = 0. W/L = 18.4/0.9 gives ~10.5 nA at tt, 27 C, which sets ~128 kHz
* with the drawn core's wiring (f grows only as about W^0.5: more current raises VREG, and mf's body
* effect and its cascode's smaller |VGS| take part of it back; design note "The wider current source
* gains half its width"); a wide device (16.6 um2 of gate) for matching, since its current alone sets
* the die's offset. Drawn as four 4.6 um fingers on one diffusion (VREG | c | VREG | c | VREG), with a
* shorted dummy gate at each end and its own guard ring, so that every finger sees the same
* neighbours; separate instances, never m, so that each finger has its own mismatch draw and their
* sum has the 18.4 um device's spread. Junctions as drawn: each inner 0.29 um contact region is shared
* by two gates.
xmf1 c VREG VREG VSS sky130_fd_pr__nfet_05v0_nvt w=4.6 l=0.9 ad=0.667 as=0.667 pd=4.89 ps=4.89
xmf2 c VREG VREG VSS sky130_fd_pr__nfet_05v0_nvt w=4.6 l=0.9 ad=0.667 as=0.667 pd=4.89 ps=4.89
xmf3 c VREG VREG VSS sky130_fd_pr__nfet_05v0_nvt w=4.6 l=0.9 ad=0.667 as=0.667 pd=4.89 ps=4.89
xmf4 c VREG VREG VSS sky130_fd_pr__nfet_05v0_nvt w=4.6 l=0.9 ad=0.667 as=0.667 pd=4.89 ps=4.89
.ends jts_header
