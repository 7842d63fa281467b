Thiloq div32 bench: divide ratio at 2.4 GHz and edge order after reset at 2.0 GHz

.param fin=2.4e9
.param swing=0.4
.param trel=8.1n

* supplies
vsup vdd 0 {vdd}
vdut vdd_div 0 {vdd}
vhalf half 0 {vdd/2}

* tank drive through 100 ohm each side
vtp src_p 0 sin({vdd/2} {swing} {fin} 0 0 0)
vtn src_n 0 sin({vdd/2} {swing} {fin} 0 0 180)
rtp src_p tank_p 100
rtn src_n tank_n 100

* reset from the logic through a kit buffer
* The deck starts in reset for a clean operating point, lets the divider run from 0.5 ns
* and asserts reset again at 3 ns, so the release at trel clears a running count.
vrst rst_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 3n {vdd} 3.1n 0 {trel} 0 {trel+100p} {vdd})
xrstbuf rst_n rst_src vdd 0 sg13g2_buf_1

xdut vdd_div 0 tank_p tank_n rst_n clk125 div div32

* loads: phase detector input pair about 10 fF plus 5 fF of wire on div,
* logic input bridge, 16 retiming flops and a clock buffer about 40 fF on clk125
xldiv div 0 cparasitic c=15f
xlclk clk125 0 cparasitic c=40f

.control
set num_threads=1

* ratio at 2.4 GHz, each of four periods counted on its own
tran 8p 70n 0 8p
let f = 2.4e9
let rst_rise = 0
meas tran rst_rise when v(rst_n)=v(half) rise=2
let edges = vector(5)
let n = 0
while n < 5
  let div_rise = 0
  let k = n + 1
  meas tran div_rise when v(div)=v(half) rise=$&k td=$&rst_rise
  let edges[n] = div_rise
  let n = n + 1
end
let worst = 32
let n = 0
while n < 4
  let count = floor((edges[n+1] - edges[n]) * f + 0.5)
  if abs(count - 32) > abs(worst - 32)
    let worst = count
  end
  let n = n + 1
end
echo ratio = $&worst

* edge order at 2.0 GHz
alterparam fin=2.0e9
reset
tran 10p 39n 0 10p
let f = 2.0e9
let rst_rise = 0
let first_rise = 0
let div_rise = 0
meas tran rst_rise when v(rst_n)=v(half) rise=2
meas tran first_rise when v(div)=v(half) rise=1 td=$&rst_rise
meas tran div_rise when v(div)=v(half) rise=2 td=$&rst_rise
let early = div_rise - 2n
let before = div_rise - 6n
let clk_rise = 0
let fall_before = 0
let fall_after = 0
meas tran clk_rise when v(clk125)=v(half) rise=1 td=$&early
meas tran fall_before when v(clk125)=v(half) fall=1 td=$&before
meas tran fall_after when v(clk125)=v(half) fall=1 td=$&div_rise
let supply_power = -v(vdd_div) * vdut#branch
let period_end = div_rise + 16n
meas tran mean_power avg supply_power from=$&div_rise to=$&period_end

let skew_ps = (clk_rise - div_rise) * 1e12
let before_ns = (div_rise - fall_before) * 1e9
let after_ns = (fall_after - div_rise) * 1e9
let power_mw = mean_power * 1e3
let first_cycles = (first_rise - rst_rise) * f
echo clk125_skew_ps = $&skew_ps
echo clk125_fall_before_ns = $&before_ns
echo clk125_fall_after_ns = $&after_ns
echo power_mw = $&power_mw

* first edge at three more release phases, a quarter cycle apart
* The value furthest from 16 is printed. Every tran starts a new plot, so it is carried in a variable.
set worst_first = $&first_cycles
foreach release 8.225n 8.35n 8.475n
  alterparam trel = $release
  reset
  tran 10p 19n 0 10p
  let rst_rise = 0
  let first_rise = 0
  meas tran rst_rise when v(rst_n)=v(half) rise=2
  meas tran first_rise when v(div)=v(half) rise=1 td=$&rst_rise
  let cycles = (first_rise - rst_rise) * 2.0e9
  let worst = $worst_first
  if abs(cycles - 16) > abs(worst - 16)
    let worst = cycles
  end
  set worst_first = $&worst
end
echo first_edge_cycles = $worst_first
.endc

.end
