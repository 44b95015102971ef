* stand-in tia whose output stage is dead, so tia_ac finds no transimpedance and prints no figure
.subckt tia in out vdd vss ibias
Vsense in sense 0
Gin sense rest sense rest 0.02
Vrest rest vss 0.8
Rload out vss 100
Isupply vdd vss 300u
Vref vdd ibias 0.5
.ends tia
