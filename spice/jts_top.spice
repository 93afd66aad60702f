* jts_top: the jalthermosc macro. The analog top (jts_analog: power switch, header, SCCF ring,
* level shifter) and the frequency-to-digital converter (rtl/jts_fdc.sv), which runs in Icarus
* Verilog inside ngspice through the XSPICE d_cosim model (simulation "ivlng") and bridges.
* Pins: the architecture, section "Macro pins (jts_top)"; buses flattened, bit 0 first.
*
* Needs, in the deck: .include of spice/jts_analog.spice, spice/jts_osc_load.spice and this file,
* .param vdd (the corner's supply), and the converter compiled for Icarus as jts_fdc.vvp in the
* folder where ngspice runs (the macro bench, benches/macro.py, compiles it there), with its
* co-simulation wrapper as the top (N_OSC and N_REF latched while DONE is high: the wrapper's
* header says why; the pins here hold their last valid values during a conversion):
*     iverilog -g2012 -I rtl -s jts_fdc_cosim -o jts_fdc.vvp tb/jts_fdc_cosim.sv rtl/jts_fdc.sv
* ngspice takes ivlng.so, ivlng.vpi and libvvp.so from its own library folder.
* One transient per ngspice session: the Icarus simulation can't be restarted (no second tran,
* no reset and rerun, no loop of temperatures in one session).
*
* Logic levels: inputs are read against VSS with the threshold at vdd/2 (the converter is
* VDD logic); outputs swing from VSS to VSS + vdd with the bridges' 1 ns edges. The converter's
* own supply current is not modelled here (the analog rows exclude it).
* What the analog part sees of the converter: OSC drives the converter's clock input and its wire
* (jts_osc_load), and HOLD comes from the converter's output through a driver's resistance.

.subckt jts_top VDD VSS EN START CLK_REF RST_N TRIM_P0 TRIM_P1 TRIM_M0 TRIM_M1 TRIM_M2 TRIM_M3
+ BUSY DONE ERR
+ N_OSC0 N_OSC1 N_OSC2 N_OSC3 N_OSC4 N_OSC5 N_OSC6 N_OSC7
+ N_OSC8 N_OSC9 N_OSC10 N_OSC11 N_OSC12 N_OSC13 N_OSC14 N_OSC15
+ N_REF0 N_REF1 N_REF2 N_REF3 N_REF4 N_REF5 N_REF6 N_REF7
+ N_REF8 N_REF9 N_REF10 N_REF11 N_REF12 N_REF13 N_REF14 N_REF15
+ OSC

* the analog top: HOLD from the converter, OSC (VDD swing) to it and to the pin
xana VDD VSS EN HOLD OSC jts_analog
* OSC's load: the converter's clock buffer input and the wire to it (estimates, jts_osc_load)
xoscl OSC VSS jts_osc_load
* HOLD: the converter's output cell drives the ring's HOLD gates (about 8 fF) through its output
* resistance: a sky130_fd_sc_hd__buf_1, whose rise delay grows by 7.9 ps per fF of load in the
* kit's Liberty (tt, 25 C, 1.8 V), about 8 kOhm; the bridge's 1 ns ramp is its edge
rhold hold_d HOLD 8k

* inputs, in the converter's port order: clk_ref rst_n en start trim_p[1:0] trim_m[3:0] osc
ain [%vd(CLK_REF VSS) %vd(RST_N VSS) %vd(EN VSS) %vd(START VSS)
+    %vd(TRIM_P1 VSS) %vd(TRIM_P0 VSS)
+    %vd(TRIM_M3 VSS) %vd(TRIM_M2 VSS) %vd(TRIM_M1 VSS) %vd(TRIM_M0 VSS)
+    %vd(OSC VSS)]
+   [d_clk_ref d_rst_n d_en d_start d_tp1 d_tp0 d_tm3 d_tm2 d_tm1 d_tm0 d_osc] jts_bridge_in
.model jts_bridge_in adc_bridge (in_low={vdd/2} in_high={vdd/2})

* the converter: one input vector and one output vector, each bus most significant bit first
afdc [d_clk_ref d_rst_n d_en d_start d_tp1 d_tp0 d_tm3 d_tm2 d_tm1 d_tm0 d_osc]
+    [d_hold d_busy d_done d_err
+     d_no15 d_no14 d_no13 d_no12 d_no11 d_no10 d_no9 d_no8
+     d_no7 d_no6 d_no5 d_no4 d_no3 d_no2 d_no1 d_no0
+     d_nr15 d_nr14 d_nr13 d_nr12 d_nr11 d_nr10 d_nr9 d_nr8
+     d_nr7 d_nr6 d_nr5 d_nr4 d_nr3 d_nr2 d_nr1 d_nr0] jts_fdc_vl
.model jts_fdc_vl d_cosim (simulation="ivlng" sim_args=["jts_fdc.vvp"])

* outputs, against VSS
aout [d_hold d_busy d_done d_err
+     d_no0 d_no1 d_no2 d_no3 d_no4 d_no5 d_no6 d_no7
+     d_no8 d_no9 d_no10 d_no11 d_no12 d_no13 d_no14 d_no15
+     d_nr0 d_nr1 d_nr2 d_nr3 d_nr4 d_nr5 d_nr6 d_nr7
+     d_nr8 d_nr9 d_nr10 d_nr11 d_nr12 d_nr13 d_nr14 d_nr15]
+    [%vd(hold_d VSS) %vd(BUSY VSS) %vd(DONE VSS) %vd(ERR VSS)
+     %vd(N_OSC0 VSS) %vd(N_OSC1 VSS) %vd(N_OSC2 VSS) %vd(N_OSC3 VSS)
+     %vd(N_OSC4 VSS) %vd(N_OSC5 VSS) %vd(N_OSC6 VSS) %vd(N_OSC7 VSS)
+     %vd(N_OSC8 VSS) %vd(N_OSC9 VSS) %vd(N_OSC10 VSS) %vd(N_OSC11 VSS)
+     %vd(N_OSC12 VSS) %vd(N_OSC13 VSS) %vd(N_OSC14 VSS) %vd(N_OSC15 VSS)
+     %vd(N_REF0 VSS) %vd(N_REF1 VSS) %vd(N_REF2 VSS) %vd(N_REF3 VSS)
+     %vd(N_REF4 VSS) %vd(N_REF5 VSS) %vd(N_REF6 VSS) %vd(N_REF7 VSS)
+     %vd(N_REF8 VSS) %vd(N_REF9 VSS) %vd(N_REF10 VSS) %vd(N_REF11 VSS)
+     %vd(N_REF12 VSS) %vd(N_REF13 VSS) %vd(N_REF14 VSS) %vd(N_REF15 VSS)] jts_bridge_out
.model jts_bridge_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2})

.ends jts_top
