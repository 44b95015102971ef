.subckt diffpair_abba_n inp inn ou
Mp outp inp tail body standin w=10u l=1u
Mn outn inn tail body standin w=10u l=1u
.model standin nmos level=1 vto=0.2 kp=200u lambda=0
.ends diffpair_abba_n
