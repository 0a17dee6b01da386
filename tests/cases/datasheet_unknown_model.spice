* inv_1 whose nfet names a model that the kit does not have, so ngspice stops
.subckt hush__inv_1 VPWR VGND VPB VNB A Y
XMN Y A VGND VNB sky130_fd_pr__nfet_nokit w=0.75 l=0.5
XMP Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
