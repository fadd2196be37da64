magic # written by the hoist-charge generator, ecrl/layout.py
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 320 1094 704
<< pwell >>
rect 0 38 1056 250
<< ndiff >>
rect 119 63 177 165
rect 207 63 265 165
rect 177 63 207 165
rect 791 63 849 165
rect 879 63 937 165
rect 849 63 879 165
<< pdiff >>
rect 311 477 745 563
<< poly >>
rect 465 414 495 589
rect 453 364 507 430
rect 561 266 591 589
rect 379 266 591 296
rect 379 242 445 296
rect 369 430 399 589
rect 657 430 687 589
rect 369 430 495 462
rect 561 430 687 462
rect 177 37 207 295
rect 165 247 219 313
rect 849 37 879 295
rect 837 247 891 313
<< ndiffc >>
rect 127 79 161 113
rect 895 79 929 113
rect 223 79 257 113
rect 799 79 833 113
<< pdiffc >>
rect 319 489 353 523
rect 415 489 449 523
rect 511 489 545 523
rect 607 489 641 523
rect 703 489 737 523
<< polycont >>
rect 463 380 497 414
rect 395 252 429 286
rect 175 263 209 297
rect 847 263 881 297
<< locali >>
rect 0 -17 1056 17
rect 0 649 1056 683
rect 463 364 641 430
rect 415 63 449 330
rect 395 236 449 330
rect 395 330 429 498
rect 395 464 449 498
rect 415 464 449 539
rect 607 63 641 539
rect 223 364 429 430
rect 607 364 833 430
rect 223 364 257 572
rect 799 364 833 572
rect 319 573 737 607
rect 319 473 353 607
rect 703 473 737 607
rect 511 464 545 607
rect 127 0 161 129
rect 895 0 929 129
rect 223 63 257 129
rect 799 63 833 129
rect 223 79 449 113
rect 607 79 833 113
rect 175 247 209 313
rect 847 247 881 313
rect 127 242 257 276
rect 799 242 929 276
<< viali >>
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
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 319 649 353 683
rect 415 649 449 683
rect 511 649 545 683
rect 607 649 641 683
rect 703 649 737 683
rect 799 649 833 683
rect 895 649 929 683
rect 991 649 1025 683
<< metal1 >>
rect 0 -48 1056 48
rect 0 618 1056 714
<< labels >>
flabel metal1 s 0 -48 1056 48 0 FreeSans 160 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel metal1 s 0 618 1056 714 0 FreeSans 160 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali s 223 464 257 572 0 FreeSans 160 0 0 0 X
port 8 nsew signal output
flabel locali s 799 464 833 572 0 FreeSans 160 0 0 0 X_N
port 9 nsew signal output
flabel locali s 511 464 545 572 0 FreeSans 160 0 0 0 PC
port 3 nsew signal input
flabel locali s 127 242 257 276 0 FreeSans 160 0 0 0 A_N
port 2 nsew signal input
flabel locali s 799 242 929 276 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel pwell s 0 38 34 72 0 FreeSans 160 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 0 600 34 634 0 FreeSans 160 0 0 0 VPB
port 6 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 1056 666
string LEFclass CORE
string LEFsite ecrl_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 38 1056 250
string MASKHINTS_PSDM 0 452 1056 628
<< end >>
