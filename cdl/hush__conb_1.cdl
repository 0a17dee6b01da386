* Written by .venv-hdl21/bin/python -m hush.netlist from hush/circuits.py and cells/sizes.toml.

.subckt hush__conb_1 VPWR VGND VPB VNB HI LO
XMD tie tie VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 m=1
XMH HI tie VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 m=1
XML LO HI VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 m=1
.ends
