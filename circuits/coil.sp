* Thiloq tank coil, pi model of the differential inductor

* The coil is a model of an inductor outside the drawn core, so its L, R and C are ideal elements.
.subckt coil tank_p tank_n vss

* 1.0 nH with Q = 10 at 2 GHz
l_coil tank_p series 1n
r_coil series tank_n 1.257

* substrate capacitance of each end
c_sub_p tank_p sub_p 60f
r_sub_p sub_p vss 400
c_sub_n tank_n sub_n 60f
r_sub_n sub_n vss 400

.ends coil
