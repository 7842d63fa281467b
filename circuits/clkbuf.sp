* clkbuf: differential tank to CMOS sampling clock
.subckt clkbuf vdd vss tank_p tank_n clk_p clk_n

* input coupling
* The bottom plate (Metal5) faces the tank, so its parasitic lands on the low-impedance side.
xcp gp tank_p cap_cmim w=7u l=7u                $ 74 fF, about 7x the gate node
xcn gn tank_n cap_cmim w=7u l=7u                $ matches xcp
xwtp tank_p vss cparasitic c=2f                 $ bottom plate and tap wire
xwtn tank_n vss cparasitic c=2f                 $ bottom plate and tap wire
xwgp gp vss cparasitic c=2f                     $ gate wire
xwgn gn vss cparasitic c=2f                     $ gate wire

* self-biased pair
* Each half is held at its own trip point by a feedback resistor, so no bias port is needed.
xfp an gp vss rppd w=0.5u l=40u                 $ 21 kohm, corner far below 2 GHz
xfn ap gn vss rppd w=0.5u l=40u                 $ matches xfp
xn1 an gp tn vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u        $ min L for gain at 2 GHz
xn2 ap gn tn vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u        $ matches xn1
xp1 an gp tp vdd sg13_lv_pmos w=4.5u l=0.13u ng=3 as=1.08p ad=1.08p ps=7.44u pd=7.44u      $ 1.5x N, trip at vdd/2
xp2 ap gn tp vdd sg13_lv_pmos w=4.5u l=0.13u ng=3 as=1.08p ad=1.08p ps=7.44u pd=7.44u      $ matches xp1
xtn tn vss vss rppd w=3u l=2u                   $ shared tail, about 200 ohm
xtp vdd tp vss rppd w=3u l=2u                   $ shared tail, about 200 ohm

* restoring inverters
xn3 bp an vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u       $ 2 um, mismatch against speed
xp3 bp an vdd vdd sg13_lv_pmos w=3.4u l=0.13u ng=2 as=1.156p ad=0.646p ps=8.16u pd=4.16u   $ 1.7x N, equal edges with latch load
xn4 bn ap vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u       $ matches xn3
xp4 bn ap vdd vdd sg13_lv_pmos w=3.4u l=0.13u ng=2 as=1.156p ad=0.646p ps=8.16u pd=4.16u   $ matches xp3

* cross-coupled inverters
xn5 bn bp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ half of xn3, pulls edges together
xp5 bn bp vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ 1.5x N
xn6 bp bn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ matches xn5
xp6 bp bn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ matches xp5

* predrivers
xn7 cn bp vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u      $ fanout 3 from xn3
xp7 cn bp vdd vdd sg13_lv_pmos w=9.4u l=0.13u ng=6 as=2.256p ad=1.786p ps=15.41u pd=11.68u $ 1.57x N, centres duty
xn8 cp bn vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u      $ matches xn7
xp8 cp bn vdd vdd sg13_lv_pmos w=9.4u l=0.13u ng=6 as=2.256p ad=1.786p ps=15.41u pd=11.68u $ matches xp7

* output drivers
xn9 clk_p cn vss vss sg13_lv_nmos w=12u l=0.13u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u     $ 160 fF load, edges near 40 ps
xp9 clk_p cn vdd vdd sg13_lv_pmos w=18.5u l=0.13u ng=12 as=3.978p ad=3.515p ps=26.74u pd=23.06u $ 1.54x N, equal edges
xn10 clk_n cp vss vss sg13_lv_nmos w=12u l=0.13u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u    $ matches xn9
xp10 clk_n cp vdd vdd sg13_lv_pmos w=18.5u l=0.13u ng=12 as=3.978p ad=3.515p ps=26.74u pd=23.06u $ matches xp9
xwop clk_p vss cparasitic c=10f                 $ route to the sampling switch
xwon clk_n vss cparasitic c=10f                 $ route to the sampling switch

.ends clkbuf
