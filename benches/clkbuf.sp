Thiloq clkbuf bench: duty cycle of clk_p and clk_n into the sampling switches at the lowest tank swing

.param swing=0.25 ftank=2e9

vsup vdd 0 {vdd}

* tank at 0.25 V a side, the least that dco_startup allows, through a kit resistor each side
vtp sp 0 sin(0.6 {swing} {ftank} 0 0 0)
vtn sn 0 sin(0.6 {swing} {ftank} 0 0 180)
xrsp sp tank_p 0 rppd w=2u l=0.6u
xrsn sn tank_n 0 rppd w=2u l=0.6u

* top-level wire estimates, of which only the tank routes reach this block
xwires 0 tank_p tank_n 0 0 0 0 0 0 wires

xdut vdd 0 tank_p tank_n clk_p clk_n clkbuf

* ADC sampling switches
* At 156 um the gate takes 150 fF worth of charge over the full swing at tt, with the channel at 0.6 V.
vin ain 0 0.6
xrin ain track 0 rppd w=2u l=0.6u
xswp track clk_p hold_p 0 sg13_lv_nmos w=156u l=0.13u ng=26 as=31.44p ad=29.64p ps=178.5u pd=165.9u
xswn track clk_n hold_n 0 sg13_lv_nmos w=156u l=0.13u ng=26 as=31.44p ad=29.64p ps=178.5u pd=165.9u
xchp hold_p 0 cap_cmim w=18u l=18u
xchn hold_n 0 cap_cmim w=18u l=18u

.tran 10p 20n

.control
set num_threads=1
run
let supply = v(vdd)[0]
let half = supply / 2

* duty over 8 cycles, once the coupling bias has settled
* A failed measure keeps the value its vector had, so every edge has a vector of
* its own, preset to -1, and a missing edge ends the run with exit code 1.
foreach out clk_p clk_n
  let rises = vector(9)
  let falls = vector(8)
  let k = 0
  while k < 9
    let count = k + 1
    set edge = rise_{$out}_$&count
    let $edge = -1
    meas tran $edge when v($out)=$&half rise=$&count td=15n
    if $edge < 0
      echo error: clkbuf bench found no rising edge $&count of $out
      quit 1
    end
    let rises[k] = $edge
    let k = k + 1
  end
  let start = rises[0]
  let k = 0
  while k < 8
    let count = k + 1
    set edge = fall_{$out}_$&count
    let $edge = -1
    meas tran $edge when v($out)=$&half fall=$&count td=$&start
    if $edge < 0
      echo error: clkbuf bench found no falling edge $&count of $out
      quit 1
    end
    let falls[k] = $edge
    let k = k + 1
  end
  let period = (rises[8] - rises[0]) / 8
  let duty_pct = 100 * mean(falls - rises[0,7]) / period
  print duty_pct
end

* supply power, buffer and switch gates
let isup = 1
meas tran isup avg i(vsup) from=15n to=19n
if isup >= 0
  echo error: clkbuf bench has no supply current
  quit 1
end
let power_mw = -1000 * isup * supply
print power_mw
.endc
.end
