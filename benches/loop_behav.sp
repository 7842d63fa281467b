Thiloq behavioural closed loop: Verilog-A DCO, event divider and detector, ctrl through d_cosim

.param ref_delay=2.218n
.param ref_cross=82.9p
.csparam mid={vdd/2}

.include circuits/behavioural/div32_xspice.sp
.include circuits/behavioural/bbpd_xspice.sp

vsup vdd 0 {vdd}

* reference, 62.5 MHz through two kit inverters
* ref_delay places the first divided edge about 45 ps after the reference.
vref ref_src 0 pulse(0 {vdd} {ref_delay} 30p 30p {8n-30p} 16n)
xref1 ref_b ref_src vdd 0 sg13g2_inv_1
xref2 clk_ref ref_b vdd 0 sg13g2_inv_1

* The detector's adc_bridge only sees a crossing at the next time point, and
* the inverter edges are taken in 10 ps steps. vtick puts a time point on each
* rising clk_ref crossing, ref_cross after the source edge (82.9 ps at tt).
vtick tick 0 pulse(0 1 {ref_delay+ref_cross} 0.5p 0.5p 8n 16n)
rtick tick 0 1k

* logic reset
vrst rst_src 0 pulse(0 {vdd} 5n 100p 100p 1 2)
xrst rst_n rst_src vdd 0 sg13g2_buf_1

* DCO
* c_fixed puts 2.000 GHz on this run's presets (PVT 16, ACQ 10, TRK 8). It is
* 17 fF below the model default because trap at 10 ps steps runs the tank
* 2.7 MHz slow.
ndco tank_p tank_n vdd 0 pvt4 pvt3 pvt2 pvt1 pvt0 acq4 acq3 acq2 acq1 acq0
+ trk15 trk14 trk13 trk12 trk11 trk10 trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0 dco
.model dco dco_va l=1n c_fixed=4.900p q=8 amplitude=0.8
.ic v(tank_p)={0.5*vdd+0.4} v(tank_n)={0.5*vdd-0.4}

* divider and detector
xdiv tank_p tank_n div_rst_n clk125 div div32_xspice v_high={vdd} v_mid={vdd/2}
xpd clk_ref div early bbpd_xspice v_high={vdd} v_mid={vdd/2}

* estimated loads: logic input and 16 retiming flops on clk125, detector input on div
xlclk clk125 0 cparasitic c=40f
xldiv div 0 cparasitic c=15f
xlref clk_ref 0 cparasitic c=10f

* ctrl, vectors listed from the top bit down
* bias_en and tail_fast stay event nodes because there is no bias block or tail filter.
ain [rst_n early clk125 clk_ref] [rst_n_l early_l clk125_l clk_ref_l] logic_in
actl [rst_n_l early_l clk125_l clk_ref_l]
+ [tail_fast_l bias_en_l div_rst_n_l
+  trk15_l trk14_l trk13_l trk12_l trk11_l trk10_l trk9_l trk8_l
+  trk7_l trk6_l trk5_l trk4_l trk3_l trk2_l trk1_l trk0_l
+  acq4_l acq3_l acq2_l acq1_l acq0_l pvt4_l pvt3_l pvt2_l pvt1_l pvt0_l] ctl
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/loop_ctrl_behav.vvp"]
+ delay=200p

* Tracking flops of dco_core, on the rising edge of clk125. The DCO model takes
* its code bits directly, so they are placed here to keep the kick latency.
aretime15 trk15_l clk125_l NULL NULL trk15_q trk15_qb retime
aretime14 trk14_l clk125_l NULL NULL trk14_q trk14_qb retime
aretime13 trk13_l clk125_l NULL NULL trk13_q trk13_qb retime
aretime12 trk12_l clk125_l NULL NULL trk12_q trk12_qb retime
aretime11 trk11_l clk125_l NULL NULL trk11_q trk11_qb retime
aretime10 trk10_l clk125_l NULL NULL trk10_q trk10_qb retime
aretime9 trk9_l clk125_l NULL NULL trk9_q trk9_qb retime
aretime8 trk8_l clk125_l NULL NULL trk8_q trk8_qb retime
aretime7 trk7_l clk125_l NULL NULL trk7_q trk7_qb retime
aretime6 trk6_l clk125_l NULL NULL trk6_q trk6_qb retime
aretime5 trk5_l clk125_l NULL NULL trk5_q trk5_qb retime
aretime4 trk4_l clk125_l NULL NULL trk4_q trk4_qb retime
aretime3 trk3_l clk125_l NULL NULL trk3_q trk3_qb retime
aretime2 trk2_l clk125_l NULL NULL trk2_q trk2_qb retime
aretime1 trk1_l clk125_l NULL NULL trk1_q trk1_qb retime
aretime0 trk0_l clk125_l NULL NULL trk0_q trk0_qb retime
.model retime d_dff clk_delay=50p set_delay=50p reset_delay=50p rise_delay=1p fall_delay=1p ic=0

