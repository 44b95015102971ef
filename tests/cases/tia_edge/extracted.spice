* the transistors of the tia as an extraction with resistance can list them: renumbered, fingers
* source first, terminals on pieces of nets, a dummy, and the rest of the cell cut away
.subckt tia in out vdd vss ibias
X0 ibias ibias vdd vdd sg13_lv_pmos w=4u l=0.32u ng=1 m=1
X1 vdd ibias ibias vdd sg13_lv_pmos w=4u l=0.32u ng=1 m=1
X2 in__1 ibias vdd vdd sg13_lv_pmos w=128u l=0.32u ng=32 m=1
X3 p ibias vdd vdd sg13_lv_pmos w=2u l=0.32u ng=1 m=1
X4 in g__2 vss vss sg13_lv_nmos w=45u l=0.13u ng=9 m=1
X5 vss g in vss sg13_lv_nmos w=45u l=0.13u ng=9 m=1
X6 g p in in sg13_lv_pmos w=132u l=0.13u ng=22 m=1
X7 p g s3 s3 sg13_lv_pmos w=40u l=0.13u ng=8 m=1
X8 p p vss vss sg13_lv_nmos w=200u l=0.13u ng=40 m=1
X9 o5 g vss vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1
X10 o5 o5 s78 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
X11 o1
+ o5 s78 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
X12 vss vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
X13 s78__3 bc vdd vdd sg13_lv_pmos w=120u l=0.32u ng=30 m=1
R0 g g__2 2.5
R1 in in__1 1.5
C0 g vss 3f
.ends tia
