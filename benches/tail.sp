Thiloq DCO tail settling from the bias enable to the PVT search's first count

* supplies, up before the enable
vcore vdd_core 0 {vdd}
vlogic vdd 0 {vdd}
vbias_sup vdd_bias 0 {vdd}

* controller timing in reference cycles of 16 ns
* fast_cycles is TAIL_FAST_CYCLES of the controller. The first count opens 35 cycles after
* tail_fast falls: one to leave BIAS, SETTLE_CYCLES (32) and two more to open the window.
.param ref_period=16n fast_cycles=127 count_cycles=35 search_cycles=665
.param t_enable=20n
.param t_release={t_enable + fast_cycles*ref_period}
.param t_count={t_release + count_cycles*ref_period}
.param t_search_end={t_count + search_cycles*ref_period}
.param t_stop={t_search_end + 1u}
.csparam ref_period={ref_period}
.csparam fast_cycles={fast_cycles}
.csparam t_release={t_release}
.csparam t_count={t_count}
.csparam t_search_end={t_search_end}
.csparam t_stop={t_stop}
.csparam half={vdd/2}

* bias_en and tail_fast from the controller's output cells, each source holding the complement
* tail_fast is high while the controller is held off, so it is up before the enable. The DC
* values give the settled state for the operating point, bias on and tail_fast low.
v_enable enable_b 0 dc 0 pwl(0 {vdd} {t_enable} {vdd} {t_enable+50p} 0)
x_drive_enable bias_en enable_b vdd 0 sg13g2_inv_1
v_fast fast_b 0 dc {vdd} pwl(0 0 {t_release} 0 {t_release+50p} {vdd})
x_drive_fast tail_fast fast_b vdd 0 sg13g2_inv_1

* bias and its wire to the core
xbias vdd_bias 0 bias_en ib_out bias
vsense_ib ib_out ib dc 0
xwires 0 tank_p tank_n div clk125 clk_ref clk_ref_b early ib wires

* start codes: PVT 16, acquisition 10, tracking 8
v_pvt4 pvt4_b 0 dc 0
x_drive_pvt4 pvt4 pvt4_b vdd 0 sg13g2_inv_1
v_pvt3 pvt3_b 0 dc {vdd}
x_drive_pvt3 pvt3 pvt3_b vdd 0 sg13g2_inv_1
v_pvt2 pvt2_b 0 dc {vdd}
x_drive_pvt2 pvt2 pvt2_b vdd 0 sg13g2_inv_1
v_pvt1 pvt1_b 0 dc {vdd}
x_drive_pvt1 pvt1 pvt1_b vdd 0 sg13g2_inv_1
v_pvt0 pvt0_b 0 dc {vdd}
x_drive_pvt0 pvt0 pvt0_b vdd 0 sg13g2_inv_1
v_acq4 acq4_b 0 dc {vdd}
x_drive_acq4 acq4 acq4_b vdd 0 sg13g2_inv_1
v_acq3 acq3_b 0 dc 0
x_drive_acq3 acq3 acq3_b vdd 0 sg13g2_inv_1
v_acq2 acq2_b 0 dc {vdd}
x_drive_acq2 acq2 acq2_b vdd 0 sg13g2_inv_1
v_acq1 acq1_b 0 dc 0
x_drive_acq1 acq1 acq1_b vdd 0 sg13g2_inv_1
v_acq0 acq0_b 0 dc {vdd}
x_drive_acq0 acq0 acq0_b vdd 0 sg13g2_inv_1
v_trk0 trk0_b 0 dc 0
x_drive_trk0 trk0 trk0_b vdd 0 sg13g2_inv_1
v_trk1 trk1_b 0 dc 0
x_drive_trk1 trk1 trk1_b vdd 0 sg13g2_inv_1
v_trk2 trk2_b 0 dc 0
x_drive_trk2 trk2 trk2_b vdd 0 sg13g2_inv_1
v_trk3 trk3_b 0 dc 0
x_drive_trk3 trk3 trk3_b vdd 0 sg13g2_inv_1
v_trk4 trk4_b 0 dc 0
x_drive_trk4 trk4 trk4_b vdd 0 sg13g2_inv_1
v_trk5 trk5_b 0 dc 0
x_drive_trk5 trk5 trk5_b vdd 0 sg13g2_inv_1
v_trk6 trk6_b 0 dc 0
x_drive_trk6 trk6 trk6_b vdd 0 sg13g2_inv_1
v_trk7 trk7_b 0 dc 0
x_drive_trk7 trk7 trk7_b vdd 0 sg13g2_inv_1
v_trk8 trk8_b 0 dc {vdd}
x_drive_trk8 trk8 trk8_b vdd 0 sg13g2_inv_1
v_trk9 trk9_b 0 dc {vdd}
x_drive_trk9 trk9 trk9_b vdd 0 sg13g2_inv_1
v_trk10 trk10_b 0 dc {vdd}
x_drive_trk10 trk10 trk10_b vdd 0 sg13g2_inv_1
v_trk11 trk11_b 0 dc {vdd}
x_drive_trk11 trk11 trk11_b vdd 0 sg13g2_inv_1
v_trk12 trk12_b 0 dc {vdd}
x_drive_trk12 trk12 trk12_b vdd 0 sg13g2_inv_1
v_trk13 trk13_b 0 dc {vdd}
x_drive_trk13 trk13 trk13_b vdd 0 sg13g2_inv_1
v_trk14 trk14_b 0 dc {vdd}
x_drive_trk14 trk14 trk14_b vdd 0 sg13g2_inv_1
v_trk15 trk15_b 0 dc {vdd}
x_drive_trk15 trk15 trk15_b vdd 0 sg13g2_inv_1

