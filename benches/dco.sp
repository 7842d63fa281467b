Thiloq DCO range, bank steps and amplitude

* supplies, the core on its own source to read its current
.param vcore_v={vdd} steal_a=0
vcore vdd_core 0 {vcore_v}
vlogic vdd 0 {vdd}
.csparam supply={vdd}

* the bias block feeds ib, as in the loop, on its own supply; i_steal trims the reference
* current for the tail runs (positive steals current from the diode)
vbias_sup vdd_bias 0 {vdd}
xtie bias_en vdd_bias 0 sg13g2_tiehi
xbias vdd_bias 0 bias_en ib_out bias
vsense_ib ib_out ib dc 0
x_wire_ib ib 0 cparasitic c=50f
i_steal ib 0 dc {steal_a}

* codes: each bit is driven by a kit inverter, so its source holds the complement
.param trk_units=0 step_units=13 pvt_set=0 acq_set=0
v_pvt4 pvt4_b 0 dc {vdd*(1 - floor(pvt_set/16) + 2*floor(pvt_set/32))}
x_drive_pvt4 pvt4 pvt4_b vdd 0 sg13g2_inv_1
v_pvt3 pvt3_b 0 dc {vdd*(1 - floor(pvt_set/8) + 2*floor(pvt_set/16))}
x_drive_pvt3 pvt3 pvt3_b vdd 0 sg13g2_inv_1
v_pvt2 pvt2_b 0 dc {vdd*(1 - floor(pvt_set/4) + 2*floor(pvt_set/8))}
x_drive_pvt2 pvt2 pvt2_b vdd 0 sg13g2_inv_1
v_pvt1 pvt1_b 0 dc {vdd*(1 - floor(pvt_set/2) + 2*floor(pvt_set/4))}
x_drive_pvt1 pvt1 pvt1_b vdd 0 sg13g2_inv_1
v_pvt0 pvt0_b 0 dc {vdd*(1 - floor(pvt_set/1) + 2*floor(pvt_set/2))}
x_drive_pvt0 pvt0 pvt0_b vdd 0 sg13g2_inv_1
v_acq4 acq4_b 0 dc {vdd*(1 - floor(acq_set/16) + 2*floor(acq_set/32))}
x_drive_acq4 acq4 acq4_b vdd 0 sg13g2_inv_1
v_acq3 acq3_b 0 dc {vdd*(1 - floor(acq_set/8) + 2*floor(acq_set/16))}
x_drive_acq3 acq3 acq3_b vdd 0 sg13g2_inv_1
v_acq2 acq2_b 0 dc {vdd*(1 - floor(acq_set/4) + 2*floor(acq_set/8))}
x_drive_acq2 acq2 acq2_b vdd 0 sg13g2_inv_1
v_acq1 acq1_b 0 dc {vdd*(1 - floor(acq_set/2) + 2*floor(acq_set/4))}
x_drive_acq1 acq1 acq1_b vdd 0 sg13g2_inv_1
v_acq0 acq0_b 0 dc {vdd*(1 - floor(acq_set/1) + 2*floor(acq_set/2))}
x_drive_acq0 acq0 acq0_b vdd 0 sg13g2_inv_1
v_trk0 trk0_b 0 pwl(0 {0 < trk_units ? 0 : vdd} 21n {0 < trk_units ? 0 : vdd} 21.05n {0 < max(trk_units, step_units) ? 0 : vdd} 37n {0 < max(trk_units, step_units) ? 0 : vdd} 37.05n {0 < trk_units ? 0 : vdd})
x_drive_trk0 trk0 trk0_b vdd 0 sg13g2_inv_1
v_trk1 trk1_b 0 pwl(0 {1 < trk_units ? 0 : vdd} 21n {1 < trk_units ? 0 : vdd} 21.05n {1 < max(trk_units, step_units) ? 0 : vdd} 37n {1 < max(trk_units, step_units) ? 0 : vdd} 37.05n {1 < trk_units ? 0 : vdd})
x_drive_trk1 trk1 trk1_b vdd 0 sg13g2_inv_1
v_trk2 trk2_b 0 pwl(0 {2 < trk_units ? 0 : vdd} 21n {2 < trk_units ? 0 : vdd} 21.05n {2 < max(trk_units, step_units) ? 0 : vdd} 37n {2 < max(trk_units, step_units) ? 0 : vdd} 37.05n {2 < trk_units ? 0 : vdd})
x_drive_trk2 trk2 trk2_b vdd 0 sg13g2_inv_1
v_trk3 trk3_b 0 pwl(0 {3 < trk_units ? 0 : vdd} 21n {3 < trk_units ? 0 : vdd} 21.05n {3 < max(trk_units, step_units) ? 0 : vdd} 37n {3 < max(trk_units, step_units) ? 0 : vdd} 37.05n {3 < trk_units ? 0 : vdd})
x_drive_trk3 trk3 trk3_b vdd 0 sg13g2_inv_1
v_trk4 trk4_b 0 pwl(0 {4 < trk_units ? 0 : vdd} 21n {4 < trk_units ? 0 : vdd} 21.05n {4 < max(trk_units, step_units) ? 0 : vdd} 37n {4 < max(trk_units, step_units) ? 0 : vdd} 37.05n {4 < trk_units ? 0 : vdd})
x_drive_trk4 trk4 trk4_b vdd 0 sg13g2_inv_1
v_trk5 trk5_b 0 pwl(0 {5 < trk_units ? 0 : vdd} 21n {5 < trk_units ? 0 : vdd} 21.05n {5 < max(trk_units, step_units) ? 0 : vdd} 37n {5 < max(trk_units, step_units) ? 0 : vdd} 37.05n {5 < trk_units ? 0 : vdd})
x_drive_trk5 trk5 trk5_b vdd 0 sg13g2_inv_1
v_trk6 trk6_b 0 pwl(0 {6 < trk_units ? 0 : vdd} 21n {6 < trk_units ? 0 : vdd} 21.05n {6 < max(trk_units, step_units) ? 0 : vdd} 37n {6 < max(trk_units, step_units) ? 0 : vdd} 37.05n {6 < trk_units ? 0 : vdd})
x_drive_trk6 trk6 trk6_b vdd 0 sg13g2_inv_1
v_trk7 trk7_b 0 pwl(0 {7 < trk_units ? 0 : vdd} 21n {7 < trk_units ? 0 : vdd} 21.05n {7 < max(trk_units, step_units) ? 0 : vdd} 37n {7 < max(trk_units, step_units) ? 0 : vdd} 37.05n {7 < trk_units ? 0 : vdd})
x_drive_trk7 trk7 trk7_b vdd 0 sg13g2_inv_1
v_trk8 trk8_b 0 pwl(0 {8 < trk_units ? 0 : vdd} 21n {8 < trk_units ? 0 : vdd} 21.05n {8 < max(trk_units, step_units) ? 0 : vdd} 37n {8 < max(trk_units, step_units) ? 0 : vdd} 37.05n {8 < trk_units ? 0 : vdd})
x_drive_trk8 trk8 trk8_b vdd 0 sg13g2_inv_1
v_trk9 trk9_b 0 pwl(0 {9 < trk_units ? 0 : vdd} 21n {9 < trk_units ? 0 : vdd} 21.05n {9 < max(trk_units, step_units) ? 0 : vdd} 37n {9 < max(trk_units, step_units) ? 0 : vdd} 37.05n {9 < trk_units ? 0 : vdd})
x_drive_trk9 trk9 trk9_b vdd 0 sg13g2_inv_1
v_trk10 trk10_b 0 pwl(0 {10 < trk_units ? 0 : vdd} 21n {10 < trk_units ? 0 : vdd} 21.05n {10 < max(trk_units, step_units) ? 0 : vdd} 37n {10 < max(trk_units, step_units) ? 0 : vdd} 37.05n {10 < trk_units ? 0 : vdd})
x_drive_trk10 trk10 trk10_b vdd 0 sg13g2_inv_1
v_trk11 trk11_b 0 pwl(0 {11 < trk_units ? 0 : vdd} 21n {11 < trk_units ? 0 : vdd} 21.05n {11 < max(trk_units, step_units) ? 0 : vdd} 37n {11 < max(trk_units, step_units) ? 0 : vdd} 37.05n {11 < trk_units ? 0 : vdd})
x_drive_trk11 trk11 trk11_b vdd 0 sg13g2_inv_1
v_trk12 trk12_b 0 pwl(0 {12 < trk_units ? 0 : vdd} 21n {12 < trk_units ? 0 : vdd} 21.05n {12 < max(trk_units, step_units) ? 0 : vdd} 37n {12 < max(trk_units, step_units) ? 0 : vdd} 37.05n {12 < trk_units ? 0 : vdd})
x_drive_trk12 trk12 trk12_b vdd 0 sg13g2_inv_1
v_trk13 trk13_b 0 pwl(0 {13 < trk_units ? 0 : vdd} 21n {13 < trk_units ? 0 : vdd} 21.05n {13 < max(trk_units, step_units) ? 0 : vdd} 37n {13 < max(trk_units, step_units) ? 0 : vdd} 37.05n {13 < trk_units ? 0 : vdd})
x_drive_trk13 trk13 trk13_b vdd 0 sg13g2_inv_1
v_trk14 trk14_b 0 pwl(0 {14 < trk_units ? 0 : vdd} 21n {14 < trk_units ? 0 : vdd} 21.05n {14 < max(trk_units, step_units) ? 0 : vdd} 37n {14 < max(trk_units, step_units) ? 0 : vdd} 37.05n {14 < trk_units ? 0 : vdd})
x_drive_trk14 trk14 trk14_b vdd 0 sg13g2_inv_1
v_trk15 trk15_b 0 pwl(0 {15 < trk_units ? 0 : vdd} 21n {15 < trk_units ? 0 : vdd} 21.05n {15 < max(trk_units, step_units) ? 0 : vdd} 37n {15 < max(trk_units, step_units) ? 0 : vdd} 37.05n {15 < trk_units ? 0 : vdd})
x_drive_trk15 trk15 trk15_b vdd 0 sg13g2_inv_1

