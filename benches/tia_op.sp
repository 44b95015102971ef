* tia_op: supply current of the tia at rest, bias reference included

.csparam supply = {vtia}

Vtia vdd 0 {vtia}
Ibias ibias 0 20u
Vsub sub! 0 0
Cin in 0 0.5p
Cout out 0 50f

Xdut in out vdd 0 ibias tia

.control
op
let off = 1
let off = v(in) lt 0.2 | v(in) gt supply - 0.05
if off
  echo "tia_op: input off its working point, v(in) = $&v(in)"
  quit 1
end

* the tia sinks the 20 uA reference from its own vdd, so Vtia already carries it
let itia_ua = -i(Vtia) * 1e6
echo "itia_ua = $&itia_ua"
echo "vin_v = $&v(in)"
echo "vout_v = $&v(out)"
.endc
.end
