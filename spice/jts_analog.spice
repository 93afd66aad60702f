* jts_analog: the macro's analog part: power switch, core (header + ring), level shifter.
* Decks include this file and the leaves' files come from signoff's cell list.
.subckt jts_analog VDD VSS EN HOLD OSC
xsw VDD EN VDDSW VSS jts_pswitch
xcore VDDSW VSS HOLD VREG OUTP OUTN jts_core
xls VREG VDD VSS EN OUTP OUTN OSC jts_lshift
.ends jts_analog
