* Bang-bang detector event model of bbpd for the behavioural loop runs

.subckt bbpd_xspice clk_ref div early
+ t_in=10p t_sample=40p t_retime=60p t_edge=20p v_high=1.2 v_mid=0.6

* inputs
ain [clk_ref div] [ref_d div_d] pd_in
ainv ref_d ref_b pd_inv

* sample on the rising reference edge, retime on the falling edge
asense div_d ref_d NULL NULL decision decision_b pd_sense
aretime decision ref_b NULL NULL early_d early_b pd_retime

aout [early_d] [early] pd_out

.model pd_in adc_bridge in_low={v_mid} in_high={v_mid} rise_delay={t_in} fall_delay={t_in}
.model pd_inv d_inverter rise_delay=1p fall_delay=1p
.model pd_sense d_dff clk_delay={t_sample} set_delay={t_sample} reset_delay={t_sample}
+ rise_delay=1p fall_delay=1p ic=0
.model pd_retime d_dff clk_delay={t_retime} set_delay={t_retime} reset_delay={t_retime}
+ rise_delay=1p fall_delay=1p ic=0
.model pd_out dac_bridge out_low=0 out_high={v_high} out_undef={v_mid}
+ t_rise={t_edge} t_fall={t_edge}
.ends bbpd_xspice
