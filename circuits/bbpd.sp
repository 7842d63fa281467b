* Thiloq bang-bang phase detector

.subckt bbpd vdd vss clk_ref clk_ref_b div early

* true and complement of div
x_true_first div_b div vdd vss sg13g2_inv_1   ; light load on div
x_true_second div_p div_b vdd vss sg13g2_inv_1   ; same cell on both sides
* The transmission gate stands in for an inverter delay, so both paths have two stages.
x_pass_n div_pass vdd div vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u   ; sized as inv_1
x_pass_p div_pass vss div vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u   ; sized as inv_1
x_comp_second div_n div_pass vdd vss sg13g2_inv_1   ; same cell on both sides
* Dummy gates on both inputs delay the data by the rest of the latch aperture, which centres the threshold on the reference edge.
* Trimmed with the replica hold below: at 0.26 um the threshold sat at -2.4 ps at tt and -4.6 ps at ss, at 0.2 um -1.7 and -3.6.
x_trim_p vss div_p vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u   ; about 2 ps
x_trim_n vss div_n vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u   ; about 2 ps

* StrongARM latch
x_tail tail clk_ref vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u   ; fast turn-on, short aperture
* Between decisions the tail is held near the level it would float to, an input device's
* threshold below the supply, from a replica of the input pair's common source: a copy of the
* input device as a follower from the supply, biased at a trickle. Left floating, the tail crept up for the
* whole low phase, and the first decision from the operating point sat 4.7 ps above the later
* ones at ss; held at a fixed fraction of the supply, it sat 0.17 V off its floating level at
* one corner and not at another, and the threshold moved 8.4 ps between tt and ss at -40 C.
x_tail_rep vdd vdd tail_hold vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u   ; a copy of x_in_p
x_tail_bias tail_hold vss vss rhigh w=0.5u l=450u   ; about 1.3 Mohm, 0.5 uA: near the threshold, as a floating input is
x_tail_hold tail_hold tail vss rppd w=0.5u l=120u   ; about 60 kohm, settles the tail in the 8 ns low phase
x_in_p node_p div_p tail vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u   ; mismatch well under 1 ps
x_in_n node_n div_n tail vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u   ; mismatch well under 1 ps
x_latch_np out_p out_n node_p vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; regeneration, light output load
x_latch_nn out_n out_p node_n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; regeneration, light output load
x_latch_pp out_p out_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; holds the high side
x_latch_pn out_n out_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; holds the high side

* precharge
x_pre_out_p out_p clk_ref vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; 8 ns low phase is ample
x_pre_out_n out_n clk_ref vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; 8 ns low phase is ample
x_pre_node_p node_p clk_ref vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; clears the last decision
x_pre_node_n node_n clk_ref vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; clears the last decision

* output buffers
* The inverters keep the SR latch off the latch outputs. Its input capacitance depends on its state, which gave the decision a memory of several ps.
x_buf_p set_p out_p vdd vss sg13g2_inv_1   ; smallest load on the latch
x_buf_n set_n out_n vdd vss sg13g2_inv_1   ; smallest load on the latch

* SR latch, set when div leads
x_set decision set_n decision_b vdd vss sg13g2_nor2_1   ; static, 8 ns to settle
x_reset decision_b set_p decision vdd vss sg13g2_nor2_1   ; static, 8 ns to settle

* retime on the falling edge of clk_ref
x_reset_tie reset_hi vdd vss sg13g2_tiehi   ; reset never asserted
x_retime early early_b clk_ref_b decision reset_hi vdd vss sg13g2_dfrbp_1   ; drives the ctrl bridge only

.ends bbpd
