* Thiloq reference clock buffer

.subckt refbuf vdd vss ref_in clk_ref clk_ref_b

x_inv_first clk_ref_b ref_in vdd vss sg13g2_inv_4   ; fan-out of 4 into inv_8 and 20 fF
x_inv_second clk_ref clk_ref_b vdd vss sg13g2_inv_8   ; 40 ps edge into 30 fF and the latch tail

* wire and ctrl input bridge, estimated
x_wire_clk clk_ref vss cparasitic c=30f
x_wire_clk_b clk_ref_b vss cparasitic c=20f

.ends refbuf
