* supplies, the core on its own source to read its current
vcore vdd_core 0 {vcore}
vlogic vdd 0 {vdd}

* ib through a PMOS mirror from an ideal reference, as in the dco bench
ibias bias_ref 0 dc {ibias}
x_mp_bias_ref bias_ref bias_ref vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=1.36p ad=1.52p ps=10.72u pd=9.52u
x_mp_bias_out ib bias_ref vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=1.36p ad=1.52p ps=10.72u pd=9.52u
x_wire_ib ib 0 cparasitic c=50f

* codes, each bit from a kit inverter whose source holds its complement
@CODE_DRIVERS@

* tracking clock through a kit inverter
@CLOCK_SOURCE@
x_drive_clock clk125 clock_b vdd 0 sg13g2_inv_2

* tail filter resistor in circuit, as after start-up
v_fast fast_b 0 dc {vdd}
x_drive_fast tail_fast fast_b vdd 0 sg13g2_inv_1

* Flop states before the first clock edge. The dynamic nodes float otherwise.
@FLOP_IC@
.options rshunt=1e12 xtrtol=7

xdut vdd_core 0 tank_p tank_n ib pvt4 pvt3 pvt2 pvt1 pvt0 acq4 acq3 acq2 acq1 acq0
+ trk15 trk14 trk13 trk12 trk11 trk10 trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0 clk125 tail_fast dco_core
xcoil tank_p tank_n 0 coil

* the top level's loads on the tank, on the logic supply
.include @ROOT@/benches/tank_load.sp
xload vdd 0 tank_p tank_n tank_load
