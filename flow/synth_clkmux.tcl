# jts_fdc: the flow's synthesis hook (SYNTH_CANONICALIZE_TCL of flow/config.mk), run in Yosys right
# after the RTL is read. The RTL writes the prescaler's tap mux as an array index,
# clk_p = clk_taps[trim_p_q], which reads in as one $bmux cell; left to ABC it becomes general
# gates with OSC beside the divider's taps and the select (doc/notes, the tap mux mapped to gates).
# Here that one cell, and only it, becomes one sky130_fd_sc_hd__mux4_2, kept through synthesis:
# one root for the clock tree, and a select or a divided tap that toggles reaches the clock only
# through the mux cell's own selection. Anything else drives clk_p: synthesis stops.
set clkmux_map [file join [file dirname [info script]] clkmux_map.v]
select -assert-count 1 w:clk_p %ci3 {t:$bmux} %i
techmap -map $clkmux_map w:clk_p %ci3 {t:$bmux} %i
select -assert-count 0 w:clk_p %ci3 {t:$bmux} %i
select -assert-count 1 w:clk_p %ci3 t:sky130_fd_sc_hd__mux4_2 %i
