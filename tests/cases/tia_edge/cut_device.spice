* the resistive stand-in with the body of MD cut off
.subckt tia in out vdd vss ibias
Vsense in sense 0
Rin sense rest 10
Vrest rest vss 0.8
Fout vss out Vsense 1
Rload out vss 100
Isupply vdd vss 300u
XMB ibias ibias vdd vdd sg13_lv_pmos w=8u l=0.32u ng=2 m=1
XMD drain gate vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Vgate gate vss 0.6
Vdrain drain vss 0.5
.ends tia
