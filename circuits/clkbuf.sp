* Thiloq clock buffer, differential tank to the CMOS sampling clock

.subckt clkbuf vdd vss tank_p tank_n clk_p clk_n

* input coupling
* The bottom plate (Metal5) faces the tank, so its parasitic lands on the low-impedance side.
x_couple_p gp tank_p cap_cmim w=7u l=7u   ; 74 fF, the tank sees 14 to 18 fF and 5.5 to 9 kohm a side
x_couple_n gn tank_n cap_cmim w=7u l=7u
x_wire_tank_p tank_p vss cparasitic c=2f   ; bottom plate and tap wire
x_wire_tank_n tank_n vss cparasitic c=2f
x_wire_gate_p gp vss cparasitic c=2f
x_wire_gate_n gn vss cparasitic c=2f

* self-biased pair
* Each half is held at its own trip point by a feedback resistor, so no bias port is needed.
x_rbias_p an gp vss rppd w=0.5u l=40u   ; 21 kohm, corner far below 2 GHz
x_rbias_n ap gn vss rppd w=0.5u l=40u
x_mn_input_p an gp tn vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
x_mn_input_n ap gn tn vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
x_mp_input_p an gp tp vdd sg13_lv_pmos w=4.5u l=0.13u ng=3 as=1.08p ad=1.08p ps=7.44u pd=7.44u
x_mp_input_n ap gn tp vdd sg13_lv_pmos w=4.5u l=0.13u ng=3 as=1.08p ad=1.08p ps=7.44u pd=7.44u
x_rtail_ground tn vss vss rppd w=3u l=2u   ; about 200 ohm, shared by both halves
x_rtail_supply vdd tp vss rppd w=3u l=2u   ; about 200 ohm, shared by both halves

* restoring inverters
x_mn_restore_p bp an vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u   ; mismatch against speed
x_mp_restore_p bp an vdd vdd sg13_lv_pmos w=3.4u l=0.13u ng=2 as=1.156p ad=0.646p ps=8.16u pd=4.16u   ; 1.7 times N, equal edges with the latch load
x_mn_restore_n bn ap vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
x_mp_restore_n bn ap vdd vdd sg13_lv_pmos w=3.4u l=0.13u ng=2 as=1.156p ad=0.646p ps=8.16u pd=4.16u

* cross-coupled inverters
x_mn_cross_n bn bp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; half the restoring inverter, pulls the edges together
x_mp_cross_n bn bp vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
x_mn_cross_p bp bn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x_mp_cross_p bp bn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* predrivers
x_mn_predrive_p cn bp vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
x_mp_predrive_p cn bp vdd vdd sg13_lv_pmos w=9.4u l=0.13u ng=6 as=2.256p ad=1.786p ps=15.41u pd=11.68u   ; 1.57 times N centres the duty
x_mn_predrive_n cp bn vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
x_mp_predrive_n cp bn vdd vdd sg13_lv_pmos w=9.4u l=0.13u ng=6 as=2.256p ad=1.786p ps=15.41u pd=11.68u

* output drivers
x_mn_drive_p clk_p cn vss vss sg13_lv_nmos w=12u l=0.13u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u   ; 160 fF load, 10 to 90 % edges of 40 to 90 ps
x_mp_drive_p clk_p cn vdd vdd sg13_lv_pmos w=18.5u l=0.13u ng=12 as=3.978p ad=3.515p ps=26.74u pd=23.06u
x_mn_drive_n clk_n cp vss vss sg13_lv_nmos w=12u l=0.13u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u
x_mp_drive_n clk_n cp vdd vdd sg13_lv_pmos w=18.5u l=0.13u ng=12 as=3.978p ad=3.515p ps=26.74u pd=23.06u
x_wire_clk_p clk_p vss cparasitic c=10f   ; route to the sampling switch
x_wire_clk_n clk_n vss cparasitic c=10f

.ends clkbuf
