* Divide-by-32 event model of div32 for the behavioural loop runs

.subckt div32_xspice tank_p tank_n rst_n clk125 div
+ t_in=25p t_stage=30p t_edge=2p v_high=1.2 v_mid=0.6

* tank crossing and reset
atank [%vd(tank_p tank_n)] [clk] tank_cross
arst [rst_n] [rst_n_d] rst_in
ainv rst_n_d rst div_inv
apull one div_high

* ripple up-counter, each stage clocked by the previous complement
as1 one clk NULL rst q1 q1b div_stage
as2 one q1b NULL rst q2 q2b div_stage
as3 one q2b NULL rst q3 q3b div_stage
as4 one q3b NULL rst q4 q4b div_stage
as5 one q4b NULL rst q5 q5b div_stage

* outputs
* Edges are kept short because an adc_bridge downstream only sees a crossing
* at the next time point, and a dac ramp can sit inside one long step.
aout [q4b q5] [clk125 div] div_out

.model tank_cross adc_bridge in_low=0 in_high=0 rise_delay={t_in} fall_delay={t_in}
.model rst_in adc_bridge in_low={v_mid} in_high={v_mid} rise_delay={t_in} fall_delay={t_in}
.model div_inv d_inverter rise_delay=1p fall_delay=1p
.model div_high d_pullup load=0
.model div_stage d_tff clk_delay={t_stage} reset_delay={t_stage} set_delay={t_stage}
+ rise_delay=1p fall_delay=1p ic=0
.model div_out dac_bridge out_low=0 out_high={v_high} out_undef={v_mid}
+ t_rise={t_edge} t_fall={t_edge}
.ends div32_xspice
