* Thiloq closed loop: every analog block as transistors, the controller through d_cosim
* Template of the loop, inlock and agree benches, which set the reference, the presets, the
* operating point, the saves and the run from their own characterisation and probes.
.include build/xschem/thiloq_analog.spice

* supplies, one a block group so that each one's power is seen
vdco vdd_dco 0 {vdd}
vdiv vdd_div 0 {vdd}
vref vdd_ref 0 {vdd}
vbias vdd_bias 0 {vdd}
vbuf vdd_buf 0 {vdd}
vlogic vdd_logic 0 {vdd}

* 62.5 MHz crystal oscillator output, 200 ps edges through 50 ohm
* The divider is released on a falling reference edge, and its first edge comes
* 16 DCO cycles after the next DCO edge, so the start phase depends on where the
* free-running DCO is at the release. ref_rise moves the rising edges alone, which
* leaves the release and the DCO before it as they were: each picosecond later
* takes one off the first compared edge's error. The benches set both from a probe.
.param ref_delay=0 ref_rise=0
vxo xo 0 pulse(0 {vdd} {ref_delay+ref_rise} 200p 200p {7.8n-ref_rise} 16n)
xrxo xo ref_in 0 rppd w=4u l=0.8u

* analog top level
xtop vdd_dco vdd_div vdd_ref vdd_bias vdd_buf 0 ref_in bias_en tail_fast div_rst_n
+ pvt4 pvt3 pvt2 pvt1 pvt0 acq4 acq3 acq2 acq1 acq0
+ trk15 trk14 trk13 trk12 trk11 trk10 trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0
+ clk_ref clk125 div early clk_p clk_n thiloq_analog

* ADC sampling switches on the buffer outputs, 150 fF of gate each
vain ain 0 0.6
xrain ain track 0 rppd w=2u l=0.6u
xswp track clk_p hold_p 0 sg13_lv_nmos w=156u l=0.13u ng=26 as=31.44p ad=29.64p ps=178.5u pd=165.9u
xswn track clk_n hold_n 0 sg13_lv_nmos w=156u l=0.13u ng=26 as=31.44p ad=29.64p ps=178.5u pd=165.9u
xchp hold_p 0 cap_cmim w=18u l=18u
xchn hold_n 0 cap_cmim w=18u l=18u

* controller reset, released after 2 ns
vrst rst 0 pwl(0 0 2n 0 2.1n {vdd})

* input bridges at the logic's pins
ain [clk_ref clk125 early rst] [clk_ref_d clk125_d early_d rst_n_d] to_bits
.model to_bits adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* controller, compiled by the bench with its presets into the deck's folder
.model ctl d_cosim delay=100p simulation="ivlng" sim_args=["loop_ctrl.vvp"]
actl [rst_n_d early_d clk125_d clk_ref_d] [~tail_fast_d ~bias_en_d ~div_rst_n_d ~trk15_d ~trk14_d ~trk13_d ~trk12_d ~trk11_d ~trk10_d ~trk9_d ~trk8_d ~trk7_d ~trk6_d ~trk5_d ~trk4_d ~trk3_d ~trk2_d ~trk1_d ~trk0_d ~acq4_d ~acq3_d ~acq2_d ~acq1_d ~acq0_d ~pvt4_d ~pvt3_d ~pvt2_d ~pvt1_d ~pvt0_d] ctl

