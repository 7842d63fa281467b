Thiloq bias start-up and settling

* supply ramp, 0 to vdd in 100 ns, through the supply network resistance
vramp vsrc 0 pwl(0 0 100n {vdd})
rsupply vsrc vdd 2

* enable held high
xtie en vdd 0 sg13g2_tiehi

xdut vdd 0 en ib bias

* DCO tail reference and its gate filter, as drawn in dco_core
vsense ib ib_diode 0
xtail_diode ib_diode ib_diode 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xtail_r ib_diode tail_gate 0 rppd w=0.5u l=40u
xtail_c tail_gate 0 cap_cmim w=36u l=36u

* wire to the DCO core, estimated
xib_wire ib 0 cparasitic c=50f

.control
tran 0.5n 2.1u 0 0.5n

* final current, mean of the last 100 ns
let tail_window = time ge 2.0u
let ifinal = mean(i(vsense)*tail_window)/mean(tail_window)
let ib_ua = ifinal*1e6

* last time outside a 2 % band
let error = abs(i(vsense) - ifinal)/ifinal
let outside = error gt 0.02
let last_out = vecmax(time*outside)
let settle_ns = (last_out - 100n)*1e9
if settle_ns < 0
  let settle_ns = 0
end

* A bias stuck near zero current is never settled, whatever its band says.
if ib_ua < 10
  let settle_ns = (2.1u - 100n)*1e9
end

echo settle_ns = $&settle_ns
echo ib_ua = $&ib_ua
.endc
.end
