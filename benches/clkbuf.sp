* clkbuf bench: duty cycle and power at 2.000 GHz into two sampling switches

vsup vdd 0 {vdd}

* tank, 0.4 V peak a side around 0.6 V, 100 ohm source
.param swing=0.4 ftank=2e9
vtp sp 0 sin(0.6 {swing} {ftank} 0 0 0)
vtn sn 0 sin(0.6 {swing} {ftank} 0 0 180)
xrsp sp tank_p 0 rppd w=2u l=0.6u
xrsn sn tank_n 0 rppd w=2u l=0.6u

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
run
let supply = v(vdd)[0]
let half = supply/2
let rises = vector(9)
let falls = vector(8)

* duty over 8 cycles, once the coupling bias has settled
foreach out clk_p clk_n
  let k = 0
  while k < 9
    let count = k + 1
    meas tran edge when v($out)=$&half rise=$&count td=15n
    let rises[k] = edge
    let k = k + 1
  end
  let start = rises[0]
  let k = 0
  while k < 8
    let count = k + 1
    meas tran edge when v($out)=$&half fall=$&count td=$&start
    let falls[k] = edge
    let k = k + 1
  end
  let period = (rises[8] - rises[0])/8
  let duty_pct = 100*mean(falls - rises[0,7])/period
  print duty_pct
end

* supply power, buffer and switch gates
meas tran isup avg i(vsup) from=15n to=19n
let power_mw = -1000*isup*supply
print power_mw
.endc
.end