* 125 MHz tracking clock through a kit inverter, first rising edge at 1 ns
v_clock clock_b 0 pulse({vdd} 0 1n 50p 50p 3.95n 8n)
x_drive_clock clk125 clock_b vdd 0 sg13g2_inv_2

* tail filter resistor in circuit, as after start-up
v_fast fast_b 0 dc {vdd}
x_drive_fast tail_fast fast_b vdd 0 sg13g2_inv_1

* Flop states at the operating point, before the first clock edge. The dynamic nodes
* otherwise float, and the operating point fails at low temperature.
.ic v(xdut.trk0_xs)={vdd} v(xdut.trk0_x)={0 < trk_units ? 0 : vdd} v(xdut.trk0_y)={vdd} v(xdut.trk0_ys)=0 v(xdut.trk0_b)={0 < trk_units ? 0 : vdd} v(xdut.trk0_bs)=0
.ic v(xdut.trk1_xs)={vdd} v(xdut.trk1_x)={1 < trk_units ? 0 : vdd} v(xdut.trk1_y)={vdd} v(xdut.trk1_ys)=0 v(xdut.trk1_b)={1 < trk_units ? 0 : vdd} v(xdut.trk1_bs)=0
.ic v(xdut.trk2_xs)={vdd} v(xdut.trk2_x)={2 < trk_units ? 0 : vdd} v(xdut.trk2_y)={vdd} v(xdut.trk2_ys)=0 v(xdut.trk2_b)={2 < trk_units ? 0 : vdd} v(xdut.trk2_bs)=0
.ic v(xdut.trk3_xs)={vdd} v(xdut.trk3_x)={3 < trk_units ? 0 : vdd} v(xdut.trk3_y)={vdd} v(xdut.trk3_ys)=0 v(xdut.trk3_b)={3 < trk_units ? 0 : vdd} v(xdut.trk3_bs)=0
.ic v(xdut.trk4_xs)={vdd} v(xdut.trk4_x)={4 < trk_units ? 0 : vdd} v(xdut.trk4_y)={vdd} v(xdut.trk4_ys)=0 v(xdut.trk4_b)={4 < trk_units ? 0 : vdd} v(xdut.trk4_bs)=0
.ic v(xdut.trk5_xs)={vdd} v(xdut.trk5_x)={5 < trk_units ? 0 : vdd} v(xdut.trk5_y)={vdd} v(xdut.trk5_ys)=0 v(xdut.trk5_b)={5 < trk_units ? 0 : vdd} v(xdut.trk5_bs)=0
.ic v(xdut.trk6_xs)={vdd} v(xdut.trk6_x)={6 < trk_units ? 0 : vdd} v(xdut.trk6_y)={vdd} v(xdut.trk6_ys)=0 v(xdut.trk6_b)={6 < trk_units ? 0 : vdd} v(xdut.trk6_bs)=0
.ic v(xdut.trk7_xs)={vdd} v(xdut.trk7_x)={7 < trk_units ? 0 : vdd} v(xdut.trk7_y)={vdd} v(xdut.trk7_ys)=0 v(xdut.trk7_b)={7 < trk_units ? 0 : vdd} v(xdut.trk7_bs)=0
.ic v(xdut.trk8_xs)={vdd} v(xdut.trk8_x)={8 < trk_units ? 0 : vdd} v(xdut.trk8_y)={vdd} v(xdut.trk8_ys)=0 v(xdut.trk8_b)={8 < trk_units ? 0 : vdd} v(xdut.trk8_bs)=0
.ic v(xdut.trk9_xs)={vdd} v(xdut.trk9_x)={9 < trk_units ? 0 : vdd} v(xdut.trk9_y)={vdd} v(xdut.trk9_ys)=0 v(xdut.trk9_b)={9 < trk_units ? 0 : vdd} v(xdut.trk9_bs)=0
.ic v(xdut.trk10_xs)={vdd} v(xdut.trk10_x)={10 < trk_units ? 0 : vdd} v(xdut.trk10_y)={vdd} v(xdut.trk10_ys)=0 v(xdut.trk10_b)={10 < trk_units ? 0 : vdd} v(xdut.trk10_bs)=0
.ic v(xdut.trk11_xs)={vdd} v(xdut.trk11_x)={11 < trk_units ? 0 : vdd} v(xdut.trk11_y)={vdd} v(xdut.trk11_ys)=0 v(xdut.trk11_b)={11 < trk_units ? 0 : vdd} v(xdut.trk11_bs)=0
.ic v(xdut.trk12_xs)={vdd} v(xdut.trk12_x)={12 < trk_units ? 0 : vdd} v(xdut.trk12_y)={vdd} v(xdut.trk12_ys)=0 v(xdut.trk12_b)={12 < trk_units ? 0 : vdd} v(xdut.trk12_bs)=0
.ic v(xdut.trk13_xs)={vdd} v(xdut.trk13_x)={13 < trk_units ? 0 : vdd} v(xdut.trk13_y)={vdd} v(xdut.trk13_ys)=0 v(xdut.trk13_b)={13 < trk_units ? 0 : vdd} v(xdut.trk13_bs)=0
.ic v(xdut.trk14_xs)={vdd} v(xdut.trk14_x)={14 < trk_units ? 0 : vdd} v(xdut.trk14_y)={vdd} v(xdut.trk14_ys)=0 v(xdut.trk14_b)={14 < trk_units ? 0 : vdd} v(xdut.trk14_bs)=0
.ic v(xdut.trk15_xs)={vdd} v(xdut.trk15_x)={15 < trk_units ? 0 : vdd} v(xdut.trk15_y)={vdd} v(xdut.trk15_ys)=0 v(xdut.trk15_b)={15 < trk_units ? 0 : vdd} v(xdut.trk15_bs)=0
.options rshunt=1e12 xtrtol=7
.nodeset v(xbias.pbias)={vdd-0.51} v(xbias.nbias)=0.26

