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
rect 534 107 664 263
rect 838 107 962 227
<< mvpmos >>
rect 94 631 204 759
rect 260 631 360 759
rect 534 545 664 759
rect 838 545 962 759
<< mvndiff >>
rect 477 236 534 263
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
rect 477 202 489 236
rect 523 202 534 236
rect 477 168 534 202
rect 477 134 489 168
rect 523 134 534 168
rect 477 107 534 134
rect 664 236 721 263
rect 664 202 675 236
rect 709 202 721 236
rect 664 168 721 202
rect 664 134 675 168
rect 709 134 721 168
rect 664 107 721 134
rect 781 184 838 227
rect 781 150 793 184
rect 827 150 838 184
rect 781 107 838 150
rect 962 184 1019 227
rect 962 150 973 184
rect 1007 150 1019 184
rect 962 107 1019 150
<< mvpdiff >>
rect 37 746 94 759
rect 37 712 49 746
rect 83 712 94 746
rect 37 678 94 712
rect 37 644 49 678
rect 83 644 94 678
rect 37 631 94 644
rect 204 746 260 759
rect 204 712 215 746
rect 249 712 260 746
rect 204 678 260 712
rect 204 644 215 678
rect 249 644 260 678
rect 204 631 260 644
rect 360 746 417 759
rect 360 712 371 746
rect 405 712 417 746
rect 360 678 417 712
rect 360 644 371 678
rect 405 644 417 678
rect 360 631 417 644
rect 477 737 534 759
rect 477 703 489 737
rect 523 703 534 737
rect 477 669 534 703
rect 477 635 489 669
rect 523 635 534 669
rect 477 601 534 635
rect 477 567 489 601
rect 523 567 534 601
rect 477 545 534 567
rect 664 737 838 759
rect 664 703 734 737
rect 768 703 838 737
rect 664 669 838 703
rect 664 635 734 669
rect 768 635 838 669
rect 664 601 838 635
rect 664 567 734 601
rect 768 567 838 601
rect 664 545 838 567
rect 962 737 1019 759
rect 962 703 973 737
rect 1007 703 1019 737
rect 962 669 1019 703
rect 962 635 973 669
rect 1007 635 1019 669
rect 962 601 1019 635
rect 962 567 973 601
rect 1007 567 1019 601
rect 962 545 1019 567
<< mvndiffc >>
rect 49 145 83 179
rect 215 145 249 179
rect 371 145 405 179
rect 489 202 523 236
rect 489 134 523 168
rect 675 202 709 236
rect 675 134 709 168
rect 793 150 827 184
rect 973 150 1007 184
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
rect 734 703 768 737
rect 734 635 768 669
rect 734 567 768 601
rect 973 703 1007 737
rect 973 635 1007 669
rect 973 567 1007 601
<< poly >>
rect 94 759 204 785
rect 260 759 360 785
rect 534 759 664 785
rect 838 759 962 785
rect 94 498 204 631
rect 94 464 132 498
rect 166 464 204 498
rect 94 448 204 464
rect 94 350 204 366
rect 94 316 132 350
rect 166 316 204 350
rect 94 217 204 316
rect 260 350 360 631
rect 534 498 664 545
rect 534 464 582 498
rect 616 464 664 498
rect 534 448 664 464
rect 260 316 293 350
rect 327 316 360 350
rect 260 217 360 316
rect 534 350 664 366
rect 534 316 582 350
rect 616 316 664 350
rect 534 263 664 316
rect 838 350 962 545
rect 838 316 883 350
rect 917 316 962 350
rect 838 227 962 316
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
rect 489 551 523 567
rect 734 737 768 797
rect 734 669 768 703
rect 734 601 768 635
rect 734 551 768 567
rect 973 737 1025 753
rect 1007 703 1025 737
rect 973 669 1025 703
rect 1007 635 1025 669
rect 973 601 1025 635
rect 1007 567 1025 601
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
rect 489 236 523 252
rect 489 118 523 134
rect 675 236 709 252
rect 675 118 709 134
rect 793 184 827 200
rect 793 17 827 150
rect 973 184 1025 567
rect 1007 150 1025 184
rect 973 134 1025 150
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
rect 489 168 523 202
rect 675 168 709 202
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
rect 483 202 529 214
rect 209 179 255 191
rect 209 145 215 179
rect 249 145 255 179
rect 209 134 255 145
rect 483 168 489 202
rect 523 168 529 202
rect 483 134 529 168
rect 669 202 715 766
rect 669 168 675 202
rect 709 168 715 202
rect 669 156 715 168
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
flabel locali 991 134 1025 753 0 FreeSans 160 0 0 0 X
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
