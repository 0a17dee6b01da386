* Written by .venv-hdl21/bin/python -m hush.netlist from hush/circuits.py and cells/sizes.toml.

.subckt hush__buf_2 VPWR VGND VPB VNB A X
XMN1 mid A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.605 nf=1 m=1
XMP1 mid A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.605 nf=1 m=1
XMN2 X mid VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.845 nf=2 m=1
XMP2 X mid VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.845 nf=2 m=1
.ends
