magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 361 1056 852
<< pwell >>
rect 0 0 1056 17
<< mvnmos >>
rect 94 107 204 217
rect 260 107 360 217
rect 534 107 664 233
rect 838 107 962 207
<< mvpmos >>
rect 99 631 199 759
rect 260 631 360 759
rect 544 545 654 759
rect 838 581 962 759
<< mvndiff >>
rect 477 221 534 233
rect 37 179 94 217
rect 37 145 49 179
rect 83 145 94 179
rect 37 107 94 145
rect 204 179 260 217
rect 204 145 215 179
rect 249 145 260 179
rect 204 107 260 145
rect 360 179 417 217
rect 360 145 371 179
rect 405 145 417 179
rect 360 107 417 145
rect 477 187 489 221
rect 523 187 534 221
rect 477 153 534 187
rect 477 119 489 153
rect 523 119 534 153
rect 477 107 534 119
rect 664 221 721 233
rect 664 187 675 221
rect 709 187 721 221
rect 664 153 721 187
rect 664 119 675 153
rect 709 119 721 153
rect 664 107 721 119
rect 781 174 838 207
rect 781 140 793 174
rect 827 140 838 174
rect 781 107 838 140
rect 962 174 1019 207
rect 962 140 973 174
rect 1007 140 1019 174
rect 962 107 1019 140
<< mvpdiff >>
rect 37 746 99 759
rect 37 712 49 746
rect 83 712 99 746
rect 37 678 99 712
rect 37 644 49 678
rect 83 644 99 678
rect 37 631 99 644
rect 199 746 260 759
rect 199 712 215 746
rect 249 712 260 746
rect 199 678 260 712
rect 199 644 215 678
rect 249 644 260 678
rect 199 631 260 644
rect 360 746 417 759
rect 360 712 371 746
rect 405 712 417 746
rect 360 678 417 712
rect 360 644 371 678
rect 405 644 417 678
rect 360 631 417 644
rect 477 737 544 759
rect 477 703 489 737
rect 523 703 544 737
rect 477 669 544 703
rect 477 635 489 669
rect 523 635 544 669
rect 477 601 544 635
rect 477 567 489 601
rect 523 567 544 601
rect 477 545 544 567
rect 654 721 838 759
rect 654 687 734 721
rect 768 687 838 721
rect 654 653 838 687
rect 654 619 734 653
rect 768 619 838 653
rect 654 581 838 619
rect 962 721 1019 759
rect 962 687 973 721
rect 1007 687 1019 721
rect 962 653 1019 687
rect 962 619 973 653
rect 1007 619 1019 653
rect 962 581 1019 619
rect 654 545 823 581
<< mvndiffc >>
rect 49 145 83 179
rect 215 145 249 179
rect 371 145 405 179
rect 489 187 523 221
rect 489 119 523 153
rect 675 187 709 221
rect 675 119 709 153
rect 793 140 827 174
rect 973 140 1007 174
<< mvpdiffc >>
rect 49 712 83 746
rect 49 644 83 678
rect 215 712 249 746
rect 215 644 249 678
rect 371 712 405 746
rect 371 644 405 678
rect 489 703 523 737
rect 489 635 523 669
rect 489 567 523 601
rect 734 687 768 721
rect 734 619 768 653
rect 973 687 1007 721
rect 973 619 1007 653
<< poly >>
rect 99 759 199 785
rect 260 759 360 785
rect 544 759 654 785
rect 838 759 962 785
rect 99 498 199 631
rect 99 464 132 498
rect 166 464 199 498
rect 99 448 199 464
rect 94 350 204 366
rect 94 316 132 350
rect 166 316 204 350
rect 94 217 204 316
rect 260 350 360 631
rect 544 498 654 545
rect 544 464 582 498
rect 616 464 654 498
rect 544 448 654 464
rect 260 316 293 350
rect 327 316 360 350
rect 260 217 360 316
rect 534 350 664 366
rect 534 316 582 350
rect 616 316 664 350
rect 534 233 664 316
rect 838 350 962 581
rect 838 316 883 350
rect 917 316 962 350
rect 838 207 962 316
rect 94 81 204 107
rect 260 81 360 107
rect 534 81 664 107
rect 838 81 962 107
<< polycont >>
rect 132 464 166 498
rect 132 316 166 350
rect 582 464 616 498
rect 293 316 327 350
rect 582 316 616 350
rect 883 316 917 350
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
rect 1025 797 1056 831
rect 49 746 83 762
rect 49 678 83 712
rect 49 179 83 644
rect 215 746 249 762
rect 215 628 249 644
rect 371 746 405 762
rect 371 678 405 712
rect 132 498 166 514
rect 371 498 405 644
rect 489 737 523 753
rect 489 669 523 703
rect 489 601 523 635
rect 734 721 768 797
rect 734 653 768 687
rect 734 603 768 619
rect 973 721 1025 737
rect 1007 687 1025 721
rect 973 653 1025 687
rect 1007 619 1025 653
rect 489 551 523 567
rect 166 464 405 498
rect 132 448 166 464
rect 132 350 166 366
rect 293 350 327 366
rect 127 316 132 350
rect 166 316 293 350
rect 127 300 166 316
rect 293 300 327 316
rect 371 350 405 464
rect 582 498 616 514
rect 582 448 616 464
rect 582 350 616 366
rect 883 350 917 366
rect 371 316 582 350
rect 616 316 883 350
rect 127 242 161 300
rect 49 17 83 145
rect 215 179 249 195
rect 215 129 249 145
rect 371 179 405 316
rect 582 300 616 316
rect 883 300 917 316
rect 371 129 405 145
rect 489 221 523 237
rect 489 103 523 119
rect 675 221 709 237
rect 675 103 709 119
rect 793 174 827 190
rect 793 17 827 140
rect 973 174 1025 619
rect 1007 140 1025 174
rect 973 124 1025 140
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
rect 1025 -17 1056 17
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
rect 215 678 249 712
rect 489 635 523 669
rect 293 316 327 350
rect 582 464 616 498
rect 215 145 249 179
rect 489 153 523 187
rect 675 153 709 187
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
<< metal1 >>
rect 0 831 1056 862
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
rect 1025 797 1056 831
rect 0 766 1056 797
rect 209 726 255 732
rect 483 726 529 732
rect 203 712 535 726
rect 203 680 215 712
rect 209 678 215 680
rect 249 680 535 712
rect 249 678 255 680
rect 209 666 255 678
rect 483 669 529 680
rect 483 635 489 669
rect 523 635 529 669
rect 483 623 529 635
rect 287 504 333 510
rect 281 498 628 504
rect 281 464 582 498
rect 616 464 628 498
rect 281 458 628 464
rect 287 350 333 458
rect 287 316 293 350
rect 327 316 333 350
rect 287 304 333 316
rect 209 179 255 191
rect 209 145 215 179
rect 249 145 255 179
rect 209 134 255 145
rect 483 187 529 199
rect 483 153 489 187
rect 523 153 529 187
rect 483 134 529 153
rect 669 187 715 766
rect 669 153 675 187
rect 709 153 715 187
rect 669 141 715 153
rect 203 88 535 134
rect 209 82 255 88
rect 483 82 529 88
rect 0 17 1056 48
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
rect 1025 -17 1056 17
rect 0 -48 1056 -17
<< labels >>
flabel locali 127 242 161 350 0 FreeSans 160 0 0 0 A
port 5 nsew signal input
flabel locali 991 124 1025 737 0 FreeSans 160 0 0 0 X
port 6 nsew signal output
flabel metal1 0 -48 1056 48 0 FreeSans 160 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal1 0 766 1056 862 0 FreeSans 160 0 0 0 VPWR
port 1 nsew power bidirectional
flabel nwell 0 361 1056 814 0 FreeSans 160 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 0 0 1056 17 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1056 814
string LEFclass CORE
string LEFsite hushsite
string LEFsymmetry X Y
string MASKHINTS_HVI 0 -62 1056 852
string MASKHINTS_HVNTM 0 70 1056 312
string MASKHINTS_NSDM 0 50 1056 361
string MASKHINTS_PSDM 0 361 1056 814
<< end >>
