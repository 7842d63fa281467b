* Thiloq divide-by-32, tank to div and clk125

.subckt div32 vdd vss tank_p tank_n rst_n clk125 div

* tank coupling
xcp tank_p gate_p cap_cmim w=6u l=6u $ 54 fF, 4x the inverter input
xcn tank_n gate_n cap_cmim w=6u l=6u $ same load on both tank sides
xrp gate_p amp_p vss rppd w=0.5u l=20u $ about 10 kohm, self-bias only
xrn gate_n amp_n vss rppd w=0.5u l=20u $ matches xrp

* self-biased input inverters
xin1 amp_p gate_p vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ gain at 2.4 GHz, ss
xin2 amp_p gate_p vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ trip point near vdd/2
xin3 amp_n gate_n vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ twin of xin1
xin4 amp_n gate_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ twin of xin2

* cross-coupled keepers
xkp1 amp_n amp_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 1/4 of input, no latch-up at dc
xkp2 amp_n amp_p vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ 1/4 of input
xkp3 amp_p amp_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 1/4 of input
xkp4 amp_p amp_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ 1/4 of input

* squaring inverters
xsq1 sharp amp_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ restores rail at ss
xsq2 sharp amp_p vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ balanced edges
xsq3 sharp_n amp_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ dummy, balances amp_n
xsq4 sharp_n amp_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ dummy

* clock gate
* Reset holds clk0 low and qb0 high, so stage 0 sits precharged and the first
* rising clock after release is counted. Holding clk0 high instead loses that edge.
xgt1 gated sharp vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ nand pull-up
xgt2 gated rst_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ nand pull-up
xgt3 gated sharp gate_mid vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ 2x for the stack
xgt4 gate_mid rst_n vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ 2x for the stack
xgt5 clk0 gated vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u $ drives about 8 fF of stage 0
xgt6 clk0 gated vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u $ drives about 8 fF of stage 0
xrst rst rst_n vdd vss sg13g2_inv_1

* stage 0, clocked by clk0
xs0_1 top0 qb0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ lat0 charges in 200 ps at ss
xs0_2 lat0 clk0 top0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches data pmos
xs0_3 lat0 qb0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ feedback only, light
xs0_4 pre0 clk0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ precharge within half cycle
xs0_5 pre0 lat0 foot0 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ pre0 pull-down, 2.4 GHz at ss
xs0_6 foot0 clk0 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ same as lat device
xs0_7 qb0 pre0 vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u $ drives stage 1 clock
xs0_8 qb0 clk0 tail0 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ qb0 fall inside high phase
xs0_9 tail0 pre0 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ same as clk device
xs0_r qb0 rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak hold, clock is low in reset

* stage 1, clocked by qb0
* Reset sets this bit alone (qb1 low), so the count starts at 2. Bit 4 then sets
* on the 14th DCO edge, and the retiming flops put div out on the 16th.
xs1_1 top1 qb1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ half rate, small
xs1_2 lat1 qb0 top1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ small clock load
xs1_3 lat1 qb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min-ish
xs1_4 pre1 qb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ small clock load
xs1_5 pre1 lat1 foot1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ pre discharge sets ripple delay
xs1_6 foot1 qb0 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ same as lat device
xs1_7 qb1 pre1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ qb rise sets ripple delay
xs1_8 qb1 qb0 tail1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ qb fall is off the ripple path
xs1_9 tail1 pre1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ small, eases qb rise
xs1_r lat1 rst vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ beats the lat1 pull-up stack
xs1_s pre1 rst_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ holds pre1 while qb0 is high

* stage 2, clocked by qb1
xs2_1 top2 qb2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ half rate, small
xs2_2 lat2 qb1 top2 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ small clock load
xs2_3 lat2 qb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min-ish
xs2_4 pre2 qb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ small clock load
xs2_5 pre2 lat2 foot2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ pre discharge sets ripple delay
xs2_6 foot2 qb1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ same as lat device
xs2_7 qb2 pre2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ qb rise sets ripple delay
xs2_8 qb2 qb1 tail2 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ qb fall is off the ripple path
xs2_9 tail2 pre2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ small, eases qb rise
xs2_r qb2 rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak hold, qb1 is low in reset

* stage 3, clocked by qb2
xs3_1 top3 qb3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ half rate, small
xs3_2 lat3 qb2 top3 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ small clock load
xs3_3 lat3 qb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min-ish
xs3_4 pre3 qb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ small clock load
xs3_5 pre3 lat3 foot3 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ pre discharge sets ripple delay
xs3_6 foot3 qb2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ same as lat device
xs3_7 qb3 pre3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ qb rise sets ripple delay
xs3_8 qb3 qb2 tail3 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ qb fall is off the ripple path
xs3_9 tail3 pre3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ small, eases qb rise
xs3_r pre3 rst vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ beats precharge at assertion

* stage 4, clocked by qb3
xs4_1 top4 qb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 62.5 MHz, small
xs4_2 lat4 qb3 top4 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ small
xs4_3 lat4 qb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min-ish
xs4_4 pre4 qb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ small
xs4_5 pre4 lat4 foot4 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ qb4 rise is off the div path
xs4_6 foot4 qb3 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ same as lat device
xs4_7 qb4 pre4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light load, one inverter
xs4_8 qb4 qb3 tail4 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ qb4 fall makes the div edge
xs4_9 tail4 pre4 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ same as clk device
xs4_r pre4 rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ beats precharge at assertion

* retiming flops, clocked by qb0 with stage 1
* They sample qb3 and qb4 one qb0 period (two DCO cycles) after the edge that
* starts the ripple, which takes about 0.4 ns at ss. Sampling on the same edge
* as stage 1 is safe because the ripple reaches qb3 only three stages later.
xr4_1 topr4 qb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 500 MHz data, small
xr4_2 lr4 qb0 topr4 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ small qb0 load
xr4_3 lr4 qb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min-ish
xr4_4 pr4 qb0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharge within half a qb0 period
xr4_5 pr4 lr4 footr4 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ pr4 fall sets the div delay
xr4_6 footr4 qb0 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ same as data device
xr4_7 q4 pr4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the buf_2 input
xr4_8 q4 qb0 tailr4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ div fall, not timed
xr4_9 tailr4 pr4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ same as clk device
xr4_r pr4 rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ div low in reset, qb0 is high
xr3_1 topr3 qb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 500 MHz data, small
xr3_2 lr3 qb0 topr3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ small qb0 load
xr3_3 lr3 qb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min-ish
xr3_4 pr3 qb0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharge within half a qb0 period
xr3_5 pr3 lr3 footr3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ clk125 fall, not on the div edge
xr3_6 footr3 qb0 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ same as data device
xr3_7 q3 pr3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ inv_4 input is about 10 fF
xr3_8 q3 qb0 tailr3 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ q3 fall makes the clk125 rise
xr3_9 tailr3 pr3 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ same as clk device
xr3_r pr3 rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clk125 high in reset

* outputs
xdrv_div div q4 vdd vss sg13g2_buf_2
xdrv_clk clk125 q3 vdd vss sg13g2_inv_4

* wire estimates
xw_gate_p gate_p vss cparasitic c=2f
xw_gate_n gate_n vss cparasitic c=2f
xw_clk0 clk0 vss cparasitic c=3f
xw_qb0 qb0 vss cparasitic c=3f
xw_qb3 qb3 vss cparasitic c=2f
xw_q3 q3 vss cparasitic c=2f

.ends div32
