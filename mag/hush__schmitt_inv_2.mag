magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 361 1824 852
<< pwell >>
rect 0 0 1824 17
<< mvnmos >>
rect 113 107 339 233
rect 513 107 613 217
rect 678 107 884 217
rect 940 107 1146 217
rect 1211 107 1311 217
rect 1485 107 1711 233
<< mvpmos >>
rect 146 545 306 759
rect 513 545 613 759
rect 701 569 861 759
rect 963 569 1123 759
rect 1211 545 1311 759
rect 1518 545 1678 759
<< mvndiff >>
rect 56 221 113 233
rect 56 187 68 221
rect 102 187 113 221
rect 56 153 113 187
rect 56 119 68 153
rect 102 119 113 153
rect 56 107 113 119
rect 339 221 396 233
rect 339 187 350 221
rect 384 187 396 221
rect 1428 221 1485 233
rect 339 153 396 187
rect 339 119 350 153
rect 384 119 396 153
rect 339 107 396 119
rect 456 179 513 217
rect 456 145 468 179
rect 502 145 513 179
rect 456 107 513 145
rect 613 179 678 217
rect 613 145 628 179
rect 662 145 678 179
rect 613 107 678 145
rect 884 179 940 217
rect 884 145 895 179
rect 929 145 940 179
rect 884 107 940 145
rect 1146 179 1211 217
rect 1146 145 1162 179
rect 1196 145 1211 179
rect 1146 107 1211 145
rect 1311 179 1368 217
rect 1311 145 1322 179
rect 1356 145 1368 179
rect 1311 107 1368 145
rect 1428 187 1440 221
rect 1474 187 1485 221
rect 1428 153 1485 187
rect 1428 119 1440 153
rect 1474 119 1485 153
rect 1428 107 1485 119
rect 1711 221 1768 233
rect 1711 187 1722 221
rect 1756 187 1768 221
rect 1711 153 1768 187
rect 1711 119 1722 153
rect 1756 119 1768 153
rect 1711 107 1768 119
<< mvpdiff >>
rect 56 737 146 759
rect 56 703 68 737
rect 102 703 146 737
rect 56 669 146 703
rect 56 635 68 669
rect 102 635 146 669
rect 56 601 146 635
rect 56 567 68 601
rect 102 567 146 601
rect 56 545 146 567
rect 306 737 396 759
rect 306 703 350 737
rect 384 703 396 737
rect 306 669 396 703
rect 306 635 350 669
rect 384 635 396 669
rect 306 601 396 635
rect 306 567 350 601
rect 384 567 396 601
rect 306 545 396 567
rect 456 737 513 759
rect 456 703 468 737
rect 502 703 513 737
rect 456 669 513 703
rect 456 635 468 669
rect 502 635 513 669
rect 456 601 513 635
rect 456 567 468 601
rect 502 567 513 601
rect 456 545 513 567
rect 613 715 701 759
rect 613 681 628 715
rect 662 681 701 715
rect 613 647 701 681
rect 613 613 628 647
rect 662 613 701 647
rect 613 569 701 613
rect 861 715 963 759
rect 861 681 895 715
rect 929 681 963 715
rect 861 647 963 681
rect 861 613 895 647
rect 929 613 963 647
rect 861 569 963 613
rect 1123 715 1211 759
rect 1123 681 1162 715
rect 1196 681 1211 715
rect 1123 647 1211 681
rect 1123 613 1162 647
rect 1196 613 1211 647
rect 1123 569 1211 613
rect 613 545 663 569
rect 1161 545 1211 569
rect 1311 737 1368 759
rect 1311 703 1322 737
rect 1356 703 1368 737
rect 1311 669 1368 703
rect 1311 635 1322 669
rect 1356 635 1368 669
rect 1311 601 1368 635
rect 1311 567 1322 601
rect 1356 567 1368 601
rect 1311 545 1368 567
rect 1428 737 1518 759
rect 1428 703 1440 737
rect 1474 703 1518 737
rect 1428 669 1518 703
rect 1428 635 1440 669
rect 1474 635 1518 669
rect 1428 601 1518 635
rect 1428 567 1440 601
rect 1474 567 1518 601
rect 1428 545 1518 567
rect 1678 737 1768 759
rect 1678 703 1722 737
rect 1756 703 1768 737
rect 1678 669 1768 703
rect 1678 635 1722 669
rect 1756 635 1768 669
rect 1678 601 1768 635
rect 1678 567 1722 601
rect 1756 567 1768 601
rect 1678 545 1768 567
<< mvndiffc >>
rect 68 187 102 221
rect 68 119 102 153
rect 350 187 384 221
rect 350 119 384 153
rect 468 145 502 179
rect 628 145 662 179
rect 895 145 929 179
rect 1162 145 1196 179
rect 1322 145 1356 179
rect 1440 187 1474 221
rect 1440 119 1474 153
rect 1722 187 1756 221
rect 1722 119 1756 153
<< mvpdiffc >>
rect 68 703 102 737
rect 68 635 102 669
rect 68 567 102 601
rect 350 703 384 737
rect 350 635 384 669
rect 350 567 384 601
rect 468 703 502 737
rect 468 635 502 669
rect 468 567 502 601
rect 628 681 662 715
rect 628 613 662 647
rect 895 681 929 715
rect 895 613 929 647
rect 1162 681 1196 715
rect 1162 613 1196 647
rect 1322 703 1356 737
rect 1322 635 1356 669
rect 1322 567 1356 601
rect 1440 703 1474 737
rect 1440 635 1474 669
rect 1440 567 1474 601
rect 1722 703 1756 737
rect 1722 635 1756 669
rect 1722 567 1756 601
<< poly >>
rect 146 759 306 785
rect 513 759 613 785
rect 701 759 861 785
rect 963 759 1123 785
rect 1211 759 1311 785
rect 1518 759 1678 785
rect 146 498 306 545
rect 146 464 209 498
rect 243 464 306 498
rect 146 448 306 464
rect 113 350 339 366
rect 113 316 209 350
rect 243 316 339 350
rect 113 233 339 316
rect 513 350 613 545
rect 701 498 861 569
rect 701 464 764 498
rect 798 464 861 498
rect 701 448 861 464
rect 963 498 1123 569
rect 963 464 1026 498
rect 1060 464 1123 498
rect 963 448 1123 464
rect 513 316 546 350
rect 580 316 613 350
rect 513 217 613 316
rect 678 350 884 366
rect 678 316 764 350
rect 798 316 884 350
rect 678 217 884 316
rect 940 350 1146 366
rect 940 316 1026 350
rect 1060 316 1146 350
rect 940 217 1146 316
rect 1211 350 1311 545
rect 1518 498 1678 545
rect 1518 464 1581 498
rect 1615 464 1678 498
rect 1518 448 1678 464
rect 1211 316 1244 350
rect 1278 316 1311 350
rect 1211 217 1311 316
rect 1485 350 1711 366
rect 1485 316 1581 350
rect 1615 316 1711 350
rect 1485 233 1711 316
rect 113 81 339 107
rect 513 81 613 107
rect 678 81 884 107
rect 940 81 1146 107
rect 1211 81 1311 107
rect 1485 81 1711 107
<< polycont >>
rect 209 464 243 498
rect 209 316 243 350
rect 764 464 798 498
rect 1026 464 1060 498
rect 546 316 580 350
rect 764 316 798 350
rect 1026 316 1060 350
rect 1581 464 1615 498
rect 1244 316 1278 350
rect 1581 316 1615 350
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
rect 1601 797 1663 831
rect 1697 797 1759 831
rect 1793 797 1824 831
rect 68 737 102 797
rect 68 669 102 703
rect 68 601 102 635
rect 68 221 102 567
rect 350 737 384 753
rect 350 669 384 703
rect 350 601 384 635
rect 350 551 384 567
rect 468 737 502 753
rect 1279 737 1356 753
rect 468 669 502 703
rect 468 601 502 635
rect 628 715 662 731
rect 628 597 662 613
rect 895 715 929 731
rect 895 647 929 681
rect 209 498 243 514
rect 209 448 243 464
rect 468 498 502 567
rect 764 498 798 514
rect 468 464 764 498
rect 209 350 243 366
rect 468 350 502 464
rect 764 448 798 464
rect 243 316 502 350
rect 209 300 243 316
rect 68 153 102 187
rect 68 103 102 119
rect 350 221 384 237
rect 468 179 502 316
rect 546 350 580 366
rect 764 350 798 366
rect 580 316 764 350
rect 546 300 580 316
rect 764 300 798 316
rect 468 129 502 145
rect 628 179 662 195
rect 628 129 662 145
rect 895 179 929 613
rect 1162 715 1196 731
rect 1162 597 1196 613
rect 1279 703 1322 737
rect 1279 669 1356 703
rect 1279 635 1322 669
rect 1279 601 1356 635
rect 1279 567 1322 601
rect 1026 498 1060 514
rect 1279 498 1356 567
rect 1440 737 1474 753
rect 1440 669 1474 703
rect 1440 601 1474 635
rect 1440 551 1474 567
rect 1722 737 1756 797
rect 1722 669 1756 703
rect 1722 601 1756 635
rect 1060 464 1356 498
rect 1026 448 1060 464
rect 1026 350 1060 366
rect 1244 350 1278 366
rect 1060 316 1244 350
rect 1026 300 1060 316
rect 1244 300 1278 316
rect 1322 350 1356 464
rect 1581 498 1615 514
rect 1581 448 1615 464
rect 1581 350 1615 366
rect 1322 316 1581 350
rect 350 103 384 119
rect 895 17 929 145
rect 1162 179 1196 195
rect 1162 129 1196 145
rect 1322 179 1356 316
rect 1581 300 1615 316
rect 1322 129 1356 145
rect 1440 221 1474 237
rect 1440 103 1474 119
rect 1722 221 1756 567
rect 1722 153 1756 187
rect 1722 103 1756 119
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
rect 1601 -17 1663 17
rect 1697 -17 1759 17
rect 1793 -17 1824 17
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
rect 1663 797 1697 831
rect 1759 797 1793 831
rect 350 635 384 669
rect 628 647 662 681
rect 209 464 243 498
rect 764 464 798 498
rect 350 153 384 187
rect 546 316 580 350
rect 628 145 662 179
rect 1162 647 1196 681
rect 1440 635 1474 669
rect 1026 464 1060 498
rect 1244 316 1278 350
rect 1581 464 1615 498
rect 1162 145 1196 179
rect 1440 153 1474 187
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
rect 1663 -17 1697 17
rect 1759 -17 1793 17
<< metal1 >>
rect 0 831 1824 862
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
rect 1601 797 1663 831
rect 1697 797 1759 831
rect 1793 797 1824 831
rect 0 766 1824 797
rect 344 726 390 732
rect 622 726 668 732
rect 1156 726 1202 732
rect 1434 726 1480 732
rect 338 681 1486 726
rect 338 680 628 681
rect 344 669 390 680
rect 344 635 350 669
rect 384 635 390 669
rect 622 647 628 680
rect 662 680 1162 681
rect 662 647 668 680
rect 622 635 668 647
rect 1156 647 1162 680
rect 1196 680 1486 681
rect 1196 647 1202 680
rect 1156 635 1202 647
rect 1434 669 1480 680
rect 1434 635 1440 669
rect 1474 635 1480 669
rect 344 623 390 635
rect 1434 623 1480 635
rect 758 578 804 584
rect 1020 578 1066 584
rect 752 532 1072 578
rect 540 504 586 510
rect 197 498 592 504
rect 197 464 209 498
rect 243 464 592 498
rect 197 458 592 464
rect 758 498 804 532
rect 758 464 764 498
rect 798 464 804 498
rect 540 356 586 458
rect 758 452 804 464
rect 1020 498 1066 532
rect 1238 504 1284 510
rect 1020 464 1026 498
rect 1060 464 1066 498
rect 1020 452 1066 464
rect 1232 498 1627 504
rect 1232 464 1581 498
rect 1615 464 1627 498
rect 1232 458 1627 464
rect 1238 356 1284 458
rect 534 350 1290 356
rect 534 316 546 350
rect 580 316 1244 350
rect 1278 316 1290 350
rect 534 310 1290 316
rect 540 304 586 310
rect 1238 304 1284 310
rect 344 187 390 199
rect 344 153 350 187
rect 384 153 390 187
rect 344 134 390 153
rect 622 179 668 191
rect 622 145 628 179
rect 662 145 668 179
rect 622 134 668 145
rect 1156 179 1202 191
rect 1156 145 1162 179
rect 1196 145 1202 179
rect 1156 134 1202 145
rect 1434 187 1480 199
rect 1434 153 1440 187
rect 1474 153 1480 187
rect 1434 134 1480 153
rect 338 88 1486 134
rect 344 82 390 88
rect 622 82 668 88
rect 1156 82 1202 88
rect 1434 82 1480 88
rect 0 17 1824 48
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
rect 1601 -17 1663 17
rect 1697 -17 1759 17
rect 1793 -17 1824 17
rect 0 -48 1824 -17
<< labels >>
flabel locali 703 316 737 350 0 FreeSans 160 0 0 0 A
port 5 nsew signal input
flabel locali 1279 464 1313 753 0 FreeSans 160 0 0 0 Y
port 6 nsew signal output
flabel metal1 0 -48 1824 48 0 FreeSans 160 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal1 0 766 1824 862 0 FreeSans 160 0 0 0 VPWR
port 1 nsew power bidirectional
flabel nwell 0 361 1824 814 0 FreeSans 160 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 0 0 1824 17 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1824 814
string LEFclass CORE
string LEFsite hushsite
string LEFsymmetry X Y
string MASKHINTS_HVI 0 -62 1824 852
string MASKHINTS_HVNTM 0 70 1824 312
string MASKHINTS_NSDM 0 50 1824 361
string MASKHINTS_PSDM 0 361 1824 814
<< end >>
