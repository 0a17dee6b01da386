magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 361 960 852
<< pwell >>
rect 0 0 960 17
<< mvnmos >>
rect 95 107 301 191
rect 366 107 466 275
rect 640 107 866 233
<< mvpmos >>
rect 95 569 301 759
rect 366 545 466 759
rect 640 545 866 759
<< mvndiff >>
rect 316 191 366 275
rect 38 166 95 191
rect 38 132 50 166
rect 84 132 95 166
rect 38 107 95 132
rect 301 166 366 191
rect 301 132 316 166
rect 350 132 366 166
rect 301 107 366 132
rect 466 242 523 275
rect 466 208 477 242
rect 511 208 523 242
rect 466 174 523 208
rect 466 140 477 174
rect 511 140 523 174
rect 466 107 523 140
rect 583 221 640 233
rect 583 187 595 221
rect 629 187 640 221
rect 583 153 640 187
rect 583 119 595 153
rect 629 119 640 153
rect 583 107 640 119
rect 866 221 923 233
rect 866 187 877 221
rect 911 187 923 221
rect 866 153 923 187
rect 866 119 877 153
rect 911 119 923 153
rect 866 107 923 119
<< mvpdiff >>
rect 38 715 95 759
rect 38 681 50 715
rect 84 681 95 715
rect 38 647 95 681
rect 38 613 50 647
rect 84 613 95 647
rect 38 569 95 613
rect 301 715 366 759
rect 301 681 316 715
rect 350 681 366 715
rect 301 647 366 681
rect 301 613 316 647
rect 350 613 366 647
rect 301 569 366 613
rect 316 545 366 569
rect 466 737 523 759
rect 466 703 477 737
rect 511 703 523 737
rect 466 669 523 703
rect 466 635 477 669
rect 511 635 523 669
rect 466 601 523 635
rect 466 567 477 601
rect 511 567 523 601
rect 466 545 523 567
rect 583 737 640 759
rect 583 703 595 737
rect 629 703 640 737
rect 583 669 640 703
rect 583 635 595 669
rect 629 635 640 669
rect 583 601 640 635
rect 583 567 595 601
rect 629 567 640 601
rect 583 545 640 567
rect 866 737 923 759
rect 866 703 877 737
rect 911 703 923 737
rect 866 669 923 703
rect 866 635 877 669
rect 911 635 923 669
rect 866 601 923 635
rect 866 567 877 601
rect 911 567 923 601
rect 866 545 923 567
<< mvndiffc >>
rect 50 132 84 166
rect 316 132 350 166
rect 477 208 511 242
rect 477 140 511 174
rect 595 187 629 221
rect 595 119 629 153
rect 877 187 911 221
rect 877 119 911 153
<< mvpdiffc >>
rect 50 681 84 715
rect 50 613 84 647
rect 316 681 350 715
rect 316 613 350 647
rect 477 703 511 737
rect 477 635 511 669
rect 477 567 511 601
rect 595 703 629 737
rect 595 635 629 669
rect 595 567 629 601
rect 877 703 911 737
rect 877 635 911 669
rect 877 567 911 601
<< poly >>
rect 95 759 301 785
rect 366 759 466 785
rect 640 759 866 785
rect 95 498 301 569
rect 95 464 181 498
rect 215 464 301 498
rect 95 448 301 464
rect 95 350 301 366
rect 95 316 181 350
rect 215 316 301 350
rect 95 191 301 316
rect 366 350 466 545
rect 640 498 866 545
rect 640 464 736 498
rect 770 464 866 498
rect 640 448 866 464
rect 366 316 399 350
rect 433 316 466 350
rect 366 275 466 316
rect 640 350 866 366
rect 640 316 736 350
rect 770 316 866 350
rect 640 233 866 316
rect 95 81 301 107
rect 366 81 466 107
rect 640 81 866 107
<< polycont >>
rect 181 464 215 498
rect 181 316 215 350
rect 736 464 770 498
rect 399 316 433 350
rect 736 316 770 350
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
rect 477 737 545 753
rect 50 715 84 731
rect 50 647 84 681
rect 50 166 84 613
rect 316 715 350 731
rect 316 597 350 613
rect 511 703 545 737
rect 477 669 545 703
rect 511 635 545 669
rect 477 601 545 635
rect 511 567 545 601
rect 181 498 215 514
rect 477 498 545 567
rect 595 737 629 753
rect 595 669 629 703
rect 595 601 629 635
rect 595 551 629 567
rect 877 737 911 797
rect 877 669 911 703
rect 877 601 911 635
rect 215 464 545 498
rect 181 448 215 464
rect 181 350 215 366
rect 319 350 353 424
rect 399 350 433 366
rect 215 316 399 350
rect 181 300 215 316
rect 319 242 353 316
rect 399 300 433 316
rect 477 350 545 464
rect 736 498 770 514
rect 736 448 770 464
rect 736 350 770 366
rect 477 316 736 350
rect 477 242 545 316
rect 736 300 770 316
rect 511 208 545 242
rect 50 17 84 132
rect 316 166 350 182
rect 316 116 350 132
rect 477 174 545 208
rect 511 140 545 174
rect 477 124 545 140
rect 595 221 629 237
rect 595 103 629 119
rect 877 221 911 567
rect 877 153 911 187
rect 877 103 911 119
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
rect 595 635 629 669
rect 399 316 433 350
rect 736 464 770 498
rect 316 132 350 166
rect 595 153 629 187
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
rect 589 726 635 732
rect 304 681 641 726
rect 304 680 316 681
rect 310 647 316 680
rect 350 680 641 681
rect 350 647 356 680
rect 310 635 356 647
rect 589 669 635 680
rect 589 635 595 669
rect 629 635 635 669
rect 589 623 635 635
rect 393 504 439 510
rect 387 498 782 504
rect 387 464 736 498
rect 770 464 782 498
rect 387 458 782 464
rect 393 350 439 458
rect 393 316 399 350
rect 433 316 439 350
rect 393 304 439 316
rect 589 187 635 199
rect 310 166 356 178
rect 310 134 316 166
rect 304 132 316 134
rect 350 134 356 166
rect 589 153 595 187
rect 629 153 635 187
rect 589 134 635 153
rect 350 132 641 134
rect 304 88 641 132
rect 310 82 356 88
rect 589 82 635 88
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
flabel locali 511 124 545 753 0 FreeSans 160 0 0 0 Y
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
