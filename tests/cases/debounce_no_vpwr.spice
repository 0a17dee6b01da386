* a block whose extraction lost the VPWR label, so the subcircuit has no VPWR port
.subckt debounce make_n[0] make_n[1] break_n[0] break_n[1] enable level[0] level[1] VGND
R1 level[0] VGND 1meg
.ends
