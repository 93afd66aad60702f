* jts_header: three-transistor header of the kit's native NMOS, VDDSW -> VREG.
* A two-transistor reference (mb, ms) sets node y; the native follower mf puts VREG a follower's
* |VGS| above it:
*   y    = VGS(ms) at the bias current of mb        (~0.34 V at tt, 27 C)
*   VREG = y - VGS(mf) at the ring's current         (mf is native: VGS ~ -0.15 V at ~15 nA)
* mb's gate sits on VREG, so its VGS is mf's |VGS|: the bias current follows the ring's.
* Native devices: nfet_05v0_nvt (L up to 25 um) where a long channel is needed; nfet_03v3_nvt
* (L <= 0.9 um in the kit's bins) for the follower, whose threshold near 0 V lifts VREG above y.
* First cut: VREG is not regulated against the ring's load (the design review's R4 asks for a bias
* branch that is the follower's load too) and it follows VDD through mf's and mb's drain (DIBL):
* see the notes and signoff/pending.
.subckt jts_header VDDSW VREG VSS
* mb: bias source into y, W/L = 0.42/1 um, the shortest 5 V native the kit bins at that width:
* ~40 nA at tt with VGS ~ 0.15 V (over the header's 15 nA budget: see signoff/pending); a longer mb
* lowers VREG and takes the slow corner under its frequency floor.
xmb VDDSW VREG y VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ms: diode-connected reference, W/L = 0.42/24, the narrowest and longest the kit models, for the
* highest VGS (y) at the least bias current.
xms y y VSS VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=24 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* mf: the follower. W = 8 um puts it deeper in subthreshold (VGS ~ -0.15 V, VREG ~ 0.49 V at tt),
* which keeps the slow corner's ring over 8 kHz; L = 0.9 um, the longest bin of nfet_03v3_nvt,
* against DIBL from VDDSW.
xmf VDDSW y VREG VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends jts_header