xdut vdd_core 0 tank_p tank_n ib pvt4 pvt3 pvt2 pvt1 pvt0 acq4 acq3 acq2 acq1 acq0
+ trk15 trk14 trk13 trk12 trk11 trk10 trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0 clk125 tail_fast dco_core
xcoil tank_p tank_n 0 coil

* the top level's loads on the tank, on the logic supply
.include tank_load.sp
xload vdd 0 tank_p tank_n tank_load

* admittance probe for the .ac runs, open in the transients
i_probe tank_n tank_p dc 0 ac 1

* Start. The runs that read a frequency start with the tank at its common mode in
* oscillation, found by a 6 ns run from 0.57 vdd at the same codes and supply, and a 20 mA,
* 120 ps kick across it, as the characterisation does: the AC-coupled gates and plates then
* start near their working point. In 100 ns hand runs of the characterisation's deck at tt,
* 16 ns after such a start the frequency was 0.07 MHz below its value at 85 ns and the supply
* pushing read -30.9 MHz/V (-30.7 at 85 ns), where a start from the quiescent common mode was
* still 1.9 MHz high and read -5.4 MHz/V (-28.8 at 85 ns). The start-up runs (lowest
* frequency, amplitude at 80 % tail) start at rest with 2 mV.
.param cm_start={0.57*vdd} cm_split=0 kick_a=20m
.ic v(tank_p)={cm_start+cm_split} v(tank_n)={cm_start-cm_split}
i_start tank_n tank_p pulse(0 {kick_a} 20p 10p 10p 120p 1)

