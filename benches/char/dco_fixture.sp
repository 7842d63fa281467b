* supplies, the core on its own source to read its current
vcore vdd_core 0 {vcore}
vlogic vdd 0 {vdd}

* ib from the bias cell at the corner, enabled and on its own supply, as in the loop
vbias_supply vdd_bias 0 {vdd}
v_bias_en bias_en 0 {vdd}
xbias vdd_bias 0 bias_en ib_out bias
vsense_ib ib_out ib dc 0
x_wire_ib ib 0 cparasitic c=50f
.nodeset v(xbias.pbias)={vdd-0.51} v(xbias.nbias)=0.26

* The tail pushing runs move ib by 10 % either side with this ideal current on top of the
* bias cell's. It is 0 in every other run.
i_push 0 ib dc {ipush}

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
