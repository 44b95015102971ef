* diffpair_abba_dc: ABBA pair in one row, input offset at 50 uA tail current

.param itail = 50u
.csparam supply = {vdd}
.csparam current = {itail}

Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}
Vid vid 0 0
Ep inp cm vid 0 0.5
En inn cm vid 0 -0.5

* both drains held at vdd, so their currents are read at equal drain voltages
Vdp vdd outp 0
Vdn vdd outn 0
Itail tail 0 {itail}

Xdut inp inn outp outn tail 0 diffpair_abba_n

.control
op
let ip = i(Vdp)
let in = i(Vdn)
if v(tail) < 0.05 | ip < 0.2 * current | in < 0.2 * current | ip + in < 0.98 * current
  echo "diffpair_abba_dc: pair off its working point, v(tail) = $&v(tail)"
  quit 1
end
dc Vid -10m 10m 0.1m
let balance = i(Vdp) - i(Vdn)
let last = length(balance) - 1
if balance[0] >= 0 | balance[last] <= 0
  echo "diffpair_abba_dc: no balance within 10 mV, or the pair is wired backwards"
  quit 1
end
meas dc crossing when balance = 0
let vos_mv = crossing * 1000
let vos_abs_mv = abs(vos_mv)
echo "vos_mv = $&vos_mv"
echo "vos_abs_mv = $&vos_abs_mv"
.endc
.end
