* divider that asks for a node it does not have, which ngspice reports and exits with 0
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
let vn_mv = v(nowhere) * 1000
echo "vn_mv = $&vn_mv"
.endc
.end
