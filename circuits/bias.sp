* Thiloq constant-gm bias, 100 uA into the DCO tail diode

.subckt bias vdd vss en ib

* enable
x_en_inv en_b en vdd vss sg13g2_inv_1   ; static

* beta multiplier, about 10 uA a branch
x_mn_diode nbias nbias vss vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u   ; weak inversion, so the current goes as nVt/R
x_mn_wide pbias nbias rsrc vss sg13_lv_nmos w=160u l=1u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u   ; K = 8
x_res rsrc vss vss rppd w=1u l=32u   ; about 8.4 kohm, sets the PTAT share
x_mp_diode pbias pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u   ; 2 um L for output resistance and flicker
x_mp_mirror nbias pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
x_cfilt pbias vdd cap_cmim w=18u l=18u   ; about 0.5 pF

* Vgs over rppd
* About 60 % of the output comes from this branch, which falls with temperature against the
* beta multiplier's rise. Both resistors are rppd, so at ss the higher Vth sits over a higher
* resistance and this branch moves by only 3 %.
* x_mn_vgs carries the branch current of x_mn_diode, and the loop through x_mn_follow holds
* its gate-source voltage across x_rvgs.
x_mp_copy cdrain pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
x_mn_vgs cdrain cgate vss vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u   ; copy of x_mn_diode
x_mn_follow cmir cdrain cgate vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   ; wide for headroom at ss, -40 C, 1.14 V
x_rvgs cgate vss vss rppd w=0.5u l=32u   ; about 17 kohm, sets the CTAT share
x_mp_cdiode cmir cmir vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
x_ccomp cdrain vss cap_cmim w=10u l=10u   ; about 0.15 pF, dominant pole of the loop

* output, four times each branch
x_mp_out_ptat ib pbias vdd vdd sg13_lv_pmos w=64u l=2u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
x_mp_out_ctat ib cmir vdd vdd sg13_lv_pmos w=64u l=2u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u

* start-up
* x_mn_sense copies x_mn_diode, so it sinks the branch current against the 0.7 to 1.5 uA of
* x_mp_weak even at -40 C, where nbias sits near 0.3 V.
x_mp_weak kick en_b vdd vdd sg13_lv_pmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; weak pull-up
x_mn_sense kick nbias vss vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
x_mn_kick pbias kick vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; pulls pbias down at start, off in operation

* shut-off
x_mn_kickoff kick en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x_mp_off pbias en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x_mn_off nbias en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x_mn_coff cdrain en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x_mp_coff cmir en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bias
