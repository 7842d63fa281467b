* Thiloq closed loop: every analog block as transistors, the controller through d_cosim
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
* free-running DCO is at the release. ref_delay moves the whole reference
* against the DCO and sets that start phase: 8.085, 8.11 and 8.135 ns gave
* 72, 48 and 1022 ps in 188 ns runs of this deck, the last past the wrap.
.param ref_delay=8.11n
vxo xo 0 pulse(0 {vdd} {ref_delay} 200p 200p 7.8n 16n)
xrxo xo ref_in 0 rppd w=4u l=0.8u

* analog top level
xtop vdd_dco vdd_div vdd_ref vdd_bias vdd_buf 0 ref_in bias_en div_rst_n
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

* controller, built by make rtl with the loop bench's presets
.model ctl d_cosim delay=100p simulation="ivlng" sim_args=["$ROOT/build/rtl/loop_ctrl.vvp"]
actl [rst_n_d early_d clk125_d clk_ref_d] [~bias_en_d ~div_rst_n_d ~trk15_d ~trk14_d ~trk13_d ~trk12_d ~trk11_d ~trk10_d ~trk9_d ~trk8_d ~trk7_d ~trk6_d ~trk5_d ~trk4_d ~trk3_d ~trk2_d ~trk1_d ~trk0_d ~acq4_d ~acq3_d ~acq2_d ~acq1_d ~acq0_d ~pvt4_d ~pvt3_d ~pvt2_d ~pvt1_d ~pvt0_d] ctl

* Output bridges, each into a kit inverter on the logic supply. The outputs are
* inverted at the d_cosim pins, which saves two devices a pin against a buffer.
adac [bias_en_d div_rst_n_d trk15_d trk14_d trk13_d trk12_d trk11_d trk10_d trk9_d trk8_d trk7_d trk6_d trk5_d trk4_d trk3_d trk2_d trk1_d trk0_d acq4_d acq3_d acq2_d acq1_d acq0_d pvt4_d pvt3_d pvt2_d pvt1_d pvt0_d]
+ [bias_en_l div_rst_n_l trk15_l trk14_l trk13_l trk12_l trk11_l trk10_l trk9_l trk8_l trk7_l trk6_l trk5_l trk4_l trk3_l trk2_l trk1_l trk0_l acq4_l acq3_l acq2_l acq1_l acq0_l pvt4_l pvt3_l pvt2_l pvt1_l pvt0_l] to_volts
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
* controller's reset state (bias on, divider held, preset codes) and the settled
* bias are given here. Codes are those of benches/loop_ctrl.sv.
.param pvt_code=16 acq_code=22 trk_units=4
.ic v(bias_en)={vdd} v(div_rst_n)=0
.ic v(pvt4)={vdd*(floor(pvt_code/16)-2*floor(pvt_code/32))} v(pvt3)={vdd*(floor(pvt_code/8)-2*floor(pvt_code/16))}
.ic v(pvt2)={vdd*(floor(pvt_code/4)-2*floor(pvt_code/8))} v(pvt1)={vdd*(floor(pvt_code/2)-2*floor(pvt_code/4))}
.ic v(pvt0)={vdd*(pvt_code-2*floor(pvt_code/2))}
.ic v(acq4)={vdd*(floor(acq_code/16)-2*floor(acq_code/32))} v(acq3)={vdd*(floor(acq_code/8)-2*floor(acq_code/16))}
.ic v(acq2)={vdd*(floor(acq_code/4)-2*floor(acq_code/8))} v(acq1)={vdd*(floor(acq_code/2)-2*floor(acq_code/4))}
.ic v(acq0)={vdd*(acq_code-2*floor(acq_code/2))}
.ic v(trk0)={vdd*(trk_units>0)} v(trk1)={vdd*(trk_units>1)} v(trk2)={vdd*(trk_units>2)} v(trk3)={vdd*(trk_units>3)}
.ic v(trk4)={vdd*(trk_units>4)} v(trk5)={vdd*(trk_units>5)} v(trk6)={vdd*(trk_units>6)} v(trk7)={vdd*(trk_units>7)}
.ic v(trk8)={vdd*(trk_units>8)} v(trk9)={vdd*(trk_units>9)} v(trk10)={vdd*(trk_units>10)} v(trk11)={vdd*(trk_units>11)}
.ic v(trk12)={vdd*(trk_units>12)} v(trk13)={vdd*(trk_units>13)} v(trk14)={vdd*(trk_units>14)} v(trk15)={vdd*(trk_units>15)}
.ic v(xtop.xbias.pbias)=0.668 v(xtop.xbias.nbias)=0.357 v(xtop.ib)=0.4794 v(xtop.xdco.tail_gate)=0.4798

* oscillator kick
.ic v(xtop.tank_p)=0.81 v(xtop.tank_n)=0.79

.save v(clk_ref) v(div) v(early) v(clk125) i(vdco) i(vdiv) i(vref) i(vbias) i(vbuf)
.tran 10p 1136n

.control
run
let i_dco = vdco#branch
let i_div = vdiv#branch
let i_ref = vref#branch
let i_bias = vbias#branch
let i_buf = vbuf#branch
set wr_singlescale
set wr_vecnames
wrdata loop.txt clk_ref div early clk125 i_dco i_div i_ref i_bias i_buf
.endc
