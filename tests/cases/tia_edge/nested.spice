* the tia with M1 inside a subcell, where the bench does not look
.subckt sink d g s
X0 d g s s sg13_lv_nmos w=90u l=0.13u ng=18 m=1
.ends sink
.subckt tia in out vdd vss ibias
XMB ibias ibias vdd vdd sg13_lv_pmos w=8u l=0.32u ng=2 m=1
XM6 in ibias vdd vdd sg13_lv_pmos w=128u l=0.32u ng=32 m=1
XM9 p ibias vdd vdd sg13_lv_pmos w=2u l=0.32u ng=1 m=1
XSINK in g vss sink
XM2 g p in in sg13_lv_pmos w=132u l=0.13u ng=22 m=1
XM3 p g s3 s3 sg13_lv_pmos w=40u l=0.13u ng=8 m=1
XM4 p p vss vss sg13_lv_nmos w=200u l=0.13u ng=40 m=1
XM5 o5 g vss vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XM7 o5 o5 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XM8 o1 o5 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
.ends tia
