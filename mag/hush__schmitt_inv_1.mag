magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 361 960 852
<< pwell >>
rect 0 0 960 17
<< mvnmos >>
rect 94 107 300 217
rect 365 107 465 217
rect 639 107 865 275
<< mvpmos >>
rect 117 569 277 759
rect 365 545 465 759
rect 672 545 832 759
<< mvndiff >>
rect 582 242 639 275
rect 37 179 94 217
rect 37 145 49 179
rect 83 145 94 179
rect 37 107 94 145
rect 300 179 365 217
rect 300 145 316 179
rect 350 145 365 179
rect 300 107 365 145
rect 465 179 522 217
rect 465 145 476 179
rect 510 145 522 179
rect 465 107 522 145
rect 582 208 594 242
rect 628 208 639 242
rect 582 174 639 208
rect 582 140 594 174
rect 628 140 639 174
rect 582 107 639 140
rect 865 242 922 275
rect 865 208 876 242
rect 910 208 922 242
rect 865 174 922 208
rect 865 140 876 174
rect 910 140 922 174
rect 865 107 922 140
<< mvpdiff >>
rect 37 715 117 759
rect 37 681 49 715
rect 83 681 117 715
rect 37 647 117 681
rect 37 613 49 647
rect 83 613 117 647
rect 37 569 117 613
rect 277 715 365 759
rect 277 681 316 715
rect 350 681 365 715
rect 277 647 365 681
rect 277 613 316 647
rect 350 613 365 647
rect 277 569 365 613
rect 315 545 365 569
rect 465 737 522 759
rect 465 703 476 737
rect 510 703 522 737
rect 465 669 522 703
rect 465 635 476 669
rect 510 635 522 669
rect 465 601 522 635
rect 465 567 476 601
rect 510 567 522 601
rect 465 545 522 567
rect 582 737 672 759
rect 582 703 594 737
rect 628 703 672 737
rect 582 669 672 703
rect 582 635 594 669
rect 628 635 672 669
rect 582 601 672 635
rect 582 567 594 601
rect 628 567 672 601
rect 582 545 672 567
rect 832 737 922 759
rect 832 703 876 737
rect 910 703 922 737
rect 832 669 922 703
rect 832 635 876 669
rect 910 635 922 669
rect 832 601 922 635
rect 832 567 876 601
rect 910 567 922 601
rect 832 545 922 567
<< mvndiffc >>
rect 49 145 83 179
rect 316 145 350 179
rect 476 145 510 179
rect 594 208 628 242
rect 594 140 628 174
rect 876 208 910 242
rect 876 140 910 174
<< mvpdiffc >>
rect 49 681 83 715
rect 49 613 83 647
rect 316 681 350 715
rect 316 613 350 647
rect 476 703 510 737
rect 476 635 510 669
rect 476 567 510 601
rect 594 703 628 737
rect 594 635 628 669
rect 594 567 628 601
rect 876 703 910 737
rect 876 635 910 669
rect 876 567 910 601
<< poly >>
rect 117 759 277 785
rect 365 759 465 785
rect 672 759 832 785
rect 117 498 277 569
rect 117 464 180 498
rect 214 464 277 498
rect 117 448 277 464
rect 94 350 300 366
rect 94 316 180 350
rect 214 316 300 350
rect 94 217 300 316
rect 365 350 465 545
rect 672 498 832 545
rect 672 464 735 498
rect 769 464 832 498
rect 672 448 832 464
rect 365 316 398 350
rect 432 316 465 350
rect 365 217 465 316
rect 639 350 865 366
rect 639 316 735 350
rect 769 316 865 350
rect 639 275 865 316
rect 94 81 300 107
rect 365 81 465 107
rect 639 81 865 107
<< polycont >>
rect 180 464 214 498
rect 180 316 214 350
rect 735 464 769 498
rect 398 316 432 350
rect 735 316 769 350
<< locali >>
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 607 831
rect 641 797 703 831
rect 737 797 799 831
rect 833 797 895 831
rect 929 797 960 831
rect 476 737 545 753
rect 49 715 83 731
rect 49 647 83 681
rect 49 179 83 613
rect 316 715 350 731
rect 316 597 350 613
rect 510 703 545 737
rect 476 669 545 703
rect 510 635 545 669
rect 476 601 545 635
rect 510 567 545 601
rect 180 498 214 514
rect 476 498 545 567
rect 594 737 628 753
rect 594 669 628 703
rect 594 601 628 635
rect 594 551 628 567
rect 876 737 910 797
rect 876 669 910 703
rect 876 601 910 635
rect 214 464 545 498
rect 180 448 214 464
rect 180 350 214 366
rect 319 350 353 424
rect 398 350 432 366
rect 214 316 398 350
rect 180 300 214 316
rect 319 242 353 316
rect 398 300 432 316
rect 476 350 545 464
rect 735 498 769 514
rect 735 448 769 464
rect 735 350 769 366
rect 476 316 735 350
rect 49 17 83 145
rect 316 179 350 195
rect 316 129 350 145
rect 476 179 545 316
rect 735 300 769 316
rect 510 145 545 179
rect 476 129 545 145
rect 594 242 628 258
rect 594 124 628 140
rect 876 242 910 567
rect 876 174 910 208
rect 876 124 910 140
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 960 17
<< viali >>
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 415 797 449 831
rect 511 797 545 831
rect 607 797 641 831
rect 703 797 737 831
rect 799 797 833 831
rect 895 797 929 831
rect 316 647 350 681
rect 594 635 628 669
rect 398 316 432 350
rect 735 464 769 498
rect 316 145 350 179
rect 594 174 628 208
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
rect 799 -17 833 17
rect 895 -17 929 17
<< metal1 >>
rect 0 831 960 862
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 607 831
rect 641 797 703 831
rect 737 797 799 831
rect 833 797 895 831
rect 929 797 960 831
rect 0 766 960 797
rect 310 726 356 732
rect 588 726 634 732
rect 304 681 640 726
rect 304 680 316 681
rect 310 647 316 680
rect 350 680 640 681
rect 350 647 356 680
rect 310 635 356 647
rect 588 669 634 680
rect 588 635 594 669
rect 628 635 634 669
rect 588 623 634 635
rect 392 504 438 510
rect 386 498 781 504
rect 386 464 735 498
rect 769 464 781 498
rect 386 458 781 464
rect 392 350 438 458
rect 392 316 398 350
rect 432 316 438 350
rect 392 304 438 316
rect 588 208 634 220
rect 310 179 356 191
rect 310 145 316 179
rect 350 145 356 179
rect 310 134 356 145
rect 588 174 594 208
rect 628 174 634 208
rect 588 134 634 174
rect 304 88 640 134
rect 310 82 356 88
rect 588 82 634 88
rect 0 17 960 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 960 17
rect 0 -48 960 -17
<< labels >>
flabel locali 319 242 353 424 0 FreeSans 160 0 0 0 A
port 5 nsew signal input
flabel locali 511 129 545 753 0 FreeSans 160 0 0 0 Y
port 6 nsew signal output
flabel metal1 0 -48 960 48 0 FreeSans 160 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal1 0 766 960 862 0 FreeSans 160 0 0 0 VPWR
port 1 nsew power bidirectional
flabel nwell 0 361 960 814 0 FreeSans 160 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 0 0 960 17 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 960 814
string LEFclass CORE
string LEFsite hushsite
string LEFsymmetry X Y
string MASKHINTS_HVI 0 -62 960 852
string MASKHINTS_HVNTM 0 70 960 312
string MASKHINTS_NSDM 0 50 960 361
string MASKHINTS_PSDM 0 361 960 814
<< end >>
