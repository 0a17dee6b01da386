magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 361 480 852
<< pwell >>
rect 0 0 480 17
<< mvnmos >>
rect 111 107 211 191
rect 268 107 368 191
<< mvpmos >>
rect 268 675 368 759
<< mvndiff >>
rect 54 166 111 191
rect 54 132 66 166
rect 100 132 111 166
rect 54 107 111 132
rect 211 166 268 191
rect 211 132 223 166
rect 257 132 268 166
rect 211 107 268 132
rect 368 166 425 191
rect 368 132 379 166
rect 413 132 425 166
rect 368 107 425 132
<< mvpdiff >>
rect 211 734 268 759
rect 211 700 223 734
rect 257 700 268 734
rect 211 675 268 700
rect 368 734 425 759
rect 368 700 379 734
rect 413 700 425 734
rect 368 675 425 700
<< mvndiffc >>
rect 66 132 100 166
rect 223 132 257 166
rect 379 132 413 166
<< mvpdiffc >>
rect 223 700 257 734
rect 379 700 413 734
<< poly >>
rect 268 759 368 785
rect 111 276 211 292
rect 111 242 144 276
rect 178 242 211 276
rect 111 191 211 242
rect 268 276 368 675
rect 268 242 301 276
rect 335 242 368 276
rect 268 191 368 242
rect 111 81 211 107
rect 268 81 368 107
<< polycont >>
rect 144 242 178 276
rect 301 242 335 276
<< locali >>
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 480 831
rect 223 734 257 750
rect 144 276 178 292
rect 223 276 257 700
rect 379 734 413 797
rect 379 684 413 700
rect 178 242 257 276
rect 301 276 335 292
rect 335 242 413 276
rect 144 226 178 242
rect 301 226 335 242
rect 31 166 100 202
rect 31 132 66 166
rect 31 116 100 132
rect 223 166 257 182
rect 223 17 257 132
rect 379 166 413 242
rect 379 116 413 132
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 480 17
<< viali >>
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 415 797 449 831
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
<< metal1 >>
rect 0 831 480 862
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 480 831
rect 0 766 480 797
rect 0 17 480 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 480 17
rect 0 -48 480 -17
<< labels >>
flabel locali 223 242 257 750 0 FreeSans 160 0 0 0 HI
port 5 nsew signal output
flabel locali 31 116 65 202 0 FreeSans 160 0 0 0 LO
port 6 nsew signal output
flabel metal1 0 -48 480 48 0 FreeSans 160 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal1 0 766 480 862 0 FreeSans 160 0 0 0 VPWR
port 1 nsew power bidirectional
flabel nwell 0 361 480 814 0 FreeSans 160 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 0 0 480 17 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 480 814
string LEFclass CORE
string LEFsite hushsite
string LEFsymmetry X Y
string MASKHINTS_HVI 0 -62 480 852
string MASKHINTS_HVNTM 0 70 480 312
string MASKHINTS_NSDM 0 50 480 361
string MASKHINTS_PSDM 0 361 480 814
<< end >>
