* resistive stand-in of the tia for the edge bench, values from the cell_* parameters
.subckt tia in out vdd vss ibias
* input through cell_rin and a shaped source to cell_vin
Vsense in sense 0
Rin sense shaped {cell_rin}
Vshape shaped rest pwl(0 0 {cell_ta} 0 {cell_ta + 1n} {cell_da} {cell_ta + 2n} 0
+ {cell_tb} 0 {cell_tb + 1n} {cell_db} {cell_tb + 2n} 0)
Vrest rest vss {cell_vin}

* input current times cell_gain into cell_rload and cell_cpole, with a current ramping to cell_idrift
Fout vss out Vsense {cell_gain}
Irest vss out {cell_irest}
Idrift vss out pwl(0 0 {cell_tdrift} {cell_idrift})
Rload out vss {cell_rload}
Cpole out vss {cell_cpole}

* supply: a rest current, the input current times cell_follow, and two spikes 1 ns wide
Isupply vdd vss {cell_isupply}
Fsupply vdd vss Vsense {cell_follow}
Ispike vdd vss pwl(0 0 {cell_te - 0.5n} 0 {cell_te} {cell_ie} {cell_te + 0.5n} 0
+ {cell_tq - 0.5n} 0 {cell_tq} {cell_iq} {cell_tq + 0.5n} 0)

* the bias reference through a diode, and an nmos whose drain dips at three times
XMB ibias ibias vdd vdd sg13_lv_pmos w=8u l=0.32u ng=2 m=1
Vgate gate vss {cell_vgate}
Vdrain drain vss pwl(0 {cell_vdrain} {cell_t1} {cell_vdrain} {cell_t1 + 1n} {cell_vdrain - cell_d1} {cell_t1 + 2n} {cell_vdrain}
+ {cell_t2} {cell_vdrain} {cell_t2 + 1n} {cell_vdrain - cell_d2} {cell_t2 + 2n} {cell_vdrain}
+ {cell_t3} {cell_vdrain} {cell_t3 + 1n} {cell_vdrain - cell_d3} {cell_t3 + 2n} {cell_vdrain})
XMD drain gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends tia
