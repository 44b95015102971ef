* stand-in ldo: vout at ldo_gain times vref behind ldo_rout, with a quiescent draw from vin
.subckt ldo vin vout vref ibias vss
Eset set vss vref vss {ldo_gain}
Rout set vout {ldo_rout}
Iq vin vss 50u
Rbias ibias vss 10k
.ends ldo
