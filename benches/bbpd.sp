Thiloq bbpd decision threshold

.param skew = 0
.param edge = 50p

* supplies, the divider's output cell on its own as in the loop
vsupply vdd 0 {vdd}
vdiv_supply vdd_div 0 {vdd}

* 62.5 MHz reference as in the loop, 200 ps edges through the refbuf cell
vxo xo 0 pulse(0 {vdd} 4n 200p 200p 7.8n 16n)
x_xo xo ref_in 0 rppd w=4u l=0.8u
xrefbuf vdd 0 ref_in clk_ref clk_ref_b refbuf

* div edges per cycle: 2 ns early, test, 2 ns late, test
* div falls 1 ns before the reference does. Falling together, they stopped ngspice on its
* time step at ss.
vdiv div_source 0 pwl(0 0
+ 2n 0 {2n+edge} {vdd} 9n {vdd} {9n+edge} 0
+ {20n+skew} 0 {20n+skew+edge} {vdd} {27n+skew} {vdd} {27n+skew+edge} 0
+ 38n 0 {38n+edge} {vdd} 45n {vdd} {45n+edge} 0
+ {52n+skew} 0 {52n+skew+edge} {vdd} {59n+skew} {vdd} {59n+skew+edge} 0)
x_div_source div_source div_drive 0 rppd w=2u l=0.6u

* div32's output cell, fed from two kit inverters in place of the retiming flop
* The edge at div is set by the cell and its load: its 20 to 80 % time came within
* 0.2 ps of a running div32's at tt, ss and ff.
x_flop_first flop_mid div_drive vdd_div 0 sg13g2_inv_1
x_flop_second q4 flop_mid vdd_div 0 sg13g2_inv_1
x_div_cell div q4 vdd_div 0 sg13g2_buf_2

xdut vdd 0 clk_ref clk_ref_b div early bbpd

* top-level wires on div, clk_ref, clk_ref_b and early
xwires 0 0 0 div 0 clk_ref clk_ref_b early 0 wires

* the loop's options and step
.options xtrtol=7 rshunt=1e12

.control
set memory = 0
set seen_early = 0
set seen_late = 0

* source to pin delay, from one run at zero source skew
alterparam skew = 0
reset
tran 8p 65n 0 8p
let half = v(vdd)[0]/2
meas tran tref when v(clk_ref)=$&half rise=2
meas tran tdiv when v(div)=$&half rise=2
let source_to_pin = tdiv - tref
set source_to_pin = "$&source_to_pin"
let p_low = -40e-12 - source_to_pin
let p_high = 40e-12 - source_to_pin
set plow = "$&p_low"
set phigh = "$&p_high"
let p_mid = -source_to_pin
set pmid = "$&p_mid"
set slow = -40e-12
set shigh = 40e-12

* bisection on the source offset
* Every run decides once after an early cycle and once after a late one, so a decision that leans on the last one shows up.
repeat 8
  alterparam skew = $pmid
  reset
  tran 8p 65n 0 8p
  let half = v(vdd)[0]/2
  meas tran tref when v(clk_ref)=$&half rise=2
  meas tran tdiv when v(div)=$&half rise=2
  meas tran early_c1 find v(early) at=32n
  meas tran early_c3 find v(early) at=64n
  let pin_skew = tdiv - tref
  if (early_c1 gt half) & (early_c3 gt half)
    set plow = "$pmid"
    set slow = "$&pin_skew"
    set seen_early = 1
  else
    set phigh = "$pmid"
    set shigh = "$&pin_skew"
    set seen_late = 1
  end
  if (early_c1 gt half) ne (early_c3 gt half)
    let count = $memory + 1
    set memory = "$&count"
  end
  let next = ($plow + $phigh)/2
  set pmid = "$&next"
end

let offset_ps = ($slow + $shigh)/2*1e12
* width of the last bracket, the search's floor rather than the latch's resolution
let bracket_ps = ($shigh - $slow)*1e12
set offset_ps = "$&offset_ps"
set bracket_ps = "$&bracket_ps"

* The delay from source to pin moves with the skew (kickback from the latch), so the checks
* take it from the last bracket.
let local_delay = ($slow - $plow + $shigh - $phigh)/2
set source_to_pin = "$&local_delay"

* div 5 ps early and 5 ps late at the pins, each run once more with the source moved by the
* miss if the first run lands inside 5 ps
foreach side -1 1
  let p_check = $side*5e-12 - $source_to_pin
  set pcheck = "$&p_check"
  set tries = 0
  set inside = 1
  while ($inside > 0) & ($tries < 2)
    alterparam skew = $pcheck
    reset
    tran 8p 65n 0 8p
    let half = v(vdd)[0]/2
    meas tran tref when v(clk_ref)=$&half rise=2
    meas tran tdiv when v(div)=$&half rise=2
    meas tran early_c1 find v(early) at=32n
    meas tran early_c3 find v(early) at=64n
    let skew_now = tdiv - tref
    let inside_now = $side*skew_now lt 5e-12
    let p_next = $pcheck + $side*5.05e-12 - skew_now
    let tries_next = $tries + 1
    set inside = "$&inside_now"
    set pcheck = "$&p_next"
    set tries = "$&tries_next"
  end
  let skew_ps = skew_now*1e12
  if $side < 0
    let early_when_early = (early_c1 gt half) & (early_c3 gt half)
    set skew_early_ps = "$&skew_ps"
    set early_when_early = "$&early_when_early"
  else
    let early_when_late = (early_c1 gt half) | (early_c3 gt half)
    set skew_late_ps = "$&skew_ps"
    set early_when_late = "$&early_when_late"
  end
end

echo offset_ps = $offset_ps
echo bracket_ps = $bracket_ps
echo memory_runs = $memory
let found = $seen_early * $seen_late
echo bracket_found = $&found
echo skew_early_ps = $skew_early_ps
echo early_when_early = $early_when_early
echo skew_late_ps = $skew_late_ps
echo early_when_late = $early_when_late
.endc
.end
