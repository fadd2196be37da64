magic # written by the hoist-charge generator, ecrl/layout.py
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 320 134 704
<< pwell >>
rect 0 38 96 250
<< psubdiff >>
rect 31 63 65 159
<< nsubdiff >>
rect 31 507 65 603
<< psubdiffcont >>
rect 31 94 65 128
<< nsubdiffcont >>
rect 31 538 65 572
<< locali >>
rect 0 -17 96 17
rect 0 649 96 683
rect 31 0 65 144
rect 31 522 65 666
<< viali >>
rect 31 -17 65 17
rect 31 649 65 683
<< metal1 >>
rect 0 -48 96 48
rect 0 618 96 714
<< labels >>
flabel metal1 s 0 -48 96 48 0 FreeSans 160 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 0 618 96 714 0 FreeSans 160 0 0 0 VPWR
port 2 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 96 666
string LEFclass CORE WELLTAP
string LEFsite ecrl_site
string LEFsymmetry X Y
string MASKHINTS_PSDM 0 38 96 250
string MASKHINTS_NSDM 0 452 96 628
<< end >>
