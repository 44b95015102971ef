* kit nmos as a diode on 10 uA, which needs the osdi models that the kit's .spiceinit loads
.lib cornerMOSlv.lib mos_tt
I1 0 d 10u
XM1 d d 0 0 sg13_lv_nmos w=1u l=0.13u
.control
op
let vd_mv = v(d) * 1000
echo "vd_mv = $&vd_mv"
echo "threads = $num_threads"
.endc
.end
