magic # written by the hoist-charge generator, ecrl/layout.py
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 320 1286 704
<< pwell >>
rect 0 38 1248 250
<< ndiff >>
rect 119 63 177 147
rect 207 63 273 147
rect 303 63 369 147
rect 399 63 457 147
rect 177 63 207 147
rect 273 63 303 147
rect 369 63 399 147
rect 791 63 849 147
rect 879 63 945 147
rect 975 63 1041 147
rect 1071 63 1129 147
rect 849 63 879 147
rect 945 63 975 147
rect 1041 63 1071 147
<< pdiff >>
rect 503 477 745 561
<< poly >>
rect 561 414 591 587
rect 549 364 603 430
rect 657 266 687 587
rect 475 266 687 296
rect 475 242 541 296
rect 177 37 207 295
rect 165 247 219 313
rect 273 37 303 389
rect 261 341 315 407
rect 369 37 399 295
rect 357 247 411 313
rect 849 37 879 295
rect 837 247 891 313
rect 945 37 975 389
rect 933 341 987 407
rect 1041 37 1071 295
rect 1029 247 1083 313
<< ndiffc >>
rect 127 79 161 113
rect 799 79 833 113
rect 1087 79 1121 113
rect 223 79 257 113
rect 415 79 449 113
rect 319 79 353 113
rect 895 79 929 113
<< pdiffc >>
rect 511 502 545 536
rect 607 502 641 536
rect 703 502 737 536
<< polycont >>
rect 559 380 593 414
rect 491 252 525 286
rect 175 263 209 297
rect 271 357 305 391
rect 367 263 401 297
rect 847 263 881 297
rect 943 357 977 391
rect 1039 263 1073 297
<< locali >>
rect 0 -17 1248 17
rect 0 649 1248 683
rect 559 364 737 430
rect 511 63 545 330
rect 491 236 545 330
rect 491 330 525 498
rect 491 464 545 498
rect 511 464 545 572
rect 703 63 737 572
rect 607 464 641 572
rect 127 0 161 129
rect 799 0 833 129
rect 1087 0 1121 129
rect 223 63 257 129
rect 415 63 449 129
rect 319 63 353 129
rect 895 63 929 129
rect 319 163 545 197
rect 319 96 353 197
rect 511 96 545 197
rect 703 163 929 197
rect 895 96 929 197
rect 703 96 737 197
rect 175 247 209 313
rect 271 341 305 407
rect 367 247 401 313
rect 847 247 881 313
rect 943 341 977 407
rect 1039 247 1073 313
rect 127 242 257 276
rect 223 390 353 424
rect 319 242 449 276
rect 799 242 929 276
rect 895 390 1025 424
rect 991 242 1121 276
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
rect 1087 -17 1121 17
rect 1183 -17 1217 17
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
rect 1087 649 1121 683
rect 1183 649 1217 683
rect 223 82 257 116
rect 415 82 449 116
<< metal1 >>
rect 0 -48 1248 48
rect 0 618 1248 714
rect 211 76 461 122
<< labels >>
flabel metal1 s 0 -48 1248 48 0 FreeSans 160 0 0 0 VGND
port 8 nsew ground bidirectional abutment
flabel metal1 s 0 618 1248 714 0 FreeSans 160 0 0 0 VPWR
port 11 nsew power bidirectional abutment
flabel locali s 511 464 545 572 0 FreeSans 160 0 0 0 X
port 12 nsew signal output
flabel locali s 703 464 737 572 0 FreeSans 160 0 0 0 X_N
port 13 nsew signal output
flabel locali s 607 464 641 572 0 FreeSans 160 0 0 0 PC
port 7 nsew signal input
flabel locali s 127 242 257 276 0 FreeSans 160 0 0 0 B1_N
port 6 nsew signal input
flabel locali s 223 390 353 424 0 FreeSans 160 0 0 0 A1_N
port 2 nsew signal input
flabel locali s 319 242 449 276 0 FreeSans 160 0 0 0 A2_N
port 4 nsew signal input
flabel locali s 799 242 929 276 0 FreeSans 160 0 0 0 B1
port 5 nsew signal input
flabel locali s 895 390 1025 424 0 FreeSans 160 0 0 0 A1
port 1 nsew signal input
flabel locali s 991 242 1121 276 0 FreeSans 160 0 0 0 A2
port 3 nsew signal input
flabel pwell s 0 38 34 72 0 FreeSans 160 0 0 0 VNB
port 9 nsew ground bidirectional
flabel nwell s 0 600 34 634 0 FreeSans 160 0 0 0 VPB
port 10 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 1248 666
string LEFclass CORE
string LEFsite ecrl_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 38 1248 250
string MASKHINTS_PSDM 0 452 1248 628
<< end >>
