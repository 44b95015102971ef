* the tia on the avalanche edge with a 0.1 ns quench, supply current read by measure lines alone

Vtia vdd 0 {vtia}
Ibias ibias 0 20u
Vsub sub! 0 0
Cin in 0 0.5p
Cout out 0 50f
Iin 0 in pwl(0 0 5n 0 6.5625n 13m 16.5625n 13m 16.6625n 0)
Xdut in out vdd 0 ibias tia

.control
tran 10p 216.5625n 0 10p
meas tran rest find i(vtia) at=5n
meas tran most min i(vtia) from=5n to=216.5625n
let surge_ua = (rest - most) * 1e6
let rest_ua = -rest * 1e6
echo "rest_ua = $&rest_ua"
echo "surge_ua = $&surge_ua"
.endc
.end
