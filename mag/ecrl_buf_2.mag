magic # written by the hoist-charge generator, ecrl/layout.py
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 320 710 704
<< pwell >>
rect 0 38 672 250
<< ndiff >>
rect 215 72 457 174
<< pdiff >>
rect 119 477 553 563
<< poly >>
rect 273 414 303 589
rect 261 364 315 430
rect 369 266 399 589
rect 187 266 399 296
rect 187 242 253 296
rect 177 430 207 589
rect 465 430 495 589
rect 177 430 303 462
rect 369 430 495 462
rect 273 27 303 200
rect 64 27 303 57
rect 37 27 91 166
rect 369 27 399 200
rect 369 27 608 57
rect 581 27 635 166
<< ndiffc >>
rect 223 106 257 140
rect 319 106 353 140
rect 415 106 449 140
<< pdiffc >>
rect 127 489 161 523
rect 223 489 257 523
rect 319 489 353 523
rect 415 489 449 523
rect 511 489 545 523
<< polycont >>
rect 271 380 305 414
rect 203 252 237 286
rect 47 116 81 150
rect 591 116 625 150
<< locali >>
rect 0 -17 672 17
rect 0 649 672 683
rect 271 364 449 430
rect 223 90 257 330
rect 203 236 257 330
rect 203 330 237 498
rect 203 464 257 498
rect 223 464 257 539
rect 415 90 449 539
rect 31 364 237 430
rect 415 364 641 430
rect 31 364 65 572
rect 607 364 641 572
rect 127 573 545 607
rect 127 473 161 607
rect 511 473 545 607
rect 319 464 353 607
rect 319 0 353 156
rect 31 94 81 202
rect 591 94 641 202
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 319 649 353 683
rect 415 649 449 683
rect 511 649 545 683
rect 607 649 641 683
<< metal1 >>
rect 0 -48 672 48
rect 0 618 672 714
<< labels >>
flabel metal1 s 0 -48 672 48 0 FreeSans 160 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel metal1 s 0 618 672 714 0 FreeSans 160 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali s 31 464 65 572 0 FreeSans 160 0 0 0 X
port 8 nsew signal output
flabel locali s 607 464 641 572 0 FreeSans 160 0 0 0 X_N
port 9 nsew signal output
flabel locali s 319 464 353 572 0 FreeSans 160 0 0 0 PC
port 3 nsew signal input
flabel locali s 31 94 81 202 0 FreeSans 160 0 0 0 A_N
port 2 nsew signal input
flabel locali s 591 94 641 202 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel pwell s 0 38 34 72 0 FreeSans 160 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 0 600 34 634 0 FreeSans 160 0 0 0 VPB
port 6 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 672 666
string LEFclass CORE
string LEFsite ecrl_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 38 672 250
string MASKHINTS_PSDM 0 452 672 628
<< end >>
