magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 361 288 852
<< pwell >>
rect 0 0 288 17
<< mvnmos >>
rect 94 107 194 257
<< mvpmos >>
rect 94 459 194 759
<< mvndiff >>
rect 37 233 94 257
rect 37 199 49 233
rect 83 199 94 233
rect 37 165 94 199
rect 37 131 49 165
rect 83 131 94 165
rect 37 107 94 131
rect 194 233 251 257
rect 194 199 205 233
rect 239 199 251 233
rect 194 165 251 199
rect 194 131 205 165
rect 239 131 251 165
rect 194 107 251 131
<< mvpdiff >>
rect 37 728 94 759
rect 37 694 49 728
rect 83 694 94 728
rect 37 660 94 694
rect 37 626 49 660
rect 83 626 94 660
rect 37 592 94 626
rect 37 558 49 592
rect 83 558 94 592
rect 37 524 94 558
rect 37 490 49 524
rect 83 490 94 524
rect 37 459 94 490
rect 194 728 251 759
rect 194 694 205 728
rect 239 694 251 728
rect 194 660 251 694
rect 194 626 205 660
rect 239 626 251 660
rect 194 592 251 626
rect 194 558 205 592
rect 239 558 251 592
rect 194 524 251 558
rect 194 490 205 524
rect 239 490 251 524
rect 194 459 251 490
<< mvndiffc >>
rect 49 199 83 233
rect 49 131 83 165
rect 205 199 239 233
rect 205 131 239 165
<< mvpdiffc >>
rect 49 694 83 728
rect 49 626 83 660
rect 49 558 83 592
rect 49 490 83 524
rect 205 694 239 728
rect 205 626 239 660
rect 205 558 239 592
rect 205 490 239 524
<< poly >>
rect 94 759 194 785
rect 94 350 194 459
rect 94 316 127 350
rect 161 316 194 350
rect 94 257 194 316
rect 94 81 194 107
<< polycont >>
rect 127 316 161 350
<< locali >>
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 288 831
rect 49 728 83 797
rect 49 660 83 694
rect 49 592 83 626
rect 49 524 83 558
rect 49 474 83 490
rect 205 728 257 744
rect 239 694 257 728
rect 205 660 257 694
rect 239 626 257 660
rect 205 592 257 626
rect 239 558 257 592
rect 205 524 257 558
rect 239 490 257 524
rect 127 350 161 424
rect 49 233 83 249
rect 127 242 161 316
rect 49 165 83 199
rect 49 17 83 131
rect 205 233 257 490
rect 239 199 257 233
rect 205 165 257 199
rect 239 131 257 165
rect 205 115 257 131
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 288 17
<< viali >>
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
<< metal1 >>
rect 0 831 288 862
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 288 831
rect 0 766 288 797
rect 0 17 288 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 288 17
rect 0 -48 288 -17
<< labels >>
flabel locali 127 242 161 424 0 FreeSans 160 0 0 0 A
port 5 nsew signal input
flabel locali 223 115 257 744 0 FreeSans 160 0 0 0 Y
port 6 nsew signal output
flabel metal1 0 -48 288 48 0 FreeSans 160 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal1 0 766 288 862 0 FreeSans 160 0 0 0 VPWR
port 1 nsew power bidirectional
flabel nwell 0 361 288 814 0 FreeSans 160 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 0 0 288 17 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 288 814
string LEFclass CORE
string LEFsite hushsite
string LEFsymmetry X Y
string MASKHINTS_HVI 0 -62 288 852
string MASKHINTS_HVNTM 0 70 288 312
string MASKHINTS_NSDM 0 50 288 361
string MASKHINTS_PSDM 0 361 288 814
<< end >>
