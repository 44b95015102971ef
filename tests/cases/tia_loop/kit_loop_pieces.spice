* the small loop of kit_loop.spice with g and in in pieces, as rc extraction names them, joined by 1 mohm wires,
* M1 in two devices of half its width, and wire loads on both sides of the probe
.subckt tia in out vdd vss ibias
X0 in__label1xt0 g__label2xt0 vss vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1
I6 vdd in__label1xt2 200u
G2 vss g__label2xt2 in__label1xt3 vss 0.1m
R1 g__label2xt3 vss 10k
C1 in__label1xt4 g__label2xt4 20f
XM5 out g__label2xt5 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1
Rout vdd out 2k
Rbias vdd ibias 10k
X1 vss g__label2xt1 in__label1xt1 vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1
Rw0 g g__label2xn0 1m
Rw1 g__label2xn0 g__label2xt0 1m
Rw2 g__label2xt0 g__label2xt1 1m
Rw3 g__label2xt2 g 1m
Rw4 g g__label2xn1 1m
Rw5 g__label2xn1 g__label2xt3 1m
Rw6 g__label2xn1 g__label2xt4 1m
Rw7 g__label2xn1 g__label2xn0 1m
Rw8 g g__label2xt5 1m
Rw9 in in__label1xt0 1m
Rw10 in__label1xt1 in__label1xt0 1m
Rw11 in in__label1xt2 1m
Rw12 in in__label1xt3 1m
Rw13 in in__label1xt4 1m
Cw0 g__label2xt1 vss 30f
Cw1 in__label1xt1 g__label2xn1 5f
.ends tia
