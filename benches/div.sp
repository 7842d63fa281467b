Thiloq div32 bench: divide ratio and edge order at 2.4 and 2.0 GHz, first edge after reset

.param fin=2.4e9
.param swing=0.25
.param trel=8.1n

* supplies
vsup vdd 0 {vdd}
vdut vdd_div 0 {vdd}
vhalf half 0 {vdd/2}

* tank at 0.25 V a side, the least that dco_startup allows, through a kit resistor each side
vtp src_p 0 sin({vdd/2} {swing} {fin} 0 0 0)
vtn src_n 0 sin({vdd/2} {swing} {fin} 0 0 180)
xrtp src_p tank_p 0 rppd w=2u l=0.6u
xrtn src_n tank_n 0 rppd w=2u l=0.6u

* reset from the logic through a kit buffer
* The deck starts in reset for a clean operating point, lets the divider run from 0.5 ns
* and asserts reset again at 3 ns, so the release at trel clears a running count.
vrst rst_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 3n {vdd} 3.1n 0 {trel} 0 {trel+100p} {vdd})
xrstbuf rst_n rst_src vdd 0 sg13g2_buf_1

xdut vdd_div 0 tank_p tank_n rst_n clk125 div div32

* top-level wire estimates
xwires 0 tank_p tank_n div clk125 clk_ref clk_ref_b early 0 wires

* detector on div, clocked through refbuf from the loop's reference source
* The reference rises with the divided edges of the 2.0 GHz run at tt, as in lock. At ss
* div comes 0.65 ns after it.
vxo xo 0 pulse(0 {vdd} 15.74n 200p 200p 7.8n 16n)
xrxo xo ref_in 0 rppd w=4u l=0.8u
xref vdd 0 ref_in clk_ref clk_ref_b refbuf
xpd vdd 0 clk_ref clk_ref_b div early bbpd

* clk125 into dco_core's tracking clock buffer, with the core's own wires, and
* into the controller, whose clock input is taken as the same kit buffer
xwcore clk125 0 cparasitic c=20f
xtrkbuf trk_clock clk125 vdd 0 sg13g2_buf_4
xwtrk trk_clock 0 cparasitic c=40f
xctlbuf ctl_clock clk125 vdd 0 sg13g2_buf_4

.control
set num_threads=1
set order = 1

* ratio and edge order at 2.4 and 2.0 GHz
* Five div edges after the release span four divided periods. Each period must
* count 32, every rising div edge must have a rising clk125 edge within a fifth
* of a cycle, clk125 must rise once more in mid-period, and div must be low and
* clk125 high when reset ends. The 2.0 GHz run stays loaded for the rows below.
foreach freq 2.4e9 2.0e9
  alterparam fin = $freq
  reset
  let stop = 9n + 150 / $freq
  tran 8p $&stop 0 8p
  let f = $freq
  let vmid = mean(v(half))
  let slack = 0.2 / f
  let good = 1

  let rst_rise = 0
  meas tran rst_rise when v(rst_n)=v(half) rise=2
  let div_level = vmid
  let clk_level = vmid
  meas tran div_level find v(div) at=$&rst_rise
  meas tran clk_level find v(clk125) at=$&rst_rise
  if div_level >= vmid
    let good = 0
  end
  if clk_level <= vmid
    let good = 0
  end

  let edges = vector(5)
  let n = 0
  while n < 5
    let div_rise = 0
    let k = n + 1
    meas tran div_rise when v(div)=v(half) rise=$&k td=$&rst_rise
    let edges[n] = div_rise
    let n = n + 1
  end
  let count = floor((edges[0] - rst_rise) * f + 0.5)
  if abs(count - 16) > 1
    let good = 0
  end

  let worst = 32
  let n = 0
  while n < 5
    let early = edges[n] - 1n
    let clk_rise = 0
    meas tran clk_rise when v(clk125)=v(half) rise=1 td=$&early
    if abs(clk_rise - edges[n]) > slack
      let good = 0
    end
    if n < 4
      let count = floor((edges[n+1] - edges[n]) * f + 0.5)
      if abs(count - 32) > abs(worst - 32)
        let worst = count
      end
      let late = edges[n] + 1n
      let clk_mid = 0
      meas tran clk_mid when v(clk125)=v(half) rise=1 td=$&late
      if abs(clk_mid - edges[n] - 16 / f) > slack
        let good = 0
      end
    end
    let n = n + 1
  end
  if abs(worst - 32) > 0
    let good = 0
  end
  if f > 2.2e9
    set ratio = $&worst
  end
  if good < 1
    set order = 0
  end
end
echo ratio = $ratio
echo edge_order = $order

* clk125 phase, power and first edge at 2.0 GHz
let div_rise = edges[1]
let first_rise = edges[0]
let early = div_rise - 2n
let before = div_rise - 6n
let clk_rise = 0
let fall_before = 0
let fall_after = 0
meas tran clk_rise when v(clk125)=v(half) rise=1 td=$&early
meas tran fall_before when v(clk125)=v(half) fall=1 td=$&before
meas tran fall_after when v(clk125)=v(half) fall=1 td=$&div_rise
let supply_current = -vdut#branch
let period_end = div_rise + 16n
meas tran mean_current avg supply_current from=$&div_rise to=$&period_end

let skew_ps = (clk_rise - div_rise) * 1e12
let before_ns = (div_rise - fall_before) * 1e9
let after_ns = (fall_after - div_rise) * 1e9
let supply_ua = mean_current * 1e6
let power_mw = mean_current * vmid * 2e3
let first_cycles = (first_rise - rst_rise) * f
echo clk125_skew_ps = $&skew_ps
echo clk125_fall_before_ns = $&before_ns
echo clk125_fall_after_ns = $&after_ns
echo supply_ua = $&supply_ua
echo power_mw = $&power_mw

* first edge at three more release phases, a quarter cycle apart
* The value furthest from 16 is printed. Every tran starts a new plot, so it is carried in a variable.
set worst_first = $&first_cycles
foreach release 8.225n 8.35n 8.475n
  alterparam trel = $release
  reset
  tran 8p 19n 0 8p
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
