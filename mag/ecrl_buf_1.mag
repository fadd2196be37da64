magic # written by the hoist-charge generator, ecrl/layout.py
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 320 902 704
<< pwell >>
rect 0 38 864 250
<< ndiff >>
rect 119 63 177 147
rect 207 63 265 147
rect 177 63 207 147
rect 599 63 657 147
rect 687 63 745 147
rect 657 63 687 147
<< pdiff >>
rect 311 477 553 561
<< poly >>
rect 369 414 399 587
rect 357 364 411 430
rect 465 266 495 587
rect 283 266 495 296
rect 283 242 349 296
rect 177 37 207 295
rect 165 247 219 313
rect 657 37 687 295
rect 645 247 699 313
<< ndiffc >>
rect 127 79 161 113
rect 703 79 737 113
rect 223 79 257 113
rect 607 79 641 113
<< pdiffc >>
rect 319 502 353 536
rect 415 502 449 536
rect 511 502 545 536
<< polycont >>
rect 367 380 401 414
rect 299 252 333 286
rect 175 263 209 297
rect 655 263 689 297
<< locali >>
rect 0 -17 864 17
rect 0 649 864 683
rect 367 364 545 430
rect 319 63 353 330
rect 299 236 353 330
rect 299 330 333 498
rect 299 464 353 498
rect 319 464 353 572
rect 511 63 545 572
rect 415 464 449 572
rect 127 0 161 129
rect 703 0 737 129
rect 223 63 257 129
rect 607 63 641 129
rect 223 79 353 113
rect 511 79 641 113
rect 175 247 209 313
rect 655 247 689 313
rect 127 242 257 276
rect 607 242 737 276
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
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 319 649 353 683
rect 415 649 449 683
rect 511 649 545 683
rect 607 649 641 683
rect 703 649 737 683
rect 799 649 833 683
<< metal1 >>
rect 0 -48 864 48
rect 0 618 864 714
<< labels >>
flabel metal1 s 0 -48 864 48 0 FreeSans 160 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel metal1 s 0 618 864 714 0 FreeSans 160 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali s 319 464 353 572 0 FreeSans 160 0 0 0 X
port 8 nsew signal output
flabel locali s 511 464 545 572 0 FreeSans 160 0 0 0 X_N
port 9 nsew signal output
flabel locali s 415 464 449 572 0 FreeSans 160 0 0 0 PC
port 3 nsew signal input
flabel locali s 127 242 257 276 0 FreeSans 160 0 0 0 A_N
port 2 nsew signal input
flabel locali s 607 242 737 276 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel pwell s 0 38 34 72 0 FreeSans 160 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 0 600 34 634 0 FreeSans 160 0 0 0 VPB
port 6 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 864 666
string LEFclass CORE
string LEFsite ecrl_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 38 864 250
string MASKHINTS_PSDM 0 452 864 628
<< end >>
