magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 361 768 852
<< pwell >>
rect 0 0 768 17
<< mvnmos >>
rect 94 107 215 191
rect 280 107 449 257
rect 505 107 674 257
<< mvpmos >>
rect 94 591 215 759
rect 280 459 449 759
rect 505 459 674 759
<< mvndiff >>
rect 230 191 280 257
rect 37 166 94 191
rect 37 132 49 166
rect 83 132 94 166
rect 37 107 94 132
rect 215 166 280 191
rect 215 132 230 166
rect 264 132 280 166
rect 215 107 280 132
rect 449 233 505 257
rect 449 199 460 233
rect 494 199 505 233
rect 449 165 505 199
rect 449 131 460 165
rect 494 131 505 165
rect 449 107 505 131
rect 674 233 731 257
rect 674 199 685 233
rect 719 199 731 233
rect 674 165 731 199
rect 674 131 685 165
rect 719 131 731 165
rect 674 107 731 131
<< mvpdiff >>
rect 37 726 94 759
rect 37 692 49 726
rect 83 692 94 726
rect 37 658 94 692
rect 37 624 49 658
rect 83 624 94 658
rect 37 591 94 624
rect 215 726 280 759
rect 215 692 230 726
rect 264 692 280 726
rect 215 658 280 692
rect 215 624 230 658
rect 264 624 280 658
rect 215 591 280 624
rect 230 459 280 591
rect 449 728 505 759
rect 449 694 460 728
rect 494 694 505 728
rect 449 660 505 694
rect 449 626 460 660
rect 494 626 505 660
rect 449 592 505 626
rect 449 558 460 592
rect 494 558 505 592
rect 449 524 505 558
rect 449 490 460 524
rect 494 490 505 524
rect 449 459 505 490
rect 674 728 731 759
rect 674 694 685 728
rect 719 694 731 728
rect 674 660 731 694
rect 674 626 685 660
rect 719 626 731 660
rect 674 592 731 626
rect 674 558 685 592
rect 719 558 731 592
rect 674 524 731 558
rect 674 490 685 524
rect 719 490 731 524
rect 674 459 731 490
<< mvndiffc >>
rect 49 132 83 166
rect 230 132 264 166
rect 460 199 494 233
rect 460 131 494 165
rect 685 199 719 233
rect 685 131 719 165
<< mvpdiffc >>
rect 49 692 83 726
rect 49 624 83 658
rect 230 692 264 726
rect 230 624 264 658
rect 460 694 494 728
rect 460 626 494 660
rect 460 558 494 592
rect 460 490 494 524
rect 685 694 719 728
rect 685 626 719 660
rect 685 558 719 592
rect 685 490 719 524
<< poly >>
rect 94 759 215 785
rect 280 759 449 785
rect 505 759 674 785
rect 94 350 215 591
rect 94 316 137 350
rect 171 316 215 350
rect 94 191 215 316
rect 280 350 449 459
rect 280 316 347 350
rect 381 316 449 350
rect 280 257 449 316
rect 505 350 674 459
rect 505 316 572 350
rect 606 316 674 350
rect 505 257 674 316
rect 94 81 215 107
rect 280 81 449 107
rect 505 81 674 107
<< polycont >>
rect 137 316 171 350
rect 347 316 381 350
rect 572 316 606 350
<< locali >>
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 607 831
rect 641 797 703 831
rect 737 797 768 831
rect 49 726 83 742
rect 49 658 83 692
rect 49 166 83 624
rect 230 726 264 797
rect 230 658 264 692
rect 230 608 264 624
rect 415 728 494 744
rect 415 694 460 728
rect 415 660 494 694
rect 415 626 460 660
rect 415 592 494 626
rect 415 558 460 592
rect 415 524 494 558
rect 127 366 161 498
rect 415 490 460 524
rect 415 464 494 490
rect 685 728 719 797
rect 685 660 719 694
rect 685 592 719 626
rect 685 524 719 558
rect 685 474 719 490
rect 127 350 171 366
rect 127 316 137 350
rect 127 300 171 316
rect 347 350 381 366
rect 347 300 381 316
rect 127 242 161 300
rect 460 233 494 464
rect 572 350 606 366
rect 572 300 606 316
rect 49 116 83 132
rect 230 166 264 182
rect 230 17 264 132
rect 460 165 494 199
rect 460 115 494 131
rect 685 233 719 249
rect 685 165 719 199
rect 685 17 719 131
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 768 17
<< viali >>
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 415 797 449 831
rect 511 797 545 831
rect 607 797 641 831
rect 703 797 737 831
rect 347 316 381 350
rect 572 316 606 350
rect 49 132 83 166
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
<< metal1 >>
rect 0 831 768 862
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 607 831
rect 641 797 703 831
rect 737 797 768 831
rect 0 766 768 797
rect 43 356 89 362
rect 37 350 618 356
rect 37 316 347 350
rect 381 316 572 350
rect 606 316 618 350
rect 37 310 618 316
rect 43 166 89 310
rect 43 132 49 166
rect 83 132 89 166
rect 43 120 89 132
rect 0 17 768 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 768 17
rect 0 -48 768 -17
<< labels >>
flabel locali 127 242 161 498 0 FreeSans 160 0 0 0 A
port 5 nsew signal input
flabel locali 415 464 449 744 0 FreeSans 160 0 0 0 X
port 6 nsew signal output
flabel metal1 0 -48 768 48 0 FreeSans 160 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal1 0 766 768 862 0 FreeSans 160 0 0 0 VPWR
port 1 nsew power bidirectional
flabel nwell 0 361 768 814 0 FreeSans 160 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 0 0 768 17 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 768 814
string LEFclass CORE
string LEFsite hushsite
string LEFsymmetry X Y
string MASKHINTS_HVI 0 -62 768 852
string MASKHINTS_HVNTM 0 70 768 312
string MASKHINTS_NSDM 0 50 768 361
string MASKHINTS_PSDM 0 361 768 814
<< end >>
