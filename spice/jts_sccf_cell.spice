* jts_sccf_cell: super cut-off contention-free (SCCF) differential delay cell.
* Inverting: INP high pulls OUTP low; OUTN is the complement.
* Each output charges through one look-ahead PMOS (m7p/m7n, gate = the cell's own input) in series with
* a cross-coupled PMOS load (m3p/m3n). When the input rises, m7 turns off before the NMOS pulls the
* output down, so the pull-down meets no contention; while an output charges, its input NMOS sits with
* its gate at VSS and its source on node B, which the footer pair (m5/m6, gates on the cell's own
* outputs) holds a little above VSS and which overshoots during the other side's discharge: the
* NMOS is cut off below VGS = 0 (super cut-off), so the output charges from m7's subthreshold current alone.
* The ring runs on VREG, about 0.48 V at tt, where the header's native current source puts it, so
* every device is subthreshold; the header's current sets the ring's average current and so f.
* Junctions as drawn (layout/jts_core.py) and as Magic extracts them: each PMOS stack is one diffusion,
* VREG | m7 | ap | m3 | OUTP (ends 0.31 and 0.29 um long, ap 0.21 um, shared); the NMOS are one
* diffusion, OUTP | m1p | b | m5 | VSS | m6 | b | m1n | OUTN (ends 0.31 um, inner regions 0.33 um, shared).
.subckt jts_sccf_cell VREG VSS INP INN OUTP OUTN
* m7: the charging device. lvt PMOS at |VGS| = VREG ~ 0.48 V, W/L = 0.42/8 (a twentieth of a
* square): ~15 nA while an output charges, so each edge draws the ring's charge from VREG in a
* few microseconds, and 3.4 um2 of gate for matching. A separate device per side (never m=).
xm7p ap INP VREG VREG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.0441 as=0.1302 pd=0.63 ps=1.46
xm7n an INN VREG VREG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.0441 as=0.1302 pd=0.63 ps=1.46
* m3: cross-coupled loads; minimum width keeps the output node small, L = 0.35 um keeps their
* leakage well under m7's current when off.
xm3p OUTP OUTN ap VREG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.0441 pd=1.42 ps=0.63
xm3n OUTN OUTP an VREG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.0441 pd=1.42 ps=0.63
* m1: input NMOS. lvt NMOS at VGS = 0.48 V is ~150 nA/square, half the lvt PMOS, so
* W/L = 4/0.15 (27 squares, with the footer in series) discharges ~100x faster than m7 charges:
* the period is m7's, as the SCCF cell intends.
xm1p OUTP INP b VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.24 as=0.66 pd=8.62 ps=4.33
xm1n OUTN INN b VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.24 as=0.66 pd=8.62 ps=4.33
* m5/m6: the footer pair, driven by the cell's own outputs; one of them is always on, so together
* they act as a bias footer that needs no bias line. Same size as m1 so the stack is not starved.
xm5 b OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
xm6 b OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.66 as=0.66 pd=4.33 ps=4.33
.ends jts_sccf_cell