.control
let omega = 2*pi*2e9
let cap_pvt_bit = vector(5)
let cap_acq_bit = vector(5)

* Every bank out, then 13 tracking units in for two clk125 periods and out again, in one
* run from the common mode in oscillation. Each window spans one clk125 period from 16.5 ns,
* and the unit comes from the middle window against the mean of the outer two, so the
* residual drift drops out.
tran 8p 6n 0 8p
let cm_now = (v(tank_p) + v(tank_n))/2
meas tran cm_run avg cm_now from=3.8n to=5.95n
set run = $curplot
setplot const
let cm_osc = {$run}.cm_run
destroy $run
alterparam cm_start=$&cm_osc
reset
tran 8p 56n 0 8p
let diff = v(tank_p) - v(tank_n)
meas tran a_first when diff=0 rise=1 td=16.5n
meas tran a_last when diff=0 rise=15 td=16.5n
meas tran b_first when diff=0 rise=1 td=32.5n
meas tran b_last when diff=0 rise=15 td=32.5n
meas tran c_first when diff=0 rise=1 td=48.5n
meas tran c_last when diff=0 rise=15 td=48.5n
meas tran i_run avg i(vcore) from=16.5n to=24.5n
let f_before = 14/(a_last - a_first)
let f_in = 14/(b_last - b_first)
let f_after = 14/(c_last - c_first)
set run = $curplot
setplot const
let f_high = {$run}.f_before
let f_thirteen = {$run}.f_in
let f_back = {$run}.f_after
let idd_ma = -1e3*{$run}.i_run
destroy $run
alterparam step_units=0
reset

