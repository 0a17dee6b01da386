* Written by .venv-hdl21/bin/python -m hush.netlist from hush/circuits.py and cells/sizes.toml.

.subckt hush__inv_1 VPWR VGND VPB VNB A Y
XMN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.98 nf=1 m=1
XMP Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.98 nf=1 m=1
.ends
