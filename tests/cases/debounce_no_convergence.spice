* a block with a node that only a current source and a capacitor reach, so no operating point exists
.subckt debounce make_n[0] make_n[1] break_n[0] break_n[1] enable level[0] level[1] VGND VPWR
R1 level[0] VGND 1meg
I1 VPWR stranded 1u
C1 stranded VGND 1p
.ends
