* jts_osc_load: what OSC drives in the macro, the converter's clock input and its wire, for every
* bench (the architecture, level shifter row: OSC's transition is judged into this load).
* Not a drawn block: the converter is placed and routed beside the core later (the specification,
* "Later work"), so both parts are estimates:
*   pin:  the input of the clock buffer that the flow puts on the converter's OSC port,
*         sky130_fd_sc_hd__clkbuf_2 input A, 2.0 fF (the kit's Liberty, ss_n40C_1v60: 0.001996 pF);
*   wire: 100 um of metal 1-2 from the shifter to the converter at ~0.2 fF/um, 20 fF.
.subckt jts_osc_load OSC VSS
cpin OSC VSS 2f
cwire OSC VSS 20f
.ends jts_osc_load
