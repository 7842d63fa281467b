Thiloq DCO core start-up: extracted core, coil pi model, every bank in, tail at 80 %

* supplies
vcore vdd_core 0 {vdd}
vlogic vdd 0 {vdd}

* the bias block feeds ib as in the loop; i_steal takes a fifth of its current
.include ../circuits/bias.sp
vbias_sup vdd_bias 0 {vdd}
xtie bias_en vdd_bias 0 sg13g2_tiehi
xbias vdd_bias 0 bias_en ib_out bias
vsense_ib ib_out ib dc 0
.param steal_a=0
i_steal ib 0 dc {steal_a}

* every bank bit in, each code from a kit inverter as ctrl drives it
v_codes_b codes_b 0 dc 0
x_pvt4 pvt4 codes_b vdd 0 sg13g2_inv_1
x_pvt3 pvt3 codes_b vdd 0 sg13g2_inv_1
x_pvt2 pvt2 codes_b vdd 0 sg13g2_inv_1
x_pvt1 pvt1 codes_b vdd 0 sg13g2_inv_1
x_pvt0 pvt0 codes_b vdd 0 sg13g2_inv_1
x_acq4 acq4 codes_b vdd 0 sg13g2_inv_1
x_acq3 acq3 codes_b vdd 0 sg13g2_inv_1
x_acq2 acq2 codes_b vdd 0 sg13g2_inv_1
x_acq1 acq1 codes_b vdd 0 sg13g2_inv_1
x_acq0 acq0 codes_b vdd 0 sg13g2_inv_1
x_trk15 trk15 codes_b vdd 0 sg13g2_inv_1
x_trk14 trk14 codes_b vdd 0 sg13g2_inv_1
x_trk13 trk13 codes_b vdd 0 sg13g2_inv_1
x_trk12 trk12 codes_b vdd 0 sg13g2_inv_1
x_trk11 trk11 codes_b vdd 0 sg13g2_inv_1
x_trk10 trk10 codes_b vdd 0 sg13g2_inv_1
x_trk9 trk9 codes_b vdd 0 sg13g2_inv_1
x_trk8 trk8 codes_b vdd 0 sg13g2_inv_1
x_trk7 trk7 codes_b vdd 0 sg13g2_inv_1
x_trk6 trk6 codes_b vdd 0 sg13g2_inv_1
x_trk5 trk5 codes_b vdd 0 sg13g2_inv_1
x_trk4 trk4 codes_b vdd 0 sg13g2_inv_1
x_trk3 trk3 codes_b vdd 0 sg13g2_inv_1
x_trk2 trk2 codes_b vdd 0 sg13g2_inv_1
x_trk1 trk1 codes_b vdd 0 sg13g2_inv_1
x_trk0 trk0 codes_b vdd 0 sg13g2_inv_1

* 125 MHz tracking clock, so the flops take the code before the window
v_clock clock_b 0 pulse({vdd} 0 1n 50p 50p 3.95n 8n)
x_drive_clock clk125 clock_b vdd 0 sg13g2_inv_2
v_fast fast_b 0 dc {vdd}
x_drive_fast tail_fast fast_b vdd 0 sg13g2_inv_1

* The flops' dynamic nodes float in the operating point; start them in the state the first
* clk125 edge writes (every unit in).
.ic v(xdut.trk0_x)=0 v(xdut.trk0_b)=0 v(xdut.trk1_x)=0 v(xdut.trk1_b)=0 v(xdut.trk2_x)=0 v(xdut.trk2_b)=0
.ic v(xdut.trk3_x)=0 v(xdut.trk3_b)=0 v(xdut.trk4_x)=0 v(xdut.trk4_b)=0 v(xdut.trk5_x)=0 v(xdut.trk5_b)=0
.ic v(xdut.trk6_x)=0 v(xdut.trk6_b)=0 v(xdut.trk7_x)=0 v(xdut.trk7_b)=0 v(xdut.trk8_x)=0 v(xdut.trk8_b)=0
.ic v(xdut.trk9_x)=0 v(xdut.trk9_b)=0 v(xdut.trk10_x)=0 v(xdut.trk10_b)=0 v(xdut.trk11_x)=0 v(xdut.trk11_b)=0
.ic v(xdut.trk12_x)=0 v(xdut.trk12_b)=0 v(xdut.trk13_x)=0 v(xdut.trk13_b)=0 v(xdut.trk14_x)=0 v(xdut.trk14_b)=0
.ic v(xdut.trk15_x)=0 v(xdut.trk15_b)=0
.options rshunt=1e12 xtrtol=7
.nodeset v(xbias.pbias)={vdd-0.51} v(xbias.nbias)=0.26

xdut vdd_core 0 tank_p tank_n ib pvt4 pvt3 pvt2 pvt1 pvt0 acq4 acq3 acq2 acq1 acq0
+ trk15 trk14 trk13 trk12 trk11 trk10 trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0 clk125 tail_fast dco_core
.include ../circuits/coil.sp
xcoil tank_p tank_n 0 coil

* the top level's loads on the tank
.include ../circuits/wires.sp
.include ../circuits/div32_input.sp
.include ../circuits/clkbuf.sp
.include tank_load.sp
xload vdd 0 tank_p tank_n tank_load

* start from rest, 2 mV apart
.ic v(tank_p)={vdd/2 + 0.002} v(tank_n)={vdd/2 - 0.002}

.control
op
let i_ref = vsense_ib#branch
let steal = 0.2*i_ref
alter i_steal dc = $&steal
tran 8p 16n 0 8p
let diff = v(tank_p) - v(tank_n)
meas tran swing_high max diff from=12n to=16n
meas tran swing_low min diff from=12n to=16n
meas tran t_first when diff=0 rise=1 td=12n
meas tran t_last when diff=0 rise=6 td=12n
let amp_v = (swing_high - swing_low)/2
let f_mhz = 5/(t_last - t_first)/1e6
echo amp_v = $&amp_v
echo f_low_mhz = $&f_mhz
echo tail_ref_ua = {1e6*0.8*i_ref}
.endc

.end