* clk125 stopped low, as while the divider is held in reset
v_clock clock_b 0 dc {vdd}
x_drive_clock clk125 clock_b vdd 0 sg13g2_inv_2

* Flop states, which hold the tracking code of 8. The dynamic nodes otherwise float.
.ic v(xdut.trk0_xs)={vdd} v(xdut.trk0_x)=0 v(xdut.trk0_y)={vdd} v(xdut.trk0_ys)=0 v(xdut.trk0_b)=0 v(xdut.trk0_bs)=0
.ic v(xdut.trk1_xs)={vdd} v(xdut.trk1_x)=0 v(xdut.trk1_y)={vdd} v(xdut.trk1_ys)=0 v(xdut.trk1_b)=0 v(xdut.trk1_bs)=0
.ic v(xdut.trk2_xs)={vdd} v(xdut.trk2_x)=0 v(xdut.trk2_y)={vdd} v(xdut.trk2_ys)=0 v(xdut.trk2_b)=0 v(xdut.trk2_bs)=0
.ic v(xdut.trk3_xs)={vdd} v(xdut.trk3_x)=0 v(xdut.trk3_y)={vdd} v(xdut.trk3_ys)=0 v(xdut.trk3_b)=0 v(xdut.trk3_bs)=0
.ic v(xdut.trk4_xs)={vdd} v(xdut.trk4_x)=0 v(xdut.trk4_y)={vdd} v(xdut.trk4_ys)=0 v(xdut.trk4_b)=0 v(xdut.trk4_bs)=0
.ic v(xdut.trk5_xs)={vdd} v(xdut.trk5_x)=0 v(xdut.trk5_y)={vdd} v(xdut.trk5_ys)=0 v(xdut.trk5_b)=0 v(xdut.trk5_bs)=0
.ic v(xdut.trk6_xs)={vdd} v(xdut.trk6_x)=0 v(xdut.trk6_y)={vdd} v(xdut.trk6_ys)=0 v(xdut.trk6_b)=0 v(xdut.trk6_bs)=0
.ic v(xdut.trk7_xs)={vdd} v(xdut.trk7_x)=0 v(xdut.trk7_y)={vdd} v(xdut.trk7_ys)=0 v(xdut.trk7_b)=0 v(xdut.trk7_bs)=0
.ic v(xdut.trk8_xs)={vdd} v(xdut.trk8_x)={vdd} v(xdut.trk8_y)={vdd} v(xdut.trk8_ys)=0 v(xdut.trk8_b)={vdd} v(xdut.trk8_bs)=0
.ic v(xdut.trk9_xs)={vdd} v(xdut.trk9_x)={vdd} v(xdut.trk9_y)={vdd} v(xdut.trk9_ys)=0 v(xdut.trk9_b)={vdd} v(xdut.trk9_bs)=0
.ic v(xdut.trk10_xs)={vdd} v(xdut.trk10_x)={vdd} v(xdut.trk10_y)={vdd} v(xdut.trk10_ys)=0 v(xdut.trk10_b)={vdd} v(xdut.trk10_bs)=0
.ic v(xdut.trk11_xs)={vdd} v(xdut.trk11_x)={vdd} v(xdut.trk11_y)={vdd} v(xdut.trk11_ys)=0 v(xdut.trk11_b)={vdd} v(xdut.trk11_bs)=0
.ic v(xdut.trk12_xs)={vdd} v(xdut.trk12_x)={vdd} v(xdut.trk12_y)={vdd} v(xdut.trk12_ys)=0 v(xdut.trk12_b)={vdd} v(xdut.trk12_bs)=0
.ic v(xdut.trk13_xs)={vdd} v(xdut.trk13_x)={vdd} v(xdut.trk13_y)={vdd} v(xdut.trk13_ys)=0 v(xdut.trk13_b)={vdd} v(xdut.trk13_bs)=0
.ic v(xdut.trk14_xs)={vdd} v(xdut.trk14_x)={vdd} v(xdut.trk14_y)={vdd} v(xdut.trk14_ys)=0 v(xdut.trk14_b)={vdd} v(xdut.trk14_bs)=0
.ic v(xdut.trk15_xs)={vdd} v(xdut.trk15_x)={vdd} v(xdut.trk15_y)={vdd} v(xdut.trk15_ys)=0 v(xdut.trk15_b)={vdd} v(xdut.trk15_bs)=0

