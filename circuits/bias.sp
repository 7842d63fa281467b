* Thiloq constant-gm bias, 100 uA into the DCO tail diode

.subckt bias vdd vss en ib

* enable
x_en_inv en_b en vdd vss sg13g2_inv_1   ; static

* beta multiplier core, 25 uA a branch
x_mn_diode nbias nbias vss vss sg13_lv_nmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u   ; 2 um L for flicker and output resistance
x_mn_wide pbias nbias rsrc vss sg13_lv_nmos w=64u l=2u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u   ; K = 4
x_res rsrc vss vss rppd w=1u l=13u   ; sets gm, about 3.4 kohm
x_mp_diode pbias pbias vdd vdd sg13_lv_pmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u   ; low Vov, headroom at ss
x_mp_mirror nbias pbias vdd vdd sg13_lv_pmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u   ; matches the diode

* output mirror
x_mp_out ib pbias vdd vdd sg13_lv_pmos w=128u l=2u ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u   ; 4x the branch for 100 uA
x_cfilt pbias vdd cap_cmim w=18u l=18u   ; about 0.5 pF, filters core noise

* start-up
x_mp_weak kick en_b vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; sub-uA pull-up
x_mn_sense kick nbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; wins over the pull-up once biased
x_mn_kick pbias kick nbias vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; off in operation, Vgs < 0

* shut-off
x_mn_kickoff kick en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; static switch
x_mp_off pbias en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; static switch
x_mn_off nbias en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; static switch

.ends bias