* Output bridges, each into a kit inverter on the logic supply. The outputs are
* inverted at the d_cosim pins, which saves two devices a pin against a buffer.
adac [tail_fast_d bias_en_d div_rst_n_d trk15_d trk14_d trk13_d trk12_d trk11_d trk10_d trk9_d trk8_d trk7_d trk6_d trk5_d trk4_d trk3_d trk2_d trk1_d trk0_d acq4_d acq3_d acq2_d acq1_d acq0_d pvt4_d pvt3_d pvt2_d pvt1_d pvt0_d]
+ [tail_fast_l bias_en_l div_rst_n_l trk15_l trk14_l trk13_l trk12_l trk11_l trk10_l trk9_l trk8_l trk7_l trk6_l trk5_l trk4_l trk3_l trk2_l trk1_l trk0_l acq4_l acq3_l acq2_l acq1_l acq0_l pvt4_l pvt3_l pvt2_l pvt1_l pvt0_l] to_volts
xb_tail_fast tail_fast tail_fast_l vdd_logic 0 sg13g2_inv_1
xb_bias_en bias_en bias_en_l vdd_logic 0 sg13g2_inv_1
xb_div_rst_n div_rst_n div_rst_n_l vdd_logic 0 sg13g2_inv_1
xb_trk15 trk15 trk15_l vdd_logic 0 sg13g2_inv_1
xb_trk14 trk14 trk14_l vdd_logic 0 sg13g2_inv_1
xb_trk13 trk13 trk13_l vdd_logic 0 sg13g2_inv_1
xb_trk12 trk12 trk12_l vdd_logic 0 sg13g2_inv_1
xb_trk11 trk11 trk11_l vdd_logic 0 sg13g2_inv_1
xb_trk10 trk10 trk10_l vdd_logic 0 sg13g2_inv_1
xb_trk9 trk9 trk9_l vdd_logic 0 sg13g2_inv_1
xb_trk8 trk8 trk8_l vdd_logic 0 sg13g2_inv_1
xb_trk7 trk7 trk7_l vdd_logic 0 sg13g2_inv_1
xb_trk6 trk6 trk6_l vdd_logic 0 sg13g2_inv_1
xb_trk5 trk5 trk5_l vdd_logic 0 sg13g2_inv_1
xb_trk4 trk4 trk4_l vdd_logic 0 sg13g2_inv_1
xb_trk3 trk3 trk3_l vdd_logic 0 sg13g2_inv_1
xb_trk2 trk2 trk2_l vdd_logic 0 sg13g2_inv_1
xb_trk1 trk1 trk1_l vdd_logic 0 sg13g2_inv_1
xb_trk0 trk0 trk0_l vdd_logic 0 sg13g2_inv_1
xb_acq4 acq4 acq4_l vdd_logic 0 sg13g2_inv_1
xb_acq3 acq3 acq3_l vdd_logic 0 sg13g2_inv_1
xb_acq2 acq2 acq2_l vdd_logic 0 sg13g2_inv_1
xb_acq1 acq1 acq1_l vdd_logic 0 sg13g2_inv_1
xb_acq0 acq0 acq0_l vdd_logic 0 sg13g2_inv_1
xb_pvt4 pvt4 pvt4_l vdd_logic 0 sg13g2_inv_1
xb_pvt3 pvt3 pvt3_l vdd_logic 0 sg13g2_inv_1
xb_pvt2 pvt2 pvt2_l vdd_logic 0 sg13g2_inv_1
xb_pvt1 pvt1 pvt1_l vdd_logic 0 sg13g2_inv_1
xb_pvt0 pvt0 pvt0_l vdd_logic 0 sg13g2_inv_1
.model to_volts dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* Operating point at the presets
* The d_cosim outputs are still 0 when the operating point is solved, so the
* controller's reset state (bias on, tail filter in, divider held, preset codes),
* the flop states and the bias's working point are given here. The tracking flops
* hold the preset integral's whole units until the first clk125 edge.
.param pvt_code=16 acq_code=10 trk_units=8
.ic v(bias_en)={vdd} v(tail_fast)=0 v(div_rst_n)=0
.ic v(pvt4)={vdd*(floor(pvt_code/16)-2*floor(pvt_code/32))} v(pvt3)={vdd*(floor(pvt_code/8)-2*floor(pvt_code/16))}
.ic v(pvt2)={vdd*(floor(pvt_code/4)-2*floor(pvt_code/8))} v(pvt1)={vdd*(floor(pvt_code/2)-2*floor(pvt_code/4))}
.ic v(pvt0)={vdd*(pvt_code-2*floor(pvt_code/2))}
.ic v(acq4)={vdd*(floor(acq_code/16)-2*floor(acq_code/32))} v(acq3)={vdd*(floor(acq_code/8)-2*floor(acq_code/16))}
.ic v(acq2)={vdd*(floor(acq_code/4)-2*floor(acq_code/8))} v(acq1)={vdd*(floor(acq_code/2)-2*floor(acq_code/4))}
.ic v(acq0)={vdd*(acq_code-2*floor(acq_code/2))}
.ic v(trk0)={0 < trk_units ? vdd : 0} v(xtop.xdco.trk0_xs)={vdd} v(xtop.xdco.trk0_x)={0 < trk_units ? 0 : vdd} v(xtop.xdco.trk0_y)={vdd} v(xtop.xdco.trk0_ys)=0 v(xtop.xdco.trk0_b)={0 < trk_units ? 0 : vdd} v(xtop.xdco.trk0_bs)=0
.ic v(trk1)={1 < trk_units ? vdd : 0} v(xtop.xdco.trk1_xs)={vdd} v(xtop.xdco.trk1_x)={1 < trk_units ? 0 : vdd} v(xtop.xdco.trk1_y)={vdd} v(xtop.xdco.trk1_ys)=0 v(xtop.xdco.trk1_b)={1 < trk_units ? 0 : vdd} v(xtop.xdco.trk1_bs)=0
.ic v(trk2)={2 < trk_units ? vdd : 0} v(xtop.xdco.trk2_xs)={vdd} v(xtop.xdco.trk2_x)={2 < trk_units ? 0 : vdd} v(xtop.xdco.trk2_y)={vdd} v(xtop.xdco.trk2_ys)=0 v(xtop.xdco.trk2_b)={2 < trk_units ? 0 : vdd} v(xtop.xdco.trk2_bs)=0
.ic v(trk3)={3 < trk_units ? vdd : 0} v(xtop.xdco.trk3_xs)={vdd} v(xtop.xdco.trk3_x)={3 < trk_units ? 0 : vdd} v(xtop.xdco.trk3_y)={vdd} v(xtop.xdco.trk3_ys)=0 v(xtop.xdco.trk3_b)={3 < trk_units ? 0 : vdd} v(xtop.xdco.trk3_bs)=0
.ic v(trk4)={4 < trk_units ? vdd : 0} v(xtop.xdco.trk4_xs)={vdd} v(xtop.xdco.trk4_x)={4 < trk_units ? 0 : vdd} v(xtop.xdco.trk4_y)={vdd} v(xtop.xdco.trk4_ys)=0 v(xtop.xdco.trk4_b)={4 < trk_units ? 0 : vdd} v(xtop.xdco.trk4_bs)=0
.ic v(trk5)={5 < trk_units ? vdd : 0} v(xtop.xdco.trk5_xs)={vdd} v(xtop.xdco.trk5_x)={5 < trk_units ? 0 : vdd} v(xtop.xdco.trk5_y)={vdd} v(xtop.xdco.trk5_ys)=0 v(xtop.xdco.trk5_b)={5 < trk_units ? 0 : vdd} v(xtop.xdco.trk5_bs)=0
.ic v(trk6)={6 < trk_units ? vdd : 0} v(xtop.xdco.trk6_xs)={vdd} v(xtop.xdco.trk6_x)={6 < trk_units ? 0 : vdd} v(xtop.xdco.trk6_y)={vdd} v(xtop.xdco.trk6_ys)=0 v(xtop.xdco.trk6_b)={6 < trk_units ? 0 : vdd} v(xtop.xdco.trk6_bs)=0
.ic v(trk7)={7 < trk_units ? vdd : 0} v(xtop.xdco.trk7_xs)={vdd} v(xtop.xdco.trk7_x)={7 < trk_units ? 0 : vdd} v(xtop.xdco.trk7_y)={vdd} v(xtop.xdco.trk7_ys)=0 v(xtop.xdco.trk7_b)={7 < trk_units ? 0 : vdd} v(xtop.xdco.trk7_bs)=0
.ic v(trk8)={8 < trk_units ? vdd : 0} v(xtop.xdco.trk8_xs)={vdd} v(xtop.xdco.trk8_x)={8 < trk_units ? 0 : vdd} v(xtop.xdco.trk8_y)={vdd} v(xtop.xdco.trk8_ys)=0 v(xtop.xdco.trk8_b)={8 < trk_units ? 0 : vdd} v(xtop.xdco.trk8_bs)=0
.ic v(trk9)={9 < trk_units ? vdd : 0} v(xtop.xdco.trk9_xs)={vdd} v(xtop.xdco.trk9_x)={9 < trk_units ? 0 : vdd} v(xtop.xdco.trk9_y)={vdd} v(xtop.xdco.trk9_ys)=0 v(xtop.xdco.trk9_b)={9 < trk_units ? 0 : vdd} v(xtop.xdco.trk9_bs)=0
.ic v(trk10)={10 < trk_units ? vdd : 0} v(xtop.xdco.trk10_xs)={vdd} v(xtop.xdco.trk10_x)={10 < trk_units ? 0 : vdd} v(xtop.xdco.trk10_y)={vdd} v(xtop.xdco.trk10_ys)=0 v(xtop.xdco.trk10_b)={10 < trk_units ? 0 : vdd} v(xtop.xdco.trk10_bs)=0
.ic v(trk11)={11 < trk_units ? vdd : 0} v(xtop.xdco.trk11_xs)={vdd} v(xtop.xdco.trk11_x)={11 < trk_units ? 0 : vdd} v(xtop.xdco.trk11_y)={vdd} v(xtop.xdco.trk11_ys)=0 v(xtop.xdco.trk11_b)={11 < trk_units ? 0 : vdd} v(xtop.xdco.trk11_bs)=0
.ic v(trk12)={12 < trk_units ? vdd : 0} v(xtop.xdco.trk12_xs)={vdd} v(xtop.xdco.trk12_x)={12 < trk_units ? 0 : vdd} v(xtop.xdco.trk12_y)={vdd} v(xtop.xdco.trk12_ys)=0 v(xtop.xdco.trk12_b)={12 < trk_units ? 0 : vdd} v(xtop.xdco.trk12_bs)=0
.ic v(trk13)={13 < trk_units ? vdd : 0} v(xtop.xdco.trk13_xs)={vdd} v(xtop.xdco.trk13_x)={13 < trk_units ? 0 : vdd} v(xtop.xdco.trk13_y)={vdd} v(xtop.xdco.trk13_ys)=0 v(xtop.xdco.trk13_b)={13 < trk_units ? 0 : vdd} v(xtop.xdco.trk13_bs)=0
.ic v(trk14)={14 < trk_units ? vdd : 0} v(xtop.xdco.trk14_xs)={vdd} v(xtop.xdco.trk14_x)={14 < trk_units ? 0 : vdd} v(xtop.xdco.trk14_y)={vdd} v(xtop.xdco.trk14_ys)=0 v(xtop.xdco.trk14_b)={14 < trk_units ? 0 : vdd} v(xtop.xdco.trk14_bs)=0
.ic v(trk15)={15 < trk_units ? vdd : 0} v(xtop.xdco.trk15_xs)={vdd} v(xtop.xdco.trk15_x)={15 < trk_units ? 0 : vdd} v(xtop.xdco.trk15_y)={vdd} v(xtop.xdco.trk15_ys)=0 v(xtop.xdco.trk15_b)={15 < trk_units ? 0 : vdd} v(xtop.xdco.trk15_bs)=0
.ic v(xtop.xbias.pbias)={vdd-0.51} v(xtop.xbias.nbias)=0.26

* oscillator kick, 10 mV about the tank's common mode in oscillation
.ic v(xtop.tank_p)={0.57*vdd+0.005} v(xtop.tank_n)={0.57*vdd-0.005}

* Every deck that holds the DCO runs with the same 8 ps maximum step, so the
* trapezoidal rule's frequency offset is the same in the bank tables and here.
* The bridges would otherwise drop trtol to 1.
.options xtrtol=7 rshunt=1e12
.save v(clk_ref) v(div) v(early) v(clk125) v(xtop.tank_p) v(xtop.tank_n)
* the benches set the run's length
.tran 8p 100n 0 8p

.control
set num_threads=1
run
let tank = v(xtop.tank_p) - v(xtop.tank_n)
set wr_singlescale
set wr_vecnames
wrdata loop.txt clk_ref div early clk125 tank
.endc