* Without rshunt the flops' floating nodes gave a spurious operating point at ss and -40 C.
* With 1e12 the drawn core's extraction found no operating point at ff, -40 C and 1.14 V
* (gmin and source stepping failed), where 1e10 settles to within 0.2 % of the tail.
.options rshunt=1e10 xtrtol=7
* The operating point failed at ff, -40 C and 1.14 V without a guess for the tail gate.
.nodeset v(xbias.pbias)={vdd-0.51} v(xbias.nbias)=0.26 v(ib)=0.42 v(xdut.tail_gate)=0.42

* Tank held at mid-supply, near its common mode in oscillation, so that nothing oscillates.
* The house step of 8 ps exists for the trapezoidal rule's frequency offset, which does not
* arise here, so the step is capped at 5 ns and the run covers the whole search.
vhold_p tank_p 0 dc {vdd/2}
vhold_n tank_n 0 dc {vdd/2}

xdut vdd_core 0 tank_p tank_n ib pvt4 pvt3 pvt2 pvt1 pvt0 acq4 acq3 acq2 acq1 acq0
+ trk15 trk14 trk13 trk12 trk11 trk10 trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0 clk125 tail_fast dco_core

.save @n.xdut.x_mn_tail.nsg13_lv_nmos[ids] v(xdut.tail_gate) v(ib) v(tail_fast) v(bias_en) vsense_ib#branch

.control
* settled tail with the bias on and tail_fast low
op
let tail_op = @n.xdut.x_mn_tail.nsg13_lv_nmos[ids]
let drop_op = v(ib) - v(xdut.tail_gate)
let ib_op = vsense_ib#branch
set run = $curplot
setplot const
let tail_settled = {$run}.tail_op
let gate_drop_uv = 1e6*{$run}.drop_op
let ib_ua = 1e6*{$run}.ib_op
destroy $run
if tail_settled < 1m
  echo tail: the operating point has no tail current
  quit 1
end

* from the enable through the release and the whole search
tran 1n $&t_stop 0 5n
let tail = @n.xdut.x_mn_tail.nsg13_lv_nmos[ids]
let error = 100*(tail - const.tail_settled)/const.tail_settled
meas tran enable_rise when v(bias_en)=$&half rise=1
meas tran fast_fall when v(tail_fast)=$&half fall=1
meas tran error_count find error at=$&t_count
meas tran error_release find error at=$&t_release
meas tran error_search_end find error at=$&t_search_end
meas tran error_max max error from=$&t_count to=$&t_search_end
meas tran error_min min error from=$&t_count to=$&t_search_end

* tail current against time after the release, for the model's cold start
echo table columns are the time after the release in us then the tail in mA and its error in per cent
foreach after 0 0.25u 0.5u 0.56u 1u 2u 3u 5u 7.5u 10u 11.2u
  let moment = t_release + $after
  meas tran tail_at find tail at=$&moment
  meas tran error_at find error at=$&moment
  let after_us = $after*1e6
  let tail_ma = tail_at*1e3
  echo table $&after_us $&tail_ma $&error_at
end

set run = $curplot
setplot const
let fast_ns = ({$run}.fast_fall - {$run}.enable_rise)*1e9
let release_error_pct = {$run}.error_release
let error_pct = {$run}.error_count
let search_end_error_pct = {$run}.error_search_end
let search_error_max_pct = {$run}.error_max
let search_error_min_pct = {$run}.error_min
let count_after_release_ns = (t_count - t_release)*1e9
let tail_settled_ma = tail_settled*1e3
destroy $run

echo error_pct = $&error_pct
echo release_error_pct = $&release_error_pct
echo search_end_error_pct = $&search_end_error_pct
echo search_error_max_pct = $&search_error_max_pct
echo search_error_min_pct = $&search_error_min_pct
echo tail_settled_ma = $&tail_settled_ma
echo ib_ua = $&ib_ua
echo gate_drop_uv = $&gate_drop_uv
echo fast_cycles = $&fast_cycles
echo fast_ns = $&fast_ns
echo count_after_release_ns = $&count_after_release_ns
.endc
.end
