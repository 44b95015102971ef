* tia, extracted by Magic (hand-written case)
.subckt tia in out vdd vss ibias
Cg0 in__label0xt0 vss__label0xt0 1e-15
Cg1 g__label1xt0 vss__label0xt1 1e-15
Cg2 p__label2xt0 vss__label0xt2 1e-15
Cg3 s3__label3xt0 vss__label0xt3 1e-15
Cg4 o5__label4xt0 vss__label0xt4 1e-15
Cg5 o1__label5xt0 vss__label0xt5 1e-15
Cg6 out__label6xt0 vss__label0xt6 1e-15
Cg7 s78__label7xt0 vss__label0xt7 1e-15
Cg8 bc__label8xt0 vss__label0xt8 1e-15
Cg9 ibias__label9xt0 vss__label0xt9 1e-15
Cw1 g__label6xn38 in__label10xt0 2.5e-16
Cw2 in__label10xn36 g__label6xt4 2.5e-16
Cw3 g__label6xn1 g__label6xt2 7e-15
Cw4 p vdd 3f
Cw5 net_n39_24_n71_275__a_n7848_n14255t0 g 0.1p
R1 g g__label6xn38 12.5
.ends
