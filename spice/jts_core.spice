* jts_core: the drawn core, header and ring. The level shifter and switch are not part of it.
.subckt jts_core VDDSW VSS HOLD VREG OUTP OUTN
xhdr VDDSW VREG VSS jts_header
xring VREG VSS HOLD OUTP OUTN jts_ring
.ends jts_core
