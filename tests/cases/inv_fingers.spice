* Inverter with a two-finger pull-down, in the form that vlsirtools writes.

.SUBCKT hush__inv_1
+ VPWR VGND VPB VNB A Y 
* No parameters

xMN
+ Y A VGND VNB 
+ sky130_fd_pr__nfet_g5v0d10v5
+ w='1.5' l='0.5' nf='2' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xMP
+ Y A VPWR VPB 
+ sky130_fd_pr__pfet_g5v0d10v5
+ w='1.50' l='1' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

.ENDS
