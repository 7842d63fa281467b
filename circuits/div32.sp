* Thiloq divide-by-32, tank to div and clk125

.subckt div32 vdd vss tank_p tank_n rst_n clk125 div

x_input vdd vss tank_p tank_n sharp div32_input

* clock gate
* Reset holds clk0 low and qb0 high, so stage 0 sits precharged and the first
* rising clock after the release is counted.
x_mp_gate_clock gated sharp vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
x_mp_gate_reset gated rst_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
x_mn_gate_clock gated sharp gate_mid vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
x_mn_gate_reset gate_mid rst_n vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
x_mn_clock0 clk0 gated vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u   ; about 8 fF of stage 0
x_mp_clock0 clk0 gated vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
x_inv_reset rst rst_n vdd vss sg13g2_inv_1

* stage 0, clocked by clk0 at the DCO rate
x_mp_stage0_in top0 qb0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; lat0 charges in 200 ps at ss
x_mp_stage0_lat lat0 clk0 top0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
x_mn_stage0_lat lat0 qb0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
x_mp_stage0_pre pre0 clk0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
x_mn_stage0_pre pre0 lat0 foot0 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u   ; pre0 falls within half a cycle at 2.4 GHz at ss
x_mn_stage0_foot foot0 clk0 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
x_mp_stage0_out qb0 pre0 vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u   ; clocks stage 1 and both retiming flops
x_mn_stage0_out qb0 clk0 tail0 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u   ; qb0 falls inside the high phase
x_mn_stage0_tail tail0 pre0 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
x_mp_stage0_hold qb0 rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; weak, clk0 is low in reset

* stage 1, clocked by qb0
* Reset sets this bit alone (qb1 low), so the count starts at 2. Bit 4 then sets
* on the 14th DCO edge, and the retiming flops put div out on the 16th.
x_mp_stage1_in top1 qb1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
x_mp_stage1_lat lat1 qb0 top1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
x_mn_stage1_lat lat1 qb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_stage1_pre pre1 qb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
x_mn_stage1_pre pre1 lat1 foot1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u   ; pre1 fall sets the ripple delay
x_mn_stage1_foot foot1 qb0 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
x_mp_stage1_out qb1 pre1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u   ; qb1 rise sets the ripple delay
x_mn_stage1_out qb1 qb0 tail1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u   ; qb1 fall is off the ripple path
x_mn_stage1_tail tail1 pre1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
x_mn_stage1_reset lat1 rst vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u   ; beats the lat1 pull-up stack
x_mp_stage1_set pre1 rst_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u   ; holds pre1 while qb0 is high

* stage 2, clocked by qb1
x_mp_stage2_in top2 qb2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
x_mp_stage2_lat lat2 qb1 top2 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
x_mn_stage2_lat lat2 qb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_stage2_pre pre2 qb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
x_mn_stage2_pre pre2 lat2 foot2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
x_mn_stage2_foot foot2 qb1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
x_mp_stage2_out qb2 pre2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
x_mn_stage2_out qb2 qb1 tail2 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
x_mn_stage2_tail tail2 pre2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
x_mp_stage2_hold qb2 rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; weak, qb1 is low in reset

* stage 3, clocked by qb2
x_mp_stage3_in top3 qb3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
x_mp_stage3_lat lat3 qb2 top3 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
x_mn_stage3_lat lat3 qb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_stage3_pre pre3 qb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
x_mn_stage3_pre pre3 lat3 foot3 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
x_mn_stage3_foot foot3 qb2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
x_mp_stage3_out qb3 pre3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
x_mn_stage3_out qb3 qb2 tail3 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
x_mn_stage3_tail tail3 pre3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
x_mn_stage3_reset pre3 rst vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u   ; beats the precharge when reset is asserted

* stage 4, clocked by qb3
x_mp_stage4_in top4 qb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
x_mp_stage4_lat lat4 qb3 top4 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
x_mn_stage4_lat lat4 qb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_stage4_pre pre4 qb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
x_mn_stage4_pre pre4 lat4 foot4 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u   ; qb4 rise is off the div path
x_mn_stage4_foot foot4 qb3 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
x_mp_stage4_out qb4 pre4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x_mn_stage4_out qb4 qb3 tail4 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u   ; qb4 fall carries the div edge to the retiming flop
x_mn_stage4_tail tail4 pre4 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
x_mn_stage4_reset pre4 rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; beats the precharge when reset is asserted

* retiming flops, clocked by qb0 with stage 1
* They sample qb3 and qb4 one qb0 period (two DCO cycles) after the edge that
* starts the ripple, which takes about 0.4 ns at ss. Sampling on the same edge
* as stage 1 is safe because the ripple reaches qb3 only three stages later.
x_mp_retime_div_in topr4 qb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
x_mp_retime_div_lat lr4 qb0 topr4 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
x_mn_retime_div_lat lr4 qb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_retime_div_pre pr4 qb0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x_mn_retime_div_pre pr4 lr4 footr4 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u   ; pr4 fall sets the div delay
x_mn_retime_div_foot footr4 qb0 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
x_mp_retime_div_out q4 pr4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x_mn_retime_div_out q4 qb0 tailr4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; div fall is not timed
x_mn_retime_div_tail tailr4 pr4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
x_mp_retime_div_hold pr4 rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; div low in reset, qb0 is high
x_mp_retime_clk_in topr3 qb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
x_mp_retime_clk_lat lr3 qb0 topr3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
x_mn_retime_clk_lat lr3 qb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_retime_clk_pre pr3 qb0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x_mn_retime_clk_pre pr3 lr3 footr3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
x_mn_retime_clk_foot footr3 qb0 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
x_mp_retime_clk_out q3 pr3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   ; the inv_4 input is about 10 fF
x_mn_retime_clk_out q3 qb0 tailr3 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u   ; q3 fall makes the clk125 rise
x_mn_retime_clk_tail tailr3 pr3 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
x_mp_retime_clk_hold pr3 rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; clk125 high in reset

* outputs
x_buf_div div q4 vdd vss sg13g2_buf_2
x_inv_clk125 clk125 q3 vdd vss sg13g2_inv_4

* wire estimates
x_wire_clk0 clk0 vss cparasitic c=3f
x_wire_qb0 qb0 vss cparasitic c=3f
x_wire_qb3 qb3 vss cparasitic c=2f
x_wire_q3 q3 vss cparasitic c=2f

.ends div32