* .ac susceptance at 2 GHz of every bank bit alone, the coil included
ac lin 1 2e9 2e9
let c_run = imag(1/(v(tank_p) - v(tank_n)))/omega
set run = $curplot
setplot const
let cap_out = {$run}.c_run
destroy $run
foreach bank pvt acq
  foreach i 0 1 2 3 4
    alter v_$bank$i dc = 0
    ac lin 1 2e9 2e9
    let c_run = imag(1/(v(tank_p) - v(tank_n)))/omega
    set run = $curplot
    setplot const
    let cap_{$bank}_bit[$i] = {$run}.c_run - cap_out
    destroy $run
    alter v_$bank$i dc = $&supply
  end
end
let cap_in = cap_out + 5*mean(cap_pvt_bit) + 5*mean(cap_acq_bit)

* lowest frequency, every bank in, from rest
alterparam trk_units=16
let cm_rest = supply/2
alterparam cm_start=$&cm_rest
alterparam cm_split=0.002
alterparam kick_a=0
reset
foreach i 4 3 2 1 0
  alter v_pvt$i dc = 0
  alter v_acq$i dc = 0
end
tran 8p 12n 0 8p
let diff = v(tank_p) - v(tank_n)
meas tran t_first when diff=0 rise=1 td=7n
meas tran t_last when diff=0 rise=8 td=7n
let f_run = 7/(t_last - t_first)
set run = $curplot
setplot const
let f_low = {$run}.f_run
destroy $run

