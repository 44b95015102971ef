* pieces.spice with drain and source of both fingers of M1 swapped, every wire written from its other end
* and the lines of the cell in the other order
.global sub!
.subckt tia in out vdd vss ibias
Cw4 g__label2xt1 vss__label0xt2 8.8e-16
Cw3 g in 3.5e-15
Cw2 g__label2xn1 p__label3xt0 6.4e-16
Cw1 g__label2xn0 vss 1.3e-15
Cw0 g__label2xt0 in__label1xt0 2.1e-15
Rw19 vss__label0xt4 vss 7.1
Rw18 vss__label0xt3 vss 5.5
Rw17 vss__label0xt1 vss 0.8
Rw16 vss__label0xt2 vss__label0xt0 3.9
Rw15 vss__label0xt0 vss 4.4
Rw14 in__label1xt5 in 1.2
Rw13 in__label1xt4 in 9.7
Rw12 in__label1xt3 in 2.1
Rw11 in__label1xt2 in 3.3
Rw10 in__label1xt1 in__label1xt0 8.1
Rw9 in__label1xt0 in 12.5
Rw8 g__label2xt3 g 90.1
Rw7 g__label2xt2 g 46.6
Rw6 g__label2xn0 g__label2xn1 23.9
Rw5 g__label2xt5 g__label2xn1 54.4
Rw4 g__label2xt4 g__label2xn1 5.93
Rw3 g__label2xn1 g 6.04
Rw2 g__label2xt1 g__label2xt0 42.4
Rw1 g__label2xt0 g__label2xn0 52.2
Rw0 g__label2xn0 g 6.2
X6 net_n3_1_n7_2 g__label2xt5 vss__label0xt4 rppd l=2.16u w=1u postsim=1
X5 in__label1xt5 g__label2xt4 cap_cmim l=4.86u w=4.86u
X4 in__label1xt4 ibias vdd vdd sg13_lv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=20u l=0.32u pre_layout=0
X3 m5d__label4xt0 g__label2xt3 vss__label0xt3 vss__label0xt1 sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=10u l=0.13u pre_layout=0
X2 g__label2xt2 p__label3xt0 in__label1xt2 in__label1xt3 sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=20u l=0.13u pre_layout=0
X1 in__label1xt1 g__label2xt1 vss__label0xt2 vss__label0xt1 sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=20u l=0.13u pre_layout=0
X0 vss__label0xt0 g__label2xt0 in__label1xt0 vss__label0xt1 sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=20u l=0.13u pre_layout=0
.ends tia
