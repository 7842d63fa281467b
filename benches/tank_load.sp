* Thiloq tank loads of the top level, for decks that hold dco_core without the rest of the loop

* The top level hangs the divider, the buffer and their routes on the tank, about 6 tracking
* units a side, so every deck that measures the DCO's frequency carries the same loads.
.subckt tank_load vdd vss tank_p tank_n

* routes; only the tank's reach the DCO
x_wires vss tank_p tank_n vss vss vss vss vss vss wires

* the divider's input stage, the part of div32 that loads the tank; it runs in the loop
* whether or not the divider counts, and its counter would only cost time here
x_div_input vdd vss tank_p tank_n div_clock div32_input

* buffer into the ADC's sampling switches, channel at mid-supply
x_buf vdd vss tank_p tank_n clk_p clk_n clkbuf
v_track track vss dc 0.6
x_switch_p track clk_p hold_p vss sg13_lv_nmos w=156u l=0.13u ng=26 as=31.44p ad=29.64p ps=178.5u pd=165.9u
x_switch_n track clk_n hold_n vss sg13_lv_nmos w=156u l=0.13u ng=26 as=31.44p ad=29.64p ps=178.5u pd=165.9u
x_hold_p hold_p vss cap_cmim w=18u l=18u
x_hold_n hold_n vss cap_cmim w=18u l=18u

.ends tank_load
