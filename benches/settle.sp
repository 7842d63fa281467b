Thiloq settling run: fitted behavioural DCO and divider, transistor refbuf and bbpd, ctrl through d_cosim
* thiloq.settle writes settle_params.spice beside this deck: the corner's header and
* cells, the divider model, the fitted .model cards, the divider's delays and the
* reference placement.
.include settle_params.spice

vsup vdd 0 {vdd}

* 62.5 MHz crystal oscillator output, 200 ps edges through 50 ohm
* ref_rise moves only the rising edges, which the detector compares. The falling
* edge that releases the divider stays put, so the start phase is set without
* moving the counted DCO edge.
vxo xo 0 pulse(0 {vdd} {ref_delay+ref_rise} 200p 200p {7.8n-ref_rise} 16n)
xrxo xo ref_in 0 rppd w=4u l=0.8u
xref vdd 0 ref_in clk_ref clk_ref_b refbuf
xpd vdd 0 clk_ref clk_ref_b div early bbpd

* DCO, code inputs straight from the bridges
ndco tank_p tank_n vdd 0 pvt4 pvt3 pvt2 pvt1 pvt0 acq4 acq3 acq2 acq1 acq0
+ trk15 trk14 trk13 trk12 trk11 trk10 trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0 dco

* divider
xdiv vdd 0 tank_p tank_n div_rst_n clk125 div div32_xspice delay={div_delay} t_out={div_out_delay}
+ clk125_delay={clk125_delay} t_rst={div_t_rst} t_land={t_land} v_high={vdd} v_mid={vdd/2}
xlclk clk125 0 cparasitic c=25f   ; dco_core's clock buffer and its own clock wire

* the top level's wires, the tank's left out because the fitted DCO holds them
xwires 0 0 0 div clk125 clk_ref clk_ref_b early 0 wires

* controller reset, released after 2 ns
vrst rst 0 pwl(0 0 2n 0 2.1n {vdd})

* controller
ain [clk_ref clk125 early rst] [clk_ref_d clk125_d early_d rst_n_d] to_bits
.model to_bits adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
actl [rst_n_d early_d clk125_d clk_ref_d] [gear1_d gear0_d locked_d tail_fast_d bias_en_d div_rst_n_d
+ trk15_d trk14_d trk13_d trk12_d trk11_d trk10_d trk9_d trk8_d
+ trk7_d trk6_d trk5_d trk4_d trk3_d trk2_d trk1_d trk0_d
+ acq4_d acq3_d acq2_d acq1_d acq0_d pvt4_d pvt3_d pvt2_d pvt1_d pvt0_d] ctl

* Tracking flops of dco_core on the rising edge of clk125, in their preset
* state, because the clock stands still until the divider is released.
aretime15 trk15_d clk125_d NULL NULL trk15_q NULL retime15
aretime14 trk14_d clk125_d NULL NULL trk14_q NULL retime14
aretime13 trk13_d clk125_d NULL NULL trk13_q NULL retime13
aretime12 trk12_d clk125_d NULL NULL trk12_q NULL retime12
aretime11 trk11_d clk125_d NULL NULL trk11_q NULL retime11
aretime10 trk10_d clk125_d NULL NULL trk10_q NULL retime10
aretime9 trk9_d clk125_d NULL NULL trk9_q NULL retime9
aretime8 trk8_d clk125_d NULL NULL trk8_q NULL retime8
aretime7 trk7_d clk125_d NULL NULL trk7_q NULL retime7
aretime6 trk6_d clk125_d NULL NULL trk6_q NULL retime6
aretime5 trk5_d clk125_d NULL NULL trk5_q NULL retime5
aretime4 trk4_d clk125_d NULL NULL trk4_q NULL retime4
aretime3 trk3_d clk125_d NULL NULL trk3_q NULL retime3
aretime2 trk2_d clk125_d NULL NULL trk2_q NULL retime2
aretime1 trk1_d clk125_d NULL NULL trk1_q NULL retime1
aretime0 trk0_d clk125_d NULL NULL trk0_q NULL retime0
.model retime15 d_dff clk_delay=50p rise_delay=1p fall_delay=1p ic={15 < trk_units ? 1 : 0}
.model retime14 d_dff clk_delay=50p rise_delay=1p fall_delay=1p ic={14 < trk_units ? 1 : 0}
.model retime13 d_dff clk_delay=50p rise_delay=1p fall_delay=1p ic={13 < trk_units ? 1 : 0}
.model retime12 d_dff clk_delay=50p rise_delay=1p fall_delay=1p ic={12 < trk_units ? 1 : 0}
.model retime11 d_dff clk_delay=50p rise_delay=1p fall_delay=1p ic={11 < trk_units ? 1 : 0}
.model retime10 d_dff clk_delay=50p rise_delay=1p fall_delay=1p ic={10 < trk_units ? 1 : 0}
.model retime9 d_dff clk_delay=50p rise_delay=1p fall_delay=1p ic={9 < trk_units ? 1 : 0}
.model retime8 d_dff clk_delay=50p rise_delay=1p fall_delay=1p ic={8 < trk_units ? 1 : 0}
.model retime7 d_dff clk_delay=50p rise_delay=1p fall_delay=1p ic={7 < trk_units ? 1 : 0}
.model retime6 d_dff clk_delay=50p rise_delay=1p fall_delay=1p ic={6 < trk_units ? 1 : 0}
.model retime5 d_dff clk_delay=50p rise_delay=1p fall_delay=1p ic={5 < trk_units ? 1 : 0}
.model retime4 d_dff clk_delay=50p rise_delay=1p fall_delay=1p ic={4 < trk_units ? 1 : 0}
.model retime3 d_dff clk_delay=50p rise_delay=1p fall_delay=1p ic={3 < trk_units ? 1 : 0}
.model retime2 d_dff clk_delay=50p rise_delay=1p fall_delay=1p ic={2 < trk_units ? 1 : 0}
.model retime1 d_dff clk_delay=50p rise_delay=1p fall_delay=1p ic={1 < trk_units ? 1 : 0}
.model retime0 d_dff clk_delay=50p rise_delay=1p fall_delay=1p ic={0 < trk_units ? 1 : 0}

* codes and divider reset back to analog
acodes [pvt4_d pvt3_d pvt2_d pvt1_d pvt0_d acq4_d acq3_d acq2_d acq1_d acq0_d
+ trk15_q trk14_q trk13_q trk12_q trk11_q trk10_q trk9_q trk8_q
+ trk7_q trk6_q trk5_q trk4_q trk3_q trk2_q trk1_q trk0_q div_rst_n_d]
+ [pvt4 pvt3 pvt2 pvt1 pvt0 acq4 acq3 acq2 acq1 acq0
+ trk15 trk14 trk13 trk12 trk11 trk10 trk9 trk8
+ trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0 div_rst_n] to_volts
.model to_volts dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p

* gear and locked, for the waveform only
astatus [gear1_d gear0_d locked_d] [gear1 gear0 locked] to_volts

* The bridges would otherwise drop trtol to 1. The detector sees the loop's options in every deck.
.options xtrtol=7 rshunt=1e12
.save v(clk_ref) v(div) v(gear1) v(gear0) v(locked)

.control
set num_threads=1
tran 8p $&run_time 0 8p
set wr_singlescale
set wr_vecnames
wrdata settle.txt clk_ref div gear1 gear0 locked
rusage time
.endc
.end
