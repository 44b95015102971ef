* tia as rc extraction names its nets: M1 in two fingers on two gate pieces of g joined by a wire,
* a bare trunk piece under C1 and R1 with a wire across to the trunk of M1
.global sub!
.subckt tia in out vdd vss ibias
X0 in__label1xt0 g__label2xt0 vss__label0xt0 vss__label0xt1 sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=20u l=0.13u pre_layout=0
X1 vss__label0xt2 g__label2xt1 in__label1xt1 vss__label0xt1 sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=20u l=0.13u pre_layout=0
X2 g__label2xt2 p__label3xt0 in__label1xt2 in__label1xt3 sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=20u l=0.13u pre_layout=0
X3 m5d__label4xt0 g__label2xt3 vss__label0xt3 vss__label0xt1 sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=10u l=0.13u pre_layout=0
X4 in__label1xt4 ibias vdd vdd sg13_lv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=20u l=0.32u pre_layout=0
X5 in__label1xt5 g__label2xt4 cap_cmim l=4.86u w=4.86u
X6 net_n3_1_n7_2 g__label2xt5 vss__label0xt4 rppd l=2.16u w=1u postsim=1
Rw0 g g__label2xn0 6.2
Rw1 g__label2xn0 g__label2xt0 52.2
Rw2 g__label2xt0 g__label2xt1 42.4
Rw3 g g__label2xn1 6.04
Rw4 g__label2xn1 g__label2xt4 5.93
Rw5 g__label2xn1 g__label2xt5 54.4
Rw6 g__label2xn1 g__label2xn0 23.9
Rw7 g g__label2xt2 46.6
Rw8 g g__label2xt3 90.1
Rw9 in in__label1xt0 12.5
Rw10 in__label1xt0 in__label1xt1 8.1
Rw11 in in__label1xt2 3.3
Rw12 in in__label1xt3 2.1
Rw13 in in__label1xt4 9.7
Rw14 in in__label1xt5 1.2
Rw15 vss vss__label0xt0 4.4
Rw16 vss__label0xt0 vss__label0xt2 3.9
Rw17 vss vss__label0xt1 0.8
Rw18 vss vss__label0xt3 5.5
Rw19 vss vss__label0xt4 7.1
Cw0 g__label2xt0 in__label1xt0 2.1e-15
Cw1 g__label2xn0 vss 1.3e-15
Cw2 g__label2xn1 p__label3xt0 6.4e-16
Cw3 g in 3.5e-15
Cw4 g__label2xt1 vss__label0xt2 8.8e-16
.ends tia
