* tia_zin: input impedance from 1 kHz to 1 GHz, with and without the 0.5 pF at the input

.csparam supply = {vtia}

Vtia vdd 0 {vtia}
Ibias ibias 0 20u
Vsub sub! 0 0
Iin 0 in dc 0 ac 1
Cin in 0 0.5p
Cout out 0 50f

Xdut in out vdd 0 ibias tia

.control
op
let off = 1
let off = v(in) lt 0.2 | v(in) gt supply - 0.05
if off
  echo "tia_zin: input off its working point, v(in) = $&v(in)"
  quit 1
end

* the source is 1 A, so v(in) reads in ohm
ac dec 100 1k 1g
set wr_singlescale
set wr_vecnames
wrdata zin.txt v(in)
let zin_max_ohm = 0
let zin_max_ohm = vecmax(abs(v(in)))
let rin_1khz_ohm = real(v(in)[0])
set zin_max = "$&zin_max_ohm"
set rin = "$&rin_1khz_ohm"

* the tia alone, Cin set to zero for the second sweep
alter Cin 0
ac dec 100 1k 1g
wrdata zin_alone.txt v(in)
let zin_tia_max_ohm = 0
let zin_tia_max_ohm = vecmax(abs(v(in)))

if $zin_max le 0 | zin_tia_max_ohm le 0
  echo "tia_zin: no input impedance measured"
  quit 1
end
echo "zin_max_ohm = $zin_max"
echo "zin_tia_max_ohm = $&zin_tia_max_ohm"
echo "rin_1khz_ohm = $rin"
.endc
.end
