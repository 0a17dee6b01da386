magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 361 384 852
<< pwell >>
rect 0 0 384 17
<< mvnmos >>
rect 94 107 290 257
<< mvpmos >>
rect 94 459 290 759
<< mvndiff >>
rect 37 233 94 257
rect 37 199 49 233
rect 83 199 94 233
rect 37 165 94 199
rect 37 131 49 165
rect 83 131 94 165
rect 37 107 94 131
rect 290 233 347 257
rect 290 199 301 233
rect 335 199 347 233
rect 290 165 347 199
rect 290 131 301 165
rect 335 131 347 165
rect 290 107 347 131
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
rect 290 728 347 759
rect 290 694 301 728
rect 335 694 347 728
rect 290 660 347 694
rect 290 626 301 660
rect 335 626 347 660
rect 290 592 347 626
rect 290 558 301 592
rect 335 558 347 592
rect 290 524 347 558
rect 290 490 301 524
rect 335 490 347 524
rect 290 459 347 490
<< mvndiffc >>
rect 49 199 83 233
rect 49 131 83 165
rect 301 199 335 233
rect 301 131 335 165
<< mvpdiffc >>
rect 49 694 83 728
rect 49 626 83 660
rect 49 558 83 592
rect 49 490 83 524
rect 301 694 335 728
rect 301 626 335 660
rect 301 558 335 592
rect 301 490 335 524
<< poly >>
rect 94 759 290 785
rect 94 350 290 459
rect 94 316 175 350
rect 209 316 290 350
rect 94 257 290 316
rect 94 81 290 107
<< polycont >>
rect 175 316 209 350
<< locali >>
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 384 831
rect 49 728 83 797
rect 49 660 83 694
rect 49 592 83 626
rect 49 524 83 558
rect 49 474 83 490
rect 301 728 353 744
rect 335 694 353 728
rect 301 660 353 694
rect 335 626 353 660
rect 301 592 353 626
rect 335 558 353 592
rect 301 524 353 558
rect 335 490 353 524
rect 127 350 209 366
rect 127 316 175 350
rect 49 233 83 249
rect 127 242 209 316
rect 49 165 83 199
rect 49 17 83 131
rect 301 233 353 490
rect 335 199 353 233
rect 301 165 353 199
rect 335 131 353 165
rect 301 115 353 131
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 384 17
<< viali >>
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
<< metal1 >>
rect 0 831 384 862
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 384 831
rect 0 766 384 797
rect 0 17 384 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 384 17
rect 0 -48 384 -17
<< labels >>
flabel locali 127 242 161 366 0 FreeSans 160 0 0 0 A
port 5 nsew signal input
flabel locali 319 115 353 744 0 FreeSans 160 0 0 0 Y
port 6 nsew signal output
flabel metal1 0 -48 384 48 0 FreeSans 160 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal1 0 766 384 862 0 FreeSans 160 0 0 0 VPWR
port 1 nsew power bidirectional
flabel nwell 0 361 384 814 0 FreeSans 160 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 0 0 384 17 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 384 814
string LEFclass CORE
string LEFsite hushsite
string LEFsymmetry X Y
string MASKHINTS_HVI 0 -62 384 852
string MASKHINTS_HVNTM 0 70 384 312
string MASKHINTS_NSDM 0 50 384 361
string MASKHINTS_PSDM 0 361 384 814
<< end >>
