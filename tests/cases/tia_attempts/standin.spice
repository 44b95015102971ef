* stand-in tia: input held at 0.8 V through 50 ohm, input current copied into 100 ohm at out, and out copied to g
.subckt tia in out vdd vss ibias
Vsense in sense 0
Gin sense rest sense rest 0.02
Vrest rest vss 0.8
Fout vss out Vsense 1
Rload out vss 100
Cpole out vss 0.5p
Eg g vss out vss 1
Isupply vdd vss 300u
Vref vdd ibias 0.5
.ends tia
