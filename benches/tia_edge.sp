* tia_edge: the tia alone on the 13 mA avalanche edge, held 10 ns, then the quench and the recovery

* default fall time of the quench, which a row's tfall overrides
.param tfall=0.1n

.param tstart=5n trise=1.5625n thold=10n tafter=100n
.param tquench={tstart + trise + thold}
.csparam tend={tstart + trise + thold + tafter}

Vtia vdd 0 {vtia}
Ibias ibias 0 20u
Vsub sub! 0 0
Cin in 0 0.5p
Cout out 0 50f

* quiet from the operating point, 0 to 13 mA in 1.5625 ns (a 1.25 ns 10-90 % rise), linear fall in tfall
Iin 0 in pwl(0 0 {tstart} 0 {tstart + trise} 13m {tquench} 13m {tquench + tfall} 0)

Xdut in out vdd 0 ibias tia

.control
* probes of every transistor, which benches/tia_edge.py writes from the netlist
.include edge_probes.ctl
save v(vdd) v(in) v(out) i(vtia) @iin[current] $probes
tran 10p $&tend 0 10p
set wr_singlescale
set wr_vecnames
wrdata edge.txt v(vdd) v(in) v(out) i(vtia) @iin[current] $probes
.endc
.end
