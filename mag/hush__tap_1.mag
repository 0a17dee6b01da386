magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 361 192 852
<< mvpsubdiff >>
rect 27 17 165 25
rect 27 -17 79 17
rect 113 -17 165 17
rect 27 -25 165 -17
<< mvnsubdiff >>
rect 66 689 126 713
rect 66 655 79 689
rect 113 655 126 689
rect 66 631 126 655
<< mvpsubdiffcont >>
rect 79 -17 113 17
<< mvnsubdiffcont >>
rect 79 655 113 689
<< locali >>
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 192 831
rect 79 689 113 797
rect 79 639 113 655
rect 0 -17 31 17
rect 65 -17 79 17
rect 113 -17 127 17
rect 161 -17 192 17
<< viali >>
rect 31 797 65 831
rect 127 797 161 831
rect 31 -17 65 17
rect 127 -17 161 17
<< metal1 >>
rect 0 831 192 862
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 192 831
rect 0 766 192 797
rect 0 17 192 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 192 17
rect 0 -48 192 -17
<< labels >>
flabel metal1 0 -48 192 48 0 FreeSans 160 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal1 0 766 192 862 0 FreeSans 160 0 0 0 VPWR
port 1 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 192 814
string LEFclass CORE
string LEFsite hushsite
string LEFsymmetry X Y
string MASKHINTS_HVI 0 -62 192 852
string MASKHINTS_HVNTM 0 70 192 312
string MASKHINTS_NSDM 0 50 192 361 0 606 192 738
string MASKHINTS_PSDM 0 -50 192 50 0 361 192 606 0 738 192 814
<< end >>
