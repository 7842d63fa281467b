Thiloq bias start-up, tail reference current and output noise

* supply ramp, 0 to vdd in 100 ns, through the supply network resistance
* The DC value serves the operating point and .noise, the ramp serves the transient.
vramp vsrc 0 dc {vdd} ac 1 pwl(0 0 100n {vdd})
rsupply vsrc vdd 2

* enable held high
xtie en vdd 0 sg13g2_tiehi

xdut vdd 0 en ib bias

* DCO tail reference branch, copied from dco_core
vsense ib ib_diode 0
x_mn_ref ib_diode ib_diode 0 0 sg13_lv_nmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
x_rfilter ib tail_gate 0 rhigh w=0.5u l=77u
x_cfilter tail_gate 0 cap_cmim w=206u l=206u
x_mn_fast ib tail_fast tail_gate 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xtail_gates tail_gate 0 cparasitic c=5p   ; tail and replica gates, from a hand .ac at tt

* tail_fast from the sequencer's output cell
* High through the transient, as while the bias starts, and low for the operating point
* and .noise, as after start-up.
vfast_in fast_in 0 dc {vdd} pwl(0 0 1 0)
xfast_drive tail_fast fast_in vdd 0 sg13g2_inv_1

* wire to the DCO core, estimated
xib_wire ib 0 cparasitic c=50f

* current probe for .noise, 1 V per A of diode current
hprobe probe 0 vsense 1

* a second bias held off
xtie_off en_off vdd 0 sg13g2_tielo
xoff vdd 0 en_off ib_off bias
vsense_off ib_off ib_off_diode 0
x_mn_ref_off ib_off_diode ib_off_diode 0 0 sg13_lv_nmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

.control
* start-up
tran 0.5n 2.1u 0 0.5n

* final current, mean of the last 100 ns
let tail_window = time ge 2.0u
let ifinal = mean(i(vsense)*tail_window)/mean(tail_window)

* last time outside a 2 % band
let error = abs(i(vsense) - ifinal)/ifinal
let outside = error gt 0.02
let last_out = vecmax(time*outside)
let settle_ns = (last_out - 100n)*1e9
if settle_ns < 0
  let settle_ns = 0
end

* A bias stuck near zero current is never settled, whatever its band says.
if ifinal < 10u
  let settle_ns = (2.1u - 100n)*1e9
end
echo settle_ns = $&settle_ns

* operating point, tail_fast low
op
let ib_ua = i(vsense)*1e6
let off_na = i(vsense_off)*1e9
let power_mw = -i(vramp)*v(vdd)*1e3
echo ib_ua = $&ib_ua
echo off_na = $&off_na
echo power_mw = $&power_mw

* output noise into the diode
noise v(probe) vramp lin 2 1meg 2meg
let noise_pa_1mhz = noise1.onoise_spectrum[0]*1e12
echo noise_pa_1mhz = $&noise_pa_1mhz
.endc
.end
