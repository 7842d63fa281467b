* Thiloq wire estimates between blocks, about 0.1 fF/um on Metal2 and on the TopMetal1 tank routes alike

.subckt wires vss tank_p tank_n div clk125 clk_ref clk_ref_b early ib

* tank to the divider and the buffer, TopMetal1 pair
x_tank_div_p tank_p vss cparasitic c=10f   ; 100 um to div32
x_tank_div_n tank_n vss cparasitic c=10f
x_tank_buf_p tank_p vss cparasitic c=10f   ; 100 um to clkbuf
x_tank_buf_n tank_n vss cparasitic c=10f

* divider outputs
x_div div vss cparasitic c=15f   ; 150 um to bbpd
x_clk125 clk125 vss cparasitic c=30f   ; 100 um to the tracking flops, 200 um to ctrl and its clock pins

* reference
x_clk_ref clk_ref vss cparasitic c=25f   ; 50 um to bbpd, 200 um to ctrl and its clock pins
x_clk_ref_b clk_ref_b vss cparasitic c=5f   ; 50 um to bbpd

* detector to ctrl, bias to the core
x_early early vss cparasitic c=20f   ; 200 um to ctrl
x_ib ib vss cparasitic c=50f   ; 500 um, the bias sits away from the tank

.ends wires