* amplitude with the tail at 80 %, every bank in for the lowest tank Q
op
let i_run = vsense_ib#branch
set run = $curplot
setplot const
let i_ref = {$run}.i_run
destroy $run
let steal = 0.2*i_ref
alter i_steal dc = $&steal
tran 8p 12n 0 8p
let diff = v(tank_p) - v(tank_n)
meas tran swing_high max diff from=9n to=12n
meas tran swing_low min diff from=9n to=12n
let amp_run = (swing_high - swing_low)/2
set run = $curplot
setplot const
let amp_v = {$run}.amp_run
destroy $run

* Small-signal start-up gain at the lowest frequency, tail at 80 %: the conductance the
* pair gives against the tank's own loss, which the .ac with the tail off shows.
ac lin 1 $&f_low $&f_low
let g_run = real(1/(v(tank_p) - v(tank_n)))
set run = $curplot
setplot const
let g_on = {$run}.g_run
destroy $run
let steal = 1.5*i_ref
alter i_steal dc = $&steal
ac lin 1 $&f_low $&f_low
let g_run = real(1/(v(tank_p) - v(tank_n)))
set run = $curplot
setplot const
let g_loss = {$run}.g_run
destroy $run
let startup_gain = (g_loss - g_on)/g_loss
alter i_steal dc = 0

* The tank obeys 1/(2 pi f)^2 = L (c + c_extra), with c the .ac susceptance over omega.
* The dynamic tracking flops sit in whatever state leakage gives them in the operating point,
* which c_extra takes in. The 13-unit window gives the tracking unit, so the three
* frequencies fix L, c_extra and the unit.
let f_zero = (f_high + f_back)/2
let k_high = 1/(2*pi*f_zero)^2
let k_thirteen = 1/(2*pi*f_thirteen)^2
let k_low = 1/(2*pi*f_low)^2
let l_eff = (k_low - k_high - 16*(k_thirteen - k_high)/13)/(cap_in - cap_out)
let trk_unit = (k_thirteen - k_high)/(13*l_eff)
let c_extra = k_high/l_eff - cap_out
let code = vector(32)
let cap_pvt = 0*code
let cap_acq = 0*code
foreach i 0 1 2 3 4
  let weight = 2^$i
  let bit = floor(code/weight) - 2*floor(code/(2*weight))
  let cap_pvt = cap_pvt + bit*cap_pvt_bit[$i]
  let cap_acq = cap_acq + bit*cap_acq_bit[$i]
end

* PVT code nearest 2.000 GHz at acquisition 10 and tracking 8, then the acquisition code
let f_pvt = 1/(2*pi*sqrt(l_eff*(cap_out + c_extra + cap_pvt + cap_acq[10] + 8*trk_unit)))
let miss = abs(f_pvt - 2e9)
let pvt_code = 0
foreach i 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  if miss[$i] < miss[pvt_code]
    let pvt_code = $i
  end
end
let f_acq = 1/(2*pi*sqrt(l_eff*(cap_out + c_extra + cap_pvt[pvt_code] + cap_acq + 8*trk_unit)))
let miss = abs(f_acq - 2e9)
let acq_code = 0
foreach i 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  if miss[$i] < miss[acq_code]
    let acq_code = $i
  end
end

