* divider that quits with exit code 3 and prints no error line
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
let vb_mv = v(b) * 1000
echo "vb_mv = $&vb_mv"
quit 3
.endc
.end
