* the resistive stand-in without its ibias port
.subckt tia in out vdd vss
Vsense in sense 0
Rin sense rest 10
Vrest rest vss 0.8
Fout vss out Vsense 1
Rload out vss 100
Isupply vdd vss 300u
XMB vss vss vdd vdd sg13_lv_pmos w=8u l=0.32u ng=2 m=1
XMD drain gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Vgate gate vss 0.6
Vdrain drain vss 0.5
.ends tia
