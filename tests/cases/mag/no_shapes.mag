magic
tech ihp-sg13g2
<< labels >>
rlabel ndiffc 0 0 0 0 0 S1
port 1 nsew
<< properties >>
string gencell sg13_lv_nmos
<< end >>
