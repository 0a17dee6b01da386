* Written by .venv-hdl21/bin/python -m hush.netlist from hush/circuits.py and cells/sizes.toml.

.subckt hush__schmitt_inv_1 VPWR VGND VPB VNB A Y
XM5 sz A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=1.03 nf=1 m=1
XM4 Y A sz VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5 nf=1 m=1
XM6 VPWR Y sz VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1.13 nf=1 m=1
XM1 sy A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.07 l=0.8 nf=1 m=1
XM2 Y A sy VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.07 l=0.5 nf=1 m=1
XM3 VGND Y sy VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.95 l=0.8 nf=1 m=1
.ends
