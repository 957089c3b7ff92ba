magic
tech ihp-sg13g2
magscale 1 2
<< nmos >>
rect -60 -40 -34 40
rect 34 -40 60 40
<< ndiff >>
rect -120 16 -60 40
rect -120 -16 -104 16
rect -76 -16 -60 16
rect -120 -40 -60 -16
rect -34 16 34 40
rect -34 -16 -14 16
rect 14 -16 34 16
rect -34 -40 34 -16
rect 60 16 120 40
rect 60 -16 76 16
rect 104 -16 120 16
rect 60 -40 120 -16
<< ndiffc >>
rect -104 -16 -76 16
rect -14 -16 14 16
rect 76 -16 104 16
<< poly >>
rect -60 40 -34 76
rect 34 40 60 76
rect -60 -76 -34 -40
rect 34 -76 60 -40
<< metal1 >>
rect -114 -16 -104 16
rect -76 -16 -66 16
rect -24 -16 -14 16
rect 14 -16 24 16
rect 66 -16 76 16
rect 104 -16 114 16
<< labels >>
rlabel ndiffc -90 0 -90 0 0 D0
port 1 nsew
rlabel ndiffc 0 0 0 0 0 S1
port 2 nsew
rlabel ndiffc 90 0 90 0 0 D2
port 3 nsew
<< properties >>
string gencell sg13_lv_nmos
string library sg13g2
string parameters w 0.4 l 0.13 nf 2
<< end >>
