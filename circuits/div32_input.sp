* Thiloq divide-by-32 input stage, tank to the squared clock

* A cell of its own, so that the decks that hold the DCO without the loop load the tank with
* it (benches/tank_load.sp). The stages behind the squaring inverter reach the tank only
* through two gain stages.
.subckt div32_input vdd vss tank_p tank_n sharp

* tank coupling
x_couple_p tank_p gate_p cap_cmim w=6u l=6u   ; 54 fF, the tank sees 3 to 13 fF and 3 to 6 kohm a side
x_couple_n tank_n gate_n cap_cmim w=6u l=6u
x_rbias_p gate_p amp_p vss rppd w=0.5u l=20u   ; about 10 kohm, self-bias only
x_rbias_n gate_n amp_n vss rppd w=0.5u l=20u

* self-biased input inverters
x_mn_input_p amp_p gate_p vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u   ; gain at 2.4 GHz at ss
x_mp_input_p amp_p gate_p vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
x_mn_input_n amp_n gate_n vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
x_mp_input_n amp_n gate_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u

* cross-coupled keepers
x_mn_keep_n amp_n amp_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; a quarter of the input devices, too weak to latch at DC
x_mp_keep_n amp_n amp_p vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
x_mn_keep_p amp_p amp_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x_mp_keep_p amp_p amp_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u

* squaring inverters
x_mn_square sharp amp_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x_mp_square sharp amp_p vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
x_mn_square_dummy sharp_n amp_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; balances the load on amp_n
x_mp_square_dummy sharp_n amp_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* wire estimates
x_wire_gate_p gate_p vss cparasitic c=2f
x_wire_gate_n gate_n vss cparasitic c=2f
.ends div32_input
