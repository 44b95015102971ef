* small loop around a kit M1 fed through a resistor, so that its current follows the supply
.subckt tia in out vdd vss ibias
XM1 in g vss vss sg13_lv_nmos w=40u l=0.13u ng=8 m=1
R6 vdd in 3k
G2 vss g in vss 0.1m
R1 g vss 10k
C1 in g 20f
XM5 out g vss vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1
Rout vdd out 2k
Rbias vdd ibias 10k
.ends tia
