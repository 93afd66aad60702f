* jts_pswitch: PMOS power switch from VDD to VDDSW (the header and ring supply) and its driver.
* EN (VDD-level logic, 1 = on). EN=1: gate g at VSS, switch on. EN=0: g at VDD, switch off, and
* a small NMOS pulls VDDSW to VSS so the ring stops and the header sees no supply.
* Load: 10-100 nA, up to ~0.5 uA at ff_hot; ~1 pF on VDDSW.
* Sizes in um (the kit's models are in um scale). Junctions: ad=as=W*0.29, pd=ps=2*(W+0.29).
* Simulated at ss_cold, tt and ff_hot from the schematic (scratch bench): drop at 0.5 uA
* 7.0/4.9/4.1 mV, EN-to-99 % time 0.15/0.09/0.06 us with 1 pF, off current of switch and
* driver ~2.5 pA at ff_hot (gmin 1e-14).

.subckt jts_pswitch VDD EN VDDSW VSS

* --- driver: one inverter, EN -> g. L=1 on both devices: the off device of this inverter
* (the NMOS when EN=0) leaks ~2 pA at ff_hot; it still swings the ~70 fF of gate load in a
* few ns at ss_cold. PMOS hvt for leakage when EN=1.
xmdp g EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdn g EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- switch: hvt, long channel (L=2) for low off current and small DIBL: with VGS=0 and
* VDS=2.0 V it leaks < 1 pA at ff_hot. W=4 for on-resistance ~14 kOhm at ss_cold (7 mV at
* 0.5 uA, limit 20 mV); its 8 um2 gate is the driver's load.
xmsw VDDSW g VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --- pull-down when off (gate g = VDD when EN=0): takes VDDSW to VSS within ~0.1 us with the
* load gone; on, it only carries the switch's leakage. L=1 so that, off (EN=1), it draws pA.
xmpd VDDSW g VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends jts_pswitch
