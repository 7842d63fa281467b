* Thiloq reference clock buffer

.subckt refbuf vdd vss ref_in clk_ref clk_ref_b

x_inv_first clk_ref_b ref_in vdd vss sg13g2_inv_4   ; fan-out of 4 into inv_8
x_inv_second clk_ref clk_ref_b vdd vss sg13g2_inv_8   ; 40 ps edge into the clk_ref wire and the latch tail

.ends refbuf