* steps at the operating point, tracking 8, where every bank step scales alike
let c_centre = cap_out + c_extra + cap_pvt[pvt_code] + cap_acq[acq_code] + 8*trk_unit
let f_centre = 1/(2*pi*sqrt(l_eff*c_centre))
let pvt_steps = cap_pvt[1,31] - cap_pvt[0,30]
let acq_steps = cap_acq[1,31] - cap_acq[0,30]
let pvt_step_max = f_centre - 1/(2*pi*sqrt(l_eff*(c_centre + vecmax(pvt_steps))))
let pvt_step_min = f_centre - 1/(2*pi*sqrt(l_eff*(c_centre + vecmin(pvt_steps))))
let acq_step_max = f_centre - 1/(2*pi*sqrt(l_eff*(c_centre + vecmax(acq_steps))))
let acq_step_min = f_centre - 1/(2*pi*sqrt(l_eff*(c_centre + vecmin(acq_steps))))
let acq_span = f_centre - 1/(2*pi*sqrt(l_eff*(c_centre + cap_acq[31])))
let trk_usable = f_centre - 1/(2*pi*sqrt(l_eff*(c_centre + 13*trk_unit)))
let trk_step = f_centre - 1/(2*pi*sqrt(l_eff*(c_centre + trk_unit)))

* Pushing at the centre codes, tracking 8: the core's supply 30 mV either side, then the
* reference current 10 % either side, read as the change of the core's mean current. Each run
* has its own start run for its common mode in oscillation and its own operating point,
* because a supply or tail step moves the gates' and plates' working point too.
let push_f = vector(5)
let push_i = vector(5)
let push_steal = 0*vector(5)
let push_supply = 0*vector(5)
let push_steal[3] = -0.1*i_ref
let push_steal[4] = 0.1*i_ref
let push_supply[1] = 0.03
let push_supply[2] = -0.03
alterparam trk_units=8
alterparam pvt_set=$&pvt_code
alterparam acq_set=$&acq_code
alterparam cm_split=0
alterparam kick_a=20m
let n = 0
while n < 5
  let supply_now = supply + push_supply[n]
  let steal = push_steal[n]
  let cm_guess = 0.57*supply_now
  alterparam vcore_v=$&supply_now
  alterparam steal_a=$&steal
  alterparam cm_start=$&cm_guess
  reset
  tran 8p 6n 0 8p
  let cm_now = (v(tank_p) + v(tank_n))/2
  meas tran cm_run avg cm_now from=3.8n to=5.95n
  set run = $curplot
  setplot const
  let cm_osc = {$run}.cm_run
  destroy $run
  alterparam cm_start=$&cm_osc
  reset
  tran 8p 25n 0 8p
  let diff = v(tank_p) - v(tank_n)
  meas tran t_first when diff=0 rise=1 td=16.5n
  meas tran t_last when diff=0 rise=15 td=16.5n
  meas tran i_run avg i(vcore) from=16.5n to=24.5n
  meas tran v_tail_run avg v(xdut.tail) from=16.5n to=24.5n
  meas tran v_tail_low min v(xdut.tail) from=16.5n to=24.5n
  meas tran v_nbias_run avg v(xdut.nbias) from=16.5n to=24.5n
  let f_run = 14/(t_last - t_first)
  set run = $curplot
  setplot const
  let push_f[n] = {$run}.f_run
  let push_i[n] = -{$run}.i_run
  if n = 0
    let v_tail_osc = {$run}.v_tail_run
    let v_tail_osc_min = {$run}.v_tail_low
    let v_nbias_osc = {$run}.v_nbias_run
  end
  destroy $run
  let n = n + 1
end
alterparam vcore_v=$&supply
alterparam steal_a=0
reset
let supply_push = (push_f[1] - push_f[2])/0.06
let tail_push = (push_f[4] - push_f[3])/(push_i[4] - push_i[3])

