magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 361 96 852
<< pwell >>
rect 0 0 96 17
<< locali >>
rect 0 797 31 831
rect 65 797 96 831
rect 0 -17 31 17
rect 65 -17 96 17
<< viali >>
rect 31 797 65 831
rect 31 -17 65 17
<< metal1 >>
rect 0 831 96 862
rect 0 797 31 831
rect 65 797 96 831
rect 0 766 96 797
rect 0 17 96 48
rect 0 -17 31 17
rect 65 -17 96 17
rect 0 -48 96 -17
<< labels >>
flabel metal1 0 -48 96 48 0 FreeSans 160 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal1 0 766 96 862 0 FreeSans 160 0 0 0 VPWR
port 1 nsew power bidirectional
flabel nwell 0 361 96 814 0 FreeSans 160 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 0 0 96 17 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 96 814
string LEFclass CORE
string LEFsite hushsite
string LEFsymmetry X Y
string MASKHINTS_HVI 0 -62 96 852
string MASKHINTS_HVNTM 0 70 96 312
string MASKHINTS_NSDM 0 50 96 361
string MASKHINTS_PSDM 0 361 96 814
<< end >>