* codes and divider reset back to analog, each through a kit buffer
acodes [pvt4_l pvt3_l pvt2_l pvt1_l pvt0_l acq4_l acq3_l acq2_l acq1_l acq0_l
+  trk15_q trk14_q trk13_q trk12_q trk11_q trk10_q trk9_q trk8_q
+  trk7_q trk6_q trk5_q trk4_q trk3_q trk2_q trk1_q trk0_q div_rst_n_l]
+ [pvt4_a pvt3_a pvt2_a pvt1_a pvt0_a acq4_a acq3_a acq2_a acq1_a acq0_a
+  trk15_a trk14_a trk13_a trk12_a trk11_a trk10_a trk9_a trk8_a
+  trk7_a trk6_a trk5_a trk4_a trk3_a trk2_a trk1_a trk0_a div_rst_n_a] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p
xdivrst div_rst_n div_rst_n_a vdd 0 sg13g2_buf_1
xpvt4 pvt4 pvt4_a vdd 0 sg13g2_buf_1
xpvt3 pvt3 pvt3_a vdd 0 sg13g2_buf_1
xpvt2 pvt2 pvt2_a vdd 0 sg13g2_buf_1
xpvt1 pvt1 pvt1_a vdd 0 sg13g2_buf_1
xpvt0 pvt0 pvt0_a vdd 0 sg13g2_buf_1
xacq4 acq4 acq4_a vdd 0 sg13g2_buf_1
xacq3 acq3 acq3_a vdd 0 sg13g2_buf_1
xacq2 acq2 acq2_a vdd 0 sg13g2_buf_1
xacq1 acq1 acq1_a vdd 0 sg13g2_buf_1
xacq0 acq0 acq0_a vdd 0 sg13g2_buf_1
xtrk15 trk15 trk15_a vdd 0 sg13g2_buf_1
xtrk14 trk14 trk14_a vdd 0 sg13g2_buf_1
xtrk13 trk13 trk13_a vdd 0 sg13g2_buf_1
xtrk12 trk12 trk12_a vdd 0 sg13g2_buf_1
xtrk11 trk11 trk11_a vdd 0 sg13g2_buf_1
xtrk10 trk10 trk10_a vdd 0 sg13g2_buf_1
xtrk9 trk9 trk9_a vdd 0 sg13g2_buf_1
xtrk8 trk8 trk8_a vdd 0 sg13g2_buf_1
xtrk7 trk7 trk7_a vdd 0 sg13g2_buf_1
xtrk6 trk6 trk6_a vdd 0 sg13g2_buf_1
xtrk5 trk5 trk5_a vdd 0 sg13g2_buf_1
xtrk4 trk4 trk4_a vdd 0 sg13g2_buf_1
xtrk3 trk3 trk3_a vdd 0 sg13g2_buf_1
xtrk2 trk2 trk2_a vdd 0 sg13g2_buf_1
xtrk1 trk1 trk1_a vdd 0 sg13g2_buf_1
xtrk0 trk0 trk0_a vdd 0 sg13g2_buf_1

* estimated loads: bank switch gates on pvt and acq, tracking drivers on trk
xlpvt4 pvt4 0 cparasitic c=10f
xlpvt3 pvt3 0 cparasitic c=10f
xlpvt2 pvt2 0 cparasitic c=10f
xlpvt1 pvt1 0 cparasitic c=10f
xlpvt0 pvt0 0 cparasitic c=10f
xlacq4 acq4 0 cparasitic c=10f
xlacq3 acq3 0 cparasitic c=10f
xlacq2 acq2 0 cparasitic c=10f
xlacq1 acq1 0 cparasitic c=10f
xlacq0 acq0 0 cparasitic c=10f
xltrk15 trk15 0 cparasitic c=5f
xltrk14 trk14 0 cparasitic c=5f
xltrk13 trk13 0 cparasitic c=5f
xltrk12 trk12 0 cparasitic c=5f
xltrk11 trk11 0 cparasitic c=5f
xltrk10 trk10 0 cparasitic c=5f
xltrk9 trk9 0 cparasitic c=5f
xltrk8 trk8 0 cparasitic c=5f
xltrk7 trk7 0 cparasitic c=5f
xltrk6 trk6 0 cparasitic c=5f
xltrk5 trk5 0 cparasitic c=5f
xltrk4 trk4 0 cparasitic c=5f
xltrk3 trk3 0 cparasitic c=5f
xltrk2 trk2 0 cparasitic c=5f
xltrk1 trk1 0 cparasitic c=5f
xltrk0 trk0 0 cparasitic c=5f

.control
set num_threads=1
save v(clk_ref) v(div) v(div_rst_n) v(tank_p) v(tank_n)
tran 2p 1.044u 0 10p

* phase error at every reference edge after the divider is released
let cycles = 61
let phase = vector(61)
let cycle = vector(61)
let tdiv = 0
let tref = 0
let k = 0
while k < cycles
  let n = k + 1
  meas tran tdiv when v(div)=$&mid rise=$&n
  let tfrom = tdiv - 8n
  meas tran tref when v(clk_ref)=$&mid rise=1 from=$&tfrom
  let phase[k] = (tdiv - tref) * 1e12
  let k = k + 1
end

* settling
let start = abs(phase[0])
let final = 0
let k = cycles - 8
while k < cycles
  if abs(phase[k]) > final
    let final = abs(phase[k])
  end
  let k = k + 1
end
let settled = cycles
let k = cycles - 1
while k >= 0
  if abs(phase[k]) > 10
    break
  end
  let settled = k
  let k = k - 1
end
echo start_phase_ps = $&start
echo final_phase_ps = $&final
echo settle_cycles = $&settled

* per-cycle log, in a plot of its own so that print lists 61 rows
set loopplot = $curplot
setplot new
let cycle = {$loopplot}.cycle
let phase_ps = {$loopplot}.phase
set noaskquit
set nobreak
print cycle phase_ps > loop_behav_phase.txt
rusage time
.endc

.end