* Saturation margins of the tail and of the replica's mirror output at the centre codes, in
* the operating point and with the drain's mean while the core oscillates
op
let vds_tail = v(xdut.tail)
let vdsat_tail = @n.xdut.x_mn_tail.nsg13_lv_nmos[vdss]
let vsd_replica = v(vdd_core) - v(xdut.nbias)
let vsdsat_replica = @n.xdut.x_mp_rep_out.nsg13_lv_pmos[vdss]
set run = $curplot
setplot const
let tail_margin_v = {$run}.vds_tail - {$run}.vdsat_tail
let tail_margin_osc_v = v_tail_osc - {$run}.vdsat_tail
* The margin row reads the tail node's mean; its lowest point over the cycle, printed beside
* it, shows how far the swing takes the tail below saturation at the bottom of each cycle.
let tail_min_osc_v = v_tail_osc_min
let tail_vdsat_v = {$run}.vdsat_tail
let tail_min_margin_osc_v = v_tail_osc_min - {$run}.vdsat_tail
let replica_margin_op_v = {$run}.vsd_replica - {$run}.vsdsat_replica
let replica_margin_osc_v = supply - v_nbias_osc - {$run}.vsdsat_replica
destroy $run
let replica_margin_v = replica_margin_op_v
if replica_margin_osc_v < replica_margin_op_v
  let replica_margin_v = replica_margin_osc_v
end

let fmin_ghz = f_low/1e9
let fmax_ghz = f_high/1e9
let acq_span_over_pvt_step = acq_span/pvt_step_max
let trk_usable_over_acq_step = trk_usable/acq_step_max
let trk_step_khz = trk_step/1e3
let fcentre_ghz = f_centre/1e9
let fcentre_run_ghz = push_f[0]/1e9
let pvt_step_mhz = pvt_step_max/1e6
let pvt_min_step_mhz = pvt_step_min/1e6
let acq_step_mhz = acq_step_max/1e6
let acq_min_step_mhz = acq_step_min/1e6
let acq_span_mhz = acq_span/1e6
let trk_usable_mhz = trk_usable/1e6
let trk_unit_ff = trk_unit*1e15
let pvt_unit_ff = cap_pvt_bit[0]*1e15
let acq_unit_ff = cap_acq_bit[0]*1e15
let drift_khz = (f_back - f_high)/1e3
let supply_push_mhz_per_v = abs(supply_push)/1e6
let supply_push_signed_mhz_per_v = supply_push/1e6
let tail_push_mhz_per_ma = abs(tail_push)/1e9
let tail_push_signed_mhz_per_ma = tail_push/1e9
let ib_ua = i_ref*1e6

echo fmin_ghz = $&fmin_ghz
echo fmax_ghz = $&fmax_ghz
echo acq_span_over_pvt_step = $&acq_span_over_pvt_step
echo trk_usable_over_acq_step = $&trk_usable_over_acq_step
echo trk_step_khz = $&trk_step_khz
echo amp_v = $&amp_v
echo startup_gain = $&startup_gain
echo supply_push_mhz_per_v = $&supply_push_mhz_per_v
echo supply_push_signed_mhz_per_v = $&supply_push_signed_mhz_per_v
echo tail_push_mhz_per_ma = $&tail_push_mhz_per_ma
echo tail_push_signed_mhz_per_ma = $&tail_push_signed_mhz_per_ma
echo tail_margin_v = $&tail_margin_v
echo tail_margin_osc_v = $&tail_margin_osc_v
echo tail_min_osc_v = $&tail_min_osc_v
echo tail_vdsat_v = $&tail_vdsat_v
echo tail_min_margin_osc_v = $&tail_min_margin_osc_v
echo replica_margin_v = $&replica_margin_v
echo replica_margin_op_v = $&replica_margin_op_v
echo replica_margin_osc_v = $&replica_margin_osc_v
echo pvt_code = $&pvt_code
echo acq_code = $&acq_code
echo fcentre_ghz = $&fcentre_ghz
echo fcentre_run_ghz = $&fcentre_run_ghz
echo pvt_step_mhz = $&pvt_step_mhz
echo pvt_min_step_mhz = $&pvt_min_step_mhz
echo acq_step_mhz = $&acq_step_mhz
echo acq_min_step_mhz = $&acq_min_step_mhz
echo acq_span_mhz = $&acq_span_mhz
echo trk_usable_mhz = $&trk_usable_mhz
echo drift_khz = $&drift_khz
echo idd_ma = $&idd_ma
echo ib_ua = $&ib_ua
echo pvt_unit_ff = $&pvt_unit_ff
echo acq_unit_ff = $&acq_unit_ff
echo trk_unit_ff = $&trk_unit_ff
.endc
.end
