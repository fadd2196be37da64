magic # written by the hoist-charge generator, ecrl/layout.py
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 320 1094 704
<< pwell >>
rect 0 38 1056 250
<< ndiff >>
rect 119 63 177 147
rect 207 63 273 147
rect 303 63 361 147
rect 177 63 207 147
rect 273 63 303 147
rect 695 63 753 147
rect 783 63 849 147
rect 879 63 937 147
rect 753 63 783 147
rect 849 63 879 147
<< pdiff >>
rect 407 477 649 561
<< poly >>
rect 465 414 495 587
rect 453 364 507 430
rect 561 266 591 587
rect 379 266 591 296
rect 379 242 445 296
rect 177 37 207 295
rect 165 247 219 313
rect 273 37 303 389
rect 261 341 315 407
rect 753 37 783 295
rect 741 247 795 313
rect 849 37 879 389
rect 837 341 891 407
<< ndiffc >>
rect 127 79 161 113
rect 319 79 353 113
rect 895 79 929 113
rect 223 79 257 113
rect 703 79 737 113
<< pdiffc >>
rect 415 502 449 536
rect 511 502 545 536
rect 607 502 641 536
<< polycont >>
rect 463 380 497 414
rect 395 252 429 286
rect 175 263 209 297
rect 271 357 305 391
rect 751 263 785 297
rect 847 357 881 391
<< locali >>
rect 0 -17 1056 17
rect 0 649 1056 683
rect 463 364 641 430
rect 415 63 449 330
rect 395 236 449 330
rect 395 330 429 498
rect 395 464 449 498
rect 415 464 449 572
rect 607 63 641 572
rect 511 464 545 572
rect 127 0 161 129
rect 319 0 353 129
rect 895 0 929 129
rect 223 63 257 129
rect 703 63 737 129
rect 223 163 449 197
rect 223 96 257 197
rect 415 96 449 197
rect 607 79 737 113
rect 175 247 209 313
rect 271 341 305 407
rect 751 247 785 313
rect 847 341 881 407
rect 127 242 257 276
rect 223 390 353 424
rect 703 242 833 276
rect 799 390 929 424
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
port 6 nsew ground bidirectional abutment
flabel metal1 s 0 618 1056 714 0 FreeSans 160 0 0 0 VPWR
port 9 nsew power bidirectional abutment
flabel locali s 415 464 449 572 0 FreeSans 160 0 0 0 X
port 10 nsew signal output
flabel locali s 607 464 641 572 0 FreeSans 160 0 0 0 X_N
port 11 nsew signal output
flabel locali s 511 464 545 572 0 FreeSans 160 0 0 0 PC
port 5 nsew signal input
flabel locali s 127 242 257 276 0 FreeSans 160 0 0 0 A_N
port 2 nsew signal input
flabel locali s 223 390 353 424 0 FreeSans 160 0 0 0 B_N
port 4 nsew signal input
flabel locali s 703 242 833 276 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali s 799 390 929 424 0 FreeSans 160 0 0 0 B
port 3 nsew signal input
flabel pwell s 0 38 34 72 0 FreeSans 160 0 0 0 VNB
port 7 nsew ground bidirectional
flabel nwell s 0 600 34 634 0 FreeSans 160 0 0 0 VPB
port 8 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 1056 666
string LEFclass CORE
string LEFsite ecrl_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 38 1056 250
string MASKHINTS_PSDM 0 452 1056 628
<< end >>
