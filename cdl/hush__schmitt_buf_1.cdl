* Written by .venv-hdl21/bin/python -m hush.netlist from hush/circuits.py and cells/sizes.toml.

.subckt hush__schmitt_buf_1 VPWR VGND VPB VNB A X
XM5 sz A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.6 nf=1 m=1
XM4 sx A sz VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5 nf=1 m=1
XM6 VPWR sx sz VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.75 nf=1 m=1
XM1 sy A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.07 l=0.6 nf=1 m=1
XM2 sx A sy VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.64 l=0.5 nf=1 m=1
XM3 VGND sx sy VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.64 l=0.75 nf=1 m=1
XMN7 X sx VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.8 nf=1 m=1
XMP7 X sx VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.66 l=0.8 nf=1 m=1
.ends
