magic
tech ihp-sg13g2
<< nmos >>
rect -30 -20 -17 20
rect 17 -20 30 20
<< ndiff >>
rect -60 8 -30 20
rect -60 -8 -52 8
rect -38 -8 -30 8
rect -60 -20 -30 -8
rect -17 8 17 20
rect -17 -8 -7 8
rect 7 -8 17 8
rect -17 -20 17 -8
rect 30 8 60 20
rect 30 -8 38 8
rect 52 -8 60 8
rect 30 -20 60 -8
<< ndiffc >>
rect -52 -8 -38 8
rect -7 -8 7 8
rect 38 -8 52 8
<< poly >>
rect -30 20 -17 38
rect 17 20 30 38
rect -30 -38 -17 -20
rect 17 -38 30 -20
<< metal1 >>
rect -57 -8 -52 8
rect -38 -8 -33 8
rect -12 -8 -7 8
rect 7 -8 12 8
rect 33 -8 38 8
rect 52 -8 57 8
<< labels >>
rlabel ndiffc -45 0 -45 0 0 D0
port 1 nsew
rlabel ndiffc 0 0 0 0 0 S1
port 2 nsew
rlabel ndiffc 45 0 45 0 0 D2
port 3 nsew
<< properties >>
string gencell sg13_lv_nmos
string library sg13g2
string parameters w 0.4 l 0.13 nf 2
<< end >>
