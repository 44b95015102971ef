* tia_ac_ldo: transimpedance bandwidth of the TIA supplied by the LDO from the rail, 0.5 pF at the input

Vin vin 0 {vdd}
Vref vref 0 0.6
Iref 0 ldo_ibias 10u
Ibias ibias 0 20u
Vsub sub! 0 0
Iin 0 in dc 0 ac 1
Cin in 0 0.5p
Cout out 0 50f

Xldo vin vdd vref ldo_ibias 0 ldo
Xdut in out vdd 0 ibias tia

.control
op
let off = 1
let off = v(in) lt 0.2 | v(in) gt v(vdd) - 0.05
if off
  echo "tia_ac_ldo: input off its working point, v(in) = $&v(in)"
  quit 1
end
echo "vdd_v = $&v(vdd)"

* the source is 1 A, so v(out) reads in ohm
ac dec 100 1k 100g
set wr_singlescale
set wr_vecnames
wrdata transimpedance.txt v(out)
let zt_ohm = 0
let zt_ohm = real(v(out)[0])
if zt_ohm lt 1
  echo "tia_ac_ldo: no transimpedance at 1 kHz, $&zt_ohm ohm"
  quit 1
end

let relative = abs(v(out)) / abs(v(out)[0])
let bw_hz = 0
meas ac bw_hz when relative = 0.70710678 fall=1
if bw_hz le 0
  echo "tia_ac_ldo: no -3 dB point below 100 GHz"
  quit 1
end
let bw_ghz = bw_hz / 1e9
echo "bw_ghz = $&bw_ghz"
echo "zt_ohm = $&zt_ohm"
.endc
.end
