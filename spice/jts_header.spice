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
xmc2 VDDSW c c2 VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mc: inner cascode, gate on VREG. Same size: mf's VDS ~0.15 V, past the 4 kT/q that subthreshold
* saturation needs; L = 0.9 um, the longest bin, against DIBL.
xmc c2 VREG c VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mf: the current source, VGS = 0. W/L = 14/0.9 gives ~9 nA at tt, 27 C, which sets ~140 kHz;
* a wide device (12.6 um2 of gate) for matching, since its current alone sets the die's offset.
xmf c VREG VREG VSS sky130_fd_pr__nfet_05v0_nvt w=14 l=0.9 ad=4.06 as=4.06 pd=28.58 ps=28.58
.ends jts_header
