magic # written by the hoist-charge generator, ecrl/layout.py
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 320 518 704
<< pwell >>
rect 0 38 480 250
<< ndiff >>
rect 119 90 361 174
<< pdiff >>
rect 119 477 361 561
<< poly >>
rect 177 414 207 587
rect 165 364 219 430
rect 273 266 303 587
rect 91 266 303 296
rect 91 242 157 296
rect 177 45 207 200
rect 64 45 207 75
rect 37 45 91 166
rect 273 45 303 200
rect 273 45 416 75
rect 389 45 443 166
<< ndiffc >>
rect 127 115 161 149
rect 223 115 257 149
rect 319 115 353 149
<< pdiffc >>
rect 127 502 161 536
rect 223 502 257 536
rect 319 502 353 536
<< polycont >>
rect 175 380 209 414
rect 107 252 141 286
rect 47 116 81 150
rect 399 116 433 150
<< locali >>
rect 0 -17 480 17
rect 0 649 480 683
rect 175 364 353 430
rect 127 99 161 330
rect 107 236 161 330
rect 107 330 141 498
rect 107 464 161 498
rect 127 464 161 572
rect 319 99 353 572
rect 223 464 257 572
rect 223 0 257 165
rect 31 94 81 202
rect 399 94 449 202
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 319 649 353 683
rect 415 649 449 683
<< metal1 >>
rect 0 -48 480 48
rect 0 618 480 714
<< labels >>
flabel metal1 s 0 -48 480 48 0 FreeSans 160 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel metal1 s 0 618 480 714 0 FreeSans 160 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali s 127 464 161 572 0 FreeSans 160 0 0 0 X
port 8 nsew signal output
flabel locali s 319 464 353 572 0 FreeSans 160 0 0 0 X_N
port 9 nsew signal output
flabel locali s 223 464 257 572 0 FreeSans 160 0 0 0 PC
port 3 nsew signal input
flabel locali s 31 94 81 202 0 FreeSans 160 0 0 0 A_N
port 2 nsew signal input
flabel locali s 399 94 449 202 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel pwell s 0 38 34 72 0 FreeSans 160 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 0 600 34 634 0 FreeSans 160 0 0 0 VPB
port 6 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 480 666
string LEFclass CORE
string LEFsite ecrl_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 38 480 250
string MASKHINTS_PSDM 0 452 480 628
<< end >>
