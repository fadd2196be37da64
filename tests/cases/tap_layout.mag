magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 400 100 800
rect 50 400 150 600
<< psubdiffcont >>
rect 0 119 34 153
<< nsubdiffcont >>
rect 0 500 34 534
<< locali >>
rect 0 -17 34 153
rect 0 500 34 704
<< viali >>
rect 0 -17 34 17
rect 0 670 34 704
<< metal1 >>
rect -10 -48 100 48
rect -10 650 100 720
<< labels >>
flabel metal1 s -10 -48 100 48 0 FreeSans 160 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s -10 650 100 720 0 FreeSans 160 0 0 0 VPWR
port 2 nsew power bidirectional abutment
<< end >>
