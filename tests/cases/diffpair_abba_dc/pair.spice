* level-1 stand-in, cell_offset added in series with the inp gate
.subckt diffpair_abba_n inp inn outp outn tail body
Voffset gatep inp {cell_offset}
Mp outp gatep tail body standin w=10u l=1u
Mn outn inn tail body standin w=10u l=1u
.model standin nmos level=1 vto=0.2 kp=200u lambda=0
.ends diffpair_abba_n
