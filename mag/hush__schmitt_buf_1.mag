magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 361 1056 852
<< pwell >>
rect 0 0 1056 17
<< mvnmos >>
rect 94 107 244 275
rect 418 107 518 217
rect 583 107 703 217
rect 768 107 928 275
<< mvpmos >>
rect 94 631 244 759
rect 418 631 518 759
rect 583 545 703 759
rect 768 427 928 759
<< mvndiff >>
rect 37 242 94 275
rect 37 208 49 242
rect 83 208 94 242
rect 37 174 94 208
rect 37 140 49 174
rect 83 140 94 174
rect 37 107 94 140
rect 244 242 301 275
rect 244 208 255 242
rect 289 208 301 242
rect 718 217 768 275
rect 244 174 301 208
rect 244 140 255 174
rect 289 140 301 174
rect 244 107 301 140
rect 361 179 418 217
rect 361 145 373 179
rect 407 145 418 179
rect 361 107 418 145
rect 518 179 583 217
rect 518 145 534 179
rect 568 145 583 179
rect 518 107 583 145
rect 703 179 768 217
rect 703 145 718 179
rect 752 145 768 179
rect 703 107 768 145
rect 928 242 985 275
rect 928 208 939 242
rect 973 208 985 242
rect 928 174 985 208
rect 928 140 939 174
rect 973 140 985 174
rect 928 107 985 140
<< mvpdiff >>
rect 37 746 94 759
rect 37 712 49 746
rect 83 712 94 746
rect 37 678 94 712
rect 37 644 49 678
rect 83 644 94 678
rect 37 631 94 644
rect 244 746 301 759
rect 244 712 255 746
rect 289 712 301 746
rect 244 678 301 712
rect 244 644 255 678
rect 289 644 301 678
rect 244 631 301 644
rect 361 746 418 759
rect 361 712 373 746
rect 407 712 418 746
rect 361 678 418 712
rect 361 644 373 678
rect 407 644 418 678
rect 361 631 418 644
rect 518 746 583 759
rect 518 712 534 746
rect 568 712 583 746
rect 518 678 583 712
rect 518 644 534 678
rect 568 644 583 678
rect 518 631 583 644
rect 533 545 583 631
rect 703 737 768 759
rect 703 703 718 737
rect 752 703 768 737
rect 703 669 768 703
rect 703 635 718 669
rect 752 635 768 669
rect 703 601 768 635
rect 703 567 718 601
rect 752 567 768 601
rect 703 545 768 567
rect 718 427 768 545
rect 928 746 985 759
rect 928 712 939 746
rect 973 712 985 746
rect 928 678 985 712
rect 928 644 939 678
rect 973 644 985 678
rect 928 610 985 644
rect 928 576 939 610
rect 973 576 985 610
rect 928 542 985 576
rect 928 508 939 542
rect 973 508 985 542
rect 928 474 985 508
rect 928 440 939 474
rect 973 440 985 474
rect 928 427 985 440
<< mvndiffc >>
rect 49 208 83 242
rect 49 140 83 174
rect 255 208 289 242
rect 255 140 289 174
rect 373 145 407 179
rect 534 145 568 179
rect 718 145 752 179
rect 939 208 973 242
rect 939 140 973 174
<< mvpdiffc >>
rect 49 712 83 746
rect 49 644 83 678
rect 255 712 289 746
rect 255 644 289 678
rect 373 712 407 746
rect 373 644 407 678
rect 534 712 568 746
rect 534 644 568 678
rect 718 703 752 737
rect 718 635 752 669
rect 718 567 752 601
rect 939 712 973 746
rect 939 644 973 678
rect 939 576 973 610
rect 939 508 973 542
rect 939 440 973 474
<< poly >>
rect 94 759 244 785
rect 418 759 518 785
rect 583 759 703 785
rect 768 759 928 785
rect 94 350 244 631
rect 94 316 152 350
rect 186 316 244 350
rect 94 275 244 316
rect 418 350 518 631
rect 418 316 451 350
rect 485 316 518 350
rect 418 217 518 316
rect 583 350 703 545
rect 583 316 626 350
rect 660 316 703 350
rect 583 217 703 316
rect 768 350 928 427
rect 768 316 831 350
rect 865 316 928 350
rect 768 275 928 316
rect 94 81 244 107
rect 418 81 518 107
rect 583 81 703 107
rect 768 81 928 107
<< polycont >>
rect 152 316 186 350
rect 451 316 485 350
rect 626 316 660 350
rect 831 316 865 350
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
rect 49 628 83 644
rect 255 746 289 762
rect 255 678 289 712
rect 255 572 289 644
rect 373 746 407 762
rect 373 628 407 644
rect 534 746 568 762
rect 534 678 568 712
rect 534 572 568 644
rect 255 538 568 572
rect 718 737 752 797
rect 718 669 752 703
rect 718 601 752 635
rect 718 551 752 567
rect 939 746 1025 762
rect 973 712 1025 746
rect 939 678 1025 712
rect 973 644 1025 678
rect 939 610 1025 644
rect 973 576 1025 610
rect 939 542 1025 576
rect 973 508 1025 542
rect 49 464 568 498
rect 49 242 83 464
rect 152 350 186 366
rect 451 350 485 366
rect 186 316 407 350
rect 152 300 186 316
rect 49 174 83 208
rect 49 124 83 140
rect 255 242 289 258
rect 255 124 289 140
rect 373 179 407 316
rect 451 300 485 316
rect 373 129 407 145
rect 534 179 568 464
rect 939 474 1025 508
rect 973 440 1025 474
rect 626 350 737 424
rect 660 316 737 350
rect 626 300 737 316
rect 831 350 865 366
rect 831 300 865 316
rect 939 242 1025 440
rect 973 208 1025 242
rect 534 129 568 145
rect 718 179 752 195
rect 718 17 752 145
rect 939 174 1025 208
rect 973 140 1025 174
rect 939 124 1025 140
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
rect 49 678 83 712
rect 373 678 407 712
rect 255 174 289 208
rect 451 316 485 350
rect 373 145 407 179
rect 626 316 660 350
rect 831 316 865 350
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
rect 43 712 89 724
rect 43 678 49 712
rect 83 678 89 712
rect 43 48 89 678
rect 249 208 295 766
rect 367 712 413 724
rect 367 678 373 712
rect 407 678 413 712
rect 367 504 413 678
rect 825 504 871 510
rect 361 458 877 504
rect 367 452 413 458
rect 439 350 672 356
rect 439 316 451 350
rect 485 316 626 350
rect 660 316 672 350
rect 439 310 672 316
rect 825 350 871 458
rect 825 316 831 350
rect 865 316 871 350
rect 367 208 413 214
rect 825 208 871 316
rect 249 174 255 208
rect 289 174 295 208
rect 249 162 295 174
rect 361 179 877 208
rect 361 162 373 179
rect 367 145 373 162
rect 407 162 877 179
rect 407 145 413 162
rect 825 156 871 162
rect 367 133 413 145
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
flabel locali 703 300 737 424 0 FreeSans 160 0 0 0 A
port 5 nsew signal input
flabel locali 991 124 1025 762 0 FreeSans 160 0 0 0 X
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
