magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 361 1632 852
<< pwell >>
rect 0 0 1632 17
<< mvnmos >>
rect 135 107 341 217
rect 397 107 603 217
rect 668 107 768 217
rect 824 107 924 217
rect 989 107 1215 275
rect 1271 107 1497 275
<< mvpmos >>
rect 158 569 318 759
rect 420 569 580 759
rect 668 545 768 759
rect 824 545 924 759
rect 1022 545 1182 759
rect 1304 545 1464 759
<< mvndiff >>
rect 939 217 989 275
rect 78 179 135 217
rect 78 145 90 179
rect 124 145 135 179
rect 78 107 135 145
rect 341 179 397 217
rect 341 145 352 179
rect 386 145 397 179
rect 341 107 397 145
rect 603 179 668 217
rect 603 145 618 179
rect 652 145 668 179
rect 603 107 668 145
rect 768 179 824 217
rect 768 145 779 179
rect 813 145 824 179
rect 768 107 824 145
rect 924 179 989 217
rect 924 145 940 179
rect 974 145 989 179
rect 924 107 989 145
rect 1215 242 1271 275
rect 1215 208 1226 242
rect 1260 208 1271 242
rect 1215 174 1271 208
rect 1215 140 1226 174
rect 1260 140 1271 174
rect 1215 107 1271 140
rect 1497 242 1554 275
rect 1497 208 1508 242
rect 1542 208 1554 242
rect 1497 174 1554 208
rect 1497 140 1508 174
rect 1542 140 1554 174
rect 1497 107 1554 140
<< mvpdiff >>
rect 78 715 158 759
rect 78 681 90 715
rect 124 681 158 715
rect 78 647 158 681
rect 78 613 90 647
rect 124 613 158 647
rect 78 569 158 613
rect 318 715 420 759
rect 318 681 352 715
rect 386 681 420 715
rect 318 647 420 681
rect 318 613 352 647
rect 386 613 420 647
rect 318 569 420 613
rect 580 715 668 759
rect 580 681 618 715
rect 652 681 668 715
rect 580 647 668 681
rect 580 613 618 647
rect 652 613 668 647
rect 580 569 668 613
rect 618 545 668 569
rect 768 737 824 759
rect 768 703 779 737
rect 813 703 824 737
rect 768 669 824 703
rect 768 635 779 669
rect 813 635 824 669
rect 768 601 824 635
rect 768 567 779 601
rect 813 567 824 601
rect 768 545 824 567
rect 924 737 1022 759
rect 924 703 940 737
rect 974 703 1022 737
rect 924 669 1022 703
rect 924 635 940 669
rect 974 635 1022 669
rect 924 601 1022 635
rect 924 567 940 601
rect 974 567 1022 601
rect 924 545 1022 567
rect 1182 737 1304 759
rect 1182 703 1226 737
rect 1260 703 1304 737
rect 1182 669 1304 703
rect 1182 635 1226 669
rect 1260 635 1304 669
rect 1182 601 1304 635
rect 1182 567 1226 601
rect 1260 567 1304 601
rect 1182 545 1304 567
rect 1464 737 1554 759
rect 1464 703 1508 737
rect 1542 703 1554 737
rect 1464 669 1554 703
rect 1464 635 1508 669
rect 1542 635 1554 669
rect 1464 601 1554 635
rect 1464 567 1508 601
rect 1542 567 1554 601
rect 1464 545 1554 567
<< mvndiffc >>
rect 90 145 124 179
rect 352 145 386 179
rect 618 145 652 179
rect 779 145 813 179
rect 940 145 974 179
rect 1226 208 1260 242
rect 1226 140 1260 174
rect 1508 208 1542 242
rect 1508 140 1542 174
<< mvpdiffc >>
rect 90 681 124 715
rect 90 613 124 647
rect 352 681 386 715
rect 352 613 386 647
rect 618 681 652 715
rect 618 613 652 647
rect 779 703 813 737
rect 779 635 813 669
rect 779 567 813 601
rect 940 703 974 737
rect 940 635 974 669
rect 940 567 974 601
rect 1226 703 1260 737
rect 1226 635 1260 669
rect 1226 567 1260 601
rect 1508 703 1542 737
rect 1508 635 1542 669
rect 1508 567 1542 601
<< poly >>
rect 158 759 318 785
rect 420 759 580 785
rect 668 759 768 785
rect 824 759 924 785
rect 1022 759 1182 785
rect 1304 759 1464 785
rect 158 498 318 569
rect 158 464 221 498
rect 255 464 318 498
rect 158 448 318 464
rect 420 498 580 569
rect 420 464 483 498
rect 517 464 580 498
rect 420 448 580 464
rect 135 350 341 366
rect 135 316 221 350
rect 255 316 341 350
rect 135 217 341 316
rect 397 350 603 366
rect 397 316 483 350
rect 517 316 603 350
rect 397 217 603 316
rect 668 350 768 545
rect 668 316 701 350
rect 735 316 768 350
rect 668 217 768 316
rect 824 498 924 545
rect 824 464 857 498
rect 891 464 924 498
rect 824 217 924 464
rect 1022 498 1182 545
rect 1022 464 1085 498
rect 1119 464 1182 498
rect 1022 448 1182 464
rect 1304 498 1464 545
rect 1304 464 1367 498
rect 1401 464 1464 498
rect 1304 448 1464 464
rect 989 350 1215 366
rect 989 316 1085 350
rect 1119 316 1215 350
rect 989 275 1215 316
rect 1271 350 1497 366
rect 1271 316 1367 350
rect 1401 316 1497 350
rect 1271 275 1497 316
rect 135 81 341 107
rect 397 81 603 107
rect 668 81 768 107
rect 824 81 924 107
rect 989 81 1215 107
rect 1271 81 1497 107
<< polycont >>
rect 221 464 255 498
rect 483 464 517 498
rect 221 316 255 350
rect 483 316 517 350
rect 701 316 735 350
rect 857 464 891 498
rect 1085 464 1119 498
rect 1367 464 1401 498
rect 1085 316 1119 350
rect 1367 316 1401 350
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
rect 929 797 991 831
rect 1025 797 1087 831
rect 1121 797 1183 831
rect 1217 797 1279 831
rect 1313 797 1375 831
rect 1409 797 1471 831
rect 1505 797 1567 831
rect 1601 797 1632 831
rect 779 737 833 753
rect 90 715 124 731
rect 90 597 124 613
rect 352 715 386 731
rect 352 647 386 681
rect 221 498 255 514
rect 221 448 255 464
rect 221 350 255 366
rect 221 300 255 316
rect 90 179 124 195
rect 90 129 124 145
rect 352 179 386 613
rect 618 715 652 731
rect 618 597 652 613
rect 813 703 833 737
rect 779 669 833 703
rect 813 635 833 669
rect 779 601 833 635
rect 813 567 833 601
rect 779 551 833 567
rect 940 737 974 753
rect 940 669 974 703
rect 940 601 974 635
rect 940 551 974 567
rect 1226 737 1260 797
rect 1226 669 1260 703
rect 1226 601 1260 635
rect 483 498 517 514
rect 779 498 813 551
rect 517 464 813 498
rect 483 448 517 464
rect 483 350 517 366
rect 701 350 735 366
rect 517 316 701 350
rect 483 300 517 316
rect 701 300 735 316
rect 779 350 813 464
rect 857 498 929 514
rect 1085 498 1119 514
rect 891 464 1085 498
rect 857 390 929 464
rect 1085 448 1119 464
rect 1085 350 1119 366
rect 779 316 1085 350
rect 352 17 386 145
rect 618 179 652 195
rect 618 129 652 145
rect 779 179 813 316
rect 1085 300 1119 316
rect 1226 242 1260 567
rect 1508 737 1542 753
rect 1508 669 1542 703
rect 1508 601 1542 635
rect 1508 551 1542 567
rect 1367 498 1401 514
rect 1367 448 1401 464
rect 1367 350 1401 366
rect 1367 300 1401 316
rect 779 129 813 145
rect 940 179 974 195
rect 940 129 974 145
rect 1226 174 1260 208
rect 1226 124 1260 140
rect 1508 242 1542 258
rect 1508 124 1542 140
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
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1183 17
rect 1217 -17 1279 17
rect 1313 -17 1375 17
rect 1409 -17 1471 17
rect 1505 -17 1567 17
rect 1601 -17 1632 17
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
rect 991 797 1025 831
rect 1087 797 1121 831
rect 1183 797 1217 831
rect 1279 797 1313 831
rect 1375 797 1409 831
rect 1471 797 1505 831
rect 1567 797 1601 831
rect 90 647 124 681
rect 221 464 255 498
rect 221 316 255 350
rect 90 145 124 179
rect 618 647 652 681
rect 940 635 974 669
rect 483 464 517 498
rect 483 316 517 350
rect 701 316 735 350
rect 857 464 891 498
rect 1085 464 1119 498
rect 1085 316 1119 350
rect 618 145 652 179
rect 1508 635 1542 669
rect 1367 464 1401 498
rect 1367 316 1401 350
rect 940 145 974 179
rect 1508 174 1542 208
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
rect 991 -17 1025 17
rect 1087 -17 1121 17
rect 1183 -17 1217 17
rect 1279 -17 1313 17
rect 1375 -17 1409 17
rect 1471 -17 1505 17
rect 1567 -17 1601 17
<< metal1 >>
rect 0 831 1632 862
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
rect 929 797 991 831
rect 1025 797 1087 831
rect 1121 797 1183 831
rect 1217 797 1279 831
rect 1313 797 1375 831
rect 1409 797 1471 831
rect 1505 797 1567 831
rect 1601 797 1632 831
rect 0 766 1632 797
rect 84 726 130 732
rect 612 726 658 732
rect 934 726 980 732
rect 1502 726 1548 732
rect 78 681 1554 726
rect 78 680 90 681
rect 84 647 90 680
rect 124 680 618 681
rect 124 647 130 680
rect 84 635 130 647
rect 612 647 618 680
rect 652 680 1554 681
rect 652 647 658 680
rect 612 635 658 647
rect 934 669 980 680
rect 934 635 940 669
rect 974 635 980 669
rect 934 623 980 635
rect 1502 669 1548 680
rect 1502 635 1508 669
rect 1542 635 1548 669
rect 1502 623 1548 635
rect 209 498 529 504
rect 209 464 221 498
rect 255 464 483 498
rect 517 464 529 498
rect 209 458 529 464
rect 851 498 897 510
rect 851 464 857 498
rect 891 464 897 498
rect 695 430 741 436
rect 851 430 897 464
rect 1073 498 1413 504
rect 1073 464 1085 498
rect 1119 464 1367 498
rect 1401 464 1413 498
rect 1073 458 1413 464
rect 689 384 903 430
rect 209 350 529 356
rect 209 316 221 350
rect 255 316 483 350
rect 517 316 529 350
rect 209 310 529 316
rect 695 350 741 384
rect 851 378 897 384
rect 695 316 701 350
rect 735 316 741 350
rect 695 304 741 316
rect 1073 350 1413 356
rect 1073 316 1085 350
rect 1119 316 1367 350
rect 1401 316 1413 350
rect 1073 310 1413 316
rect 1502 208 1548 220
rect 84 179 130 191
rect 84 145 90 179
rect 124 145 130 179
rect 84 134 130 145
rect 612 179 658 191
rect 612 145 618 179
rect 652 145 658 179
rect 612 134 658 145
rect 934 179 980 191
rect 934 145 940 179
rect 974 145 980 179
rect 934 134 980 145
rect 1502 174 1508 208
rect 1542 174 1548 208
rect 1502 134 1548 174
rect 78 88 1554 134
rect 84 82 130 88
rect 612 82 658 88
rect 934 82 980 88
rect 1502 82 1548 88
rect 0 17 1632 48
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
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1183 17
rect 1217 -17 1279 17
rect 1313 -17 1375 17
rect 1409 -17 1471 17
rect 1505 -17 1567 17
rect 1601 -17 1632 17
rect 0 -48 1632 -17
<< labels >>
flabel locali 895 390 929 514 0 FreeSans 160 0 0 0 A
port 5 nsew signal input
flabel locali 799 551 833 753 0 FreeSans 160 0 0 0 Y
port 6 nsew signal output
flabel metal1 0 -48 1632 48 0 FreeSans 160 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal1 0 766 1632 862 0 FreeSans 160 0 0 0 VPWR
port 1 nsew power bidirectional
flabel nwell 0 361 1632 814 0 FreeSans 160 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 0 0 1632 17 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1632 814
string LEFclass CORE
string LEFsite hushsite
string LEFsymmetry X Y
string MASKHINTS_HVI 0 -62 1632 852
string MASKHINTS_HVNTM 0 70 1632 312
string MASKHINTS_NSDM 0 50 1632 361
string MASKHINTS_PSDM 0 361 1632 814
<< end >>
