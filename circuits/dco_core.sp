* Thiloq LC DCO core: cross-coupled pair, tail mirror, three capacitor banks and the tracking flops

.subckt dco_core vdd vss tank_p tank_n ib pvt4 pvt3 pvt2 pvt1 pvt0 acq4 acq3 acq2 acq1 acq0
+ trk15 trk14 trk13 trk12 trk11 trk10 trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0 clk125 tail_fast

* tail mirror
x_mn_ref ib ib vss vss sg13_lv_nmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u   ; low current density, Vdsat near 0.2 V at ss
x_mn_tail tail tail_gate vss vss sg13_lv_nmos w=1360u l=0.5u ng=680 as=259p ad=258.4p ps=1623u pd=1618.4u   ; 85 reference units, 8.5 mA

* tail gate filter
* The 10 kHz pole keeps the bias noise off the tail at 1 MHz. The capacitor is a MIM, because
* a thin-oxide MOS capacitor leaks through the resistor and moved the tail by up to 6 % after
* start-up. Only the gate leakage of the tail and the replica sink (0.3 to 2.3 nA) flows
* through it now. tail_fast shorts the resistor while the bias starts and stays high for
* 127 reference cycles, because at ss the bias settles within 0.1 % only after 1 us.
x_rfilter ib tail_gate vss rhigh w=0.5u l=77u   ; 250 kohm
x_cfilter0 tail_gate vss cap_cmim w=68.665u l=68.665u   ; nine of the kit's largest MIM, 64 pF, a larger one slows the bias start
x_cfilter1 tail_gate vss cap_cmim w=68.665u l=68.665u
x_cfilter2 tail_gate vss cap_cmim w=68.665u l=68.665u
x_cfilter3 tail_gate vss cap_cmim w=68.665u l=68.665u
x_cfilter4 tail_gate vss cap_cmim w=68.665u l=68.665u
x_cfilter5 tail_gate vss cap_cmim w=68.665u l=68.665u
x_cfilter6 tail_gate vss cap_cmim w=68.665u l=68.665u
x_cfilter7 tail_gate vss cap_cmim w=68.665u l=68.665u
x_cfilter8 tail_gate vss cap_cmim w=68.665u l=68.665u
x_mn_fast ib tail_fast tail_gate vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u   ; about 150 ohm

* replica bias of the NMOS gates
* A copy of one NMOS pair device at the pair's current density sits on a resistor. The copy
* asks for more than the supply gives, so the mirror output runs in triode and nbias follows
* vdd about 0.1 V below it. We keep it so: a gate bias held off the supply raised the supply
* pushing from 31 to 47 MHz/V at tt, and one low enough for a saturated mirror left the tail
* no margin at ss.
x_mn_rep_sink rep_mirror tail_gate vss vss sg13_lv_nmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u   ; copies ib
x_mp_rep_diode rep_mirror rep_mirror vdd vdd sg13_lv_pmos w=64u l=1u ng=8 as=14.56p ad=12.16p ps=87.8u pd=67.04u   ; wide and long, little Vdsat and CLM
x_mp_rep_out nbias rep_mirror vdd vdd sg13_lv_pmos w=64u l=1u ng=8 as=14.56p ad=12.16p ps=87.8u pd=67.04u   ; in triode, see above
x_mn_rep nbias nbias rep_tail vss sg13_lv_nmos w=3.76u l=0.13u ng=2 as=1.2784p ad=0.7144p ps=8.88u pd=4.52u   ; pair device at the same current density
x_rrep rep_tail vss vss rppd w=0.5u l=9.5u   ; about 5 kohm
x_cnbias nbias vss cap_cmim w=20u l=20u   ; 0.6 pF, holds the gate bias against the tank

* cross-coupled pair
* Sized for start-up gain with the tail at 80 % and no wider, because the pair's capacitance
* sets the frequency pushing. About 0.9 pF of the 6.3 pF tank.
x_mp_left tank_p tank_n vdd vdd sg13_lv_pmos w=320u l=0.13u ng=64 as=62.3p ad=60.8p ps=354.92u pd=344.32u   ; 12 uA/um at tt
x_mp_right tank_n tank_p vdd vdd sg13_lv_pmos w=320u l=0.13u ng=64 as=62.3p ad=60.8p ps=354.92u pd=344.32u
x_mn_left tank_p gate_left tail vss sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.76u pd=172.16u   ; half the PMOS width, same gm
x_mn_right tank_n gate_right tail vss sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.76u pd=172.16u
x_ccouple_left tank_n gate_left cap_cmim w=51.6u l=51.6u   ; 4 pF, about 10x the NMOS gate
x_ccouple_right tank_p gate_right cap_cmim w=51.6u l=51.6u
x_rgate_left gate_left nbias vss rppd w=0.5u l=10u   ; 5 kohm, far above the gate reactance
x_rgate_right gate_right nbias vss rppd w=0.5u l=10u

* fixed tank capacitance
x_cfix_left tank_p tank_n cap_cmim w=35.8u l=35.8u   ; sets the band, split to keep the plates symmetric
x_cfix_right tank_n tank_p cap_cmim w=35.8u l=35.8u

* PVT bank, binary, 75 fF differential unit
x_cpvt4_left tank_p pvt4_left cap_cmim w=167.52u l=10.5u   ; 16 units, area trimmed for linearity
x_cpvt4_right tank_n pvt4_right cap_cmim w=167.52u l=10.5u
x_mn_pvt4_switch pvt4_left pvt4 pvt4_right vss sg13_lv_nmos w=512u l=0.13u ng=128 as=98.48p ad=97.28p ps=569.2u pd=560.6u   ; 16 x unit, same Ron C as bit 0
x_inv_pvt4 pvt4_b pvt4 vdd vss sg13g2_inv_1   ; plate bias, vdd when off, ground when on
x_rpvt4_left pvt4_left pvt4_b vss rhigh w=0.5u l=7u   ; far above the plate reactance
x_rpvt4_right pvt4_right pvt4_b vss rhigh w=0.5u l=7u

x_cpvt3_left tank_p pvt3_left cap_cmim w=83.765u l=10.5u   ; 8 units, area trimmed for linearity
x_cpvt3_right tank_n pvt3_right cap_cmim w=83.765u l=10.5u
x_mn_pvt3_switch pvt3_left pvt3 pvt3_right vss sg13_lv_nmos w=256u l=0.13u ng=64 as=49.84p ad=48.64p ps=288.9u pd=280.3u   ; 8 x unit, same Ron C as bit 0
x_inv_pvt3 pvt3_b pvt3 vdd vss sg13g2_inv_1   ; plate bias, vdd when off
x_rpvt3_left pvt3_left pvt3_b vss rhigh w=0.5u l=7u   ; far above the plate reactance
x_rpvt3_right pvt3_right pvt3_b vss rhigh w=0.5u l=7u

x_cpvt2_left tank_p pvt2_left cap_cmim w=41.895u l=10.5u   ; 4 units, area trimmed for linearity
x_cpvt2_right tank_n pvt2_right cap_cmim w=41.895u l=10.5u
x_mn_pvt2_switch pvt2_left pvt2 pvt2_right vss sg13_lv_nmos w=128u l=0.13u ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u   ; 4 x unit, same Ron C as bit 0
x_inv_pvt2 pvt2_b pvt2 vdd vss sg13g2_inv_1   ; plate bias, vdd when off
x_rpvt2_left pvt2_left pvt2_b vss rhigh w=0.5u l=7u   ; far above the plate reactance
x_rpvt2_right pvt2_right pvt2_b vss rhigh w=0.5u l=7u

x_cpvt1_left tank_p pvt1_left cap_cmim w=20.96u l=10.5u   ; 2 units, area trimmed for linearity
x_cpvt1_right tank_n pvt1_right cap_cmim w=20.96u l=10.5u
x_mn_pvt1_switch pvt1_left pvt1 pvt1_right vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u   ; 2 x unit, same Ron C as bit 0
x_inv_pvt1 pvt1_b pvt1 vdd vss sg13g2_inv_1   ; plate bias, vdd when off
x_rpvt1_left pvt1_left pvt1_b vss rhigh w=0.5u l=7u   ; far above the plate reactance
x_rpvt1_right pvt1_right pvt1_b vss rhigh w=0.5u l=7u

x_cpvt0_left tank_p pvt0_left cap_cmim w=10.5u l=10.5u   ; unit cap
x_cpvt0_right tank_n pvt0_right cap_cmim w=10.5u l=10.5u
x_mn_pvt0_switch pvt0_left pvt0 pvt0_right vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u   ; unit switch, Ron well below the unit reactance
x_inv_pvt0 pvt0_b pvt0 vdd vss sg13g2_inv_1   ; plate bias, vdd when off
x_rpvt0_left pvt0_left pvt0_b vss rhigh w=0.5u l=7u   ; far above the plate reactance
x_rpvt0_right pvt0_right pvt0_b vss rhigh w=0.5u l=7u

* acquisition bank, binary, 7.3 fF differential unit
x_cacq4_left tank_p acq4_left cap_cmim w=51.985u l=3.355u   ; 16 units, area trimmed for linearity
x_cacq4_right tank_n acq4_right cap_cmim w=51.985u l=3.355u
x_mn_acq4_switch acq4_left acq4 acq4_right vss sg13_lv_nmos w=51.2u l=0.13u ng=16 as=10.69p ad=9.728p ps=64.28u pd=57.28u   ; 16 x unit, same Ron C as bit 0
x_inv_acq4 acq4_b acq4 vdd vss sg13g2_inv_1   ; plate bias, vdd when off
x_racq4_left acq4_left acq4_b vss rhigh w=0.5u l=7u   ; far above the plate reactance
x_racq4_right acq4_right acq4_b vss rhigh w=0.5u l=7u

x_cacq3_left tank_p acq3_left cap_cmim w=26.19u l=3.355u   ; 8 units, area trimmed for linearity
x_cacq3_right tank_n acq3_right cap_cmim w=26.19u l=3.355u
x_mn_acq3_switch acq3_left acq3 acq3_right vss sg13_lv_nmos w=25.6u l=0.13u ng=8 as=5.824p ad=4.864p ps=35.64u pd=28.64u   ; 8 x unit, same Ron C as bit 0
x_inv_acq3 acq3_b acq3 vdd vss sg13g2_inv_1   ; plate bias, vdd when off
x_racq3_left acq3_left acq3_b vss rhigh w=0.5u l=7u   ; far above the plate reactance
x_racq3_right acq3_right acq3_b vss rhigh w=0.5u l=7u

x_cacq2_left tank_p acq2_left cap_cmim w=13.34u l=3.355u   ; 4 units, area trimmed for linearity
x_cacq2_right tank_n acq2_right cap_cmim w=13.34u l=3.355u
x_mn_acq2_switch acq2_left acq2 acq2_right vss sg13_lv_nmos w=12.8u l=0.13u ng=4 as=3.392p ad=2.432p ps=21.32u pd=14.32u   ; 4 x unit, same Ron C as bit 0
x_inv_acq2 acq2_b acq2 vdd vss sg13g2_inv_1   ; plate bias, vdd when off
x_racq2_left acq2_left acq2_b vss rhigh w=0.5u l=7u   ; far above the plate reactance
x_racq2_right acq2_right acq2_b vss rhigh w=0.5u l=7u

x_cacq1_left tank_p acq1_left cap_cmim w=6.94u l=3.355u   ; 2 units, area trimmed for linearity
x_cacq1_right tank_n acq1_right cap_cmim w=6.94u l=3.355u
x_mn_acq1_switch acq1_left acq1 acq1_right vss sg13_lv_nmos w=6.4u l=0.13u ng=2 as=2.176p ad=1.216p ps=14.16u pd=7.16u   ; 2 x unit, same Ron C as bit 0
x_inv_acq1 acq1_b acq1 vdd vss sg13g2_inv_1   ; plate bias, vdd when off
x_racq1_left acq1_left acq1_b vss rhigh w=0.5u l=14u   ; about 45 kohm, 20 times the plate reactance
x_racq1_right acq1_right acq1_b vss rhigh w=0.5u l=14u

x_cacq0_left tank_p acq0_left cap_cmim w=3.555u l=3.555u   ; unit cap, trimmed for its longer plate resistors
x_cacq0_right tank_n acq0_right cap_cmim w=3.555u l=3.555u
x_mn_acq0_switch acq0_left acq0 acq0_right vss sg13_lv_nmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u   ; unit switch, Ron well below the unit reactance
x_inv_acq0 acq0_b acq0 vdd vss sg13g2_inv_1   ; plate bias, vdd when off
x_racq0_left acq0_left acq0_b vss rhigh w=0.5u l=28u   ; about 90 kohm, 20 times the plate reactance
x_racq0_right acq0_right acq0_b vss rhigh w=0.5u l=28u

* tracking clock
x_clkbuf clock clk125 vdd vss sg13g2_buf_4

* tracking cells: TSPC flop with its output inverter, and a switched bridge
* The unit is the step of two 4.5 fF MIMs between the shorted plates and the 3.3 fF bridge MIM,
* so the junctions of the switch and resistors set little of it. The plates are biased
* through resistors from the flop's inverted output: to ground when the switch is on and to
* vdd, with the switch held hard off, when it is off.
* The flops are dynamic. While clk125 is stopped (divider reset) each code is held by charge
* on one node, so such stops must stay short.
x_mp_trk0_in trk0_xs trk0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u   ; min, 125 MHz
x_mp_trk0_x trk0_x clock trk0_xs vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk0_x trk0_x trk0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk0_y trk0_y clock vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk0_y trk0_y trk0_x trk0_ys vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mn_trk0_yclk trk0_ys clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk0_b trk0_b trk0_y vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk0_b trk0_b trk0_y trk0_bs vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mn_trk0_bclk trk0_bs clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk0_on trk0_on trk0_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u   ; min, light switch gate
x_mn_trk0_on trk0_on trk0_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_ctrk0_left tank_p trk0_left cap_cmim w=1.815u l=1.815u   ; 4.5 fF, centres the unit's spread over the MIM corners
x_ctrk0_right tank_n trk0_right cap_cmim w=1.815u l=1.815u
x_ctrk0_bridge trk0_left trk0_right cap_cmim w=1.49u l=1.49u   ; 3.3 fF, sets the off-state
x_mn_trk0_switch trk0_left trk0_on trk0_right vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; Q above 40 on
x_rtrk0_left trk0_left trk0_b vss rhigh w=0.5u l=35u   ; about 100 kohm, so its corner and drift barely move the unit
x_rtrk0_right trk0_right trk0_b vss rhigh w=0.5u l=35u

x_mp_trk1_in trk1_xs trk1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mp_trk1_x trk1_x clock trk1_xs vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk1_x trk1_x trk1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk1_y trk1_y clock vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk1_y trk1_y trk1_x trk1_ys vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mn_trk1_yclk trk1_ys clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk1_b trk1_b trk1_y vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk1_b trk1_b trk1_y trk1_bs vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mn_trk1_bclk trk1_bs clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk1_on trk1_on trk1_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk1_on trk1_on trk1_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_ctrk1_left tank_p trk1_left cap_cmim w=1.815u l=1.815u
x_ctrk1_right tank_n trk1_right cap_cmim w=1.815u l=1.815u
x_ctrk1_bridge trk1_left trk1_right cap_cmim w=1.49u l=1.49u
x_mn_trk1_switch trk1_left trk1_on trk1_right vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x_rtrk1_left trk1_left trk1_b vss rhigh w=0.5u l=35u
x_rtrk1_right trk1_right trk1_b vss rhigh w=0.5u l=35u

x_mp_trk2_in trk2_xs trk2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mp_trk2_x trk2_x clock trk2_xs vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk2_x trk2_x trk2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk2_y trk2_y clock vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk2_y trk2_y trk2_x trk2_ys vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mn_trk2_yclk trk2_ys clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk2_b trk2_b trk2_y vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk2_b trk2_b trk2_y trk2_bs vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mn_trk2_bclk trk2_bs clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk2_on trk2_on trk2_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk2_on trk2_on trk2_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_ctrk2_left tank_p trk2_left cap_cmim w=1.815u l=1.815u
x_ctrk2_right tank_n trk2_right cap_cmim w=1.815u l=1.815u
x_ctrk2_bridge trk2_left trk2_right cap_cmim w=1.49u l=1.49u
x_mn_trk2_switch trk2_left trk2_on trk2_right vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x_rtrk2_left trk2_left trk2_b vss rhigh w=0.5u l=35u
x_rtrk2_right trk2_right trk2_b vss rhigh w=0.5u l=35u

x_mp_trk3_in trk3_xs trk3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mp_trk3_x trk3_x clock trk3_xs vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk3_x trk3_x trk3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk3_y trk3_y clock vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk3_y trk3_y trk3_x trk3_ys vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mn_trk3_yclk trk3_ys clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk3_b trk3_b trk3_y vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk3_b trk3_b trk3_y trk3_bs vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mn_trk3_bclk trk3_bs clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk3_on trk3_on trk3_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk3_on trk3_on trk3_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_ctrk3_left tank_p trk3_left cap_cmim w=1.815u l=1.815u
x_ctrk3_right tank_n trk3_right cap_cmim w=1.815u l=1.815u
x_ctrk3_bridge trk3_left trk3_right cap_cmim w=1.49u l=1.49u
x_mn_trk3_switch trk3_left trk3_on trk3_right vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x_rtrk3_left trk3_left trk3_b vss rhigh w=0.5u l=35u
x_rtrk3_right trk3_right trk3_b vss rhigh w=0.5u l=35u

x_mp_trk4_in trk4_xs trk4 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mp_trk4_x trk4_x clock trk4_xs vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk4_x trk4_x trk4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk4_y trk4_y clock vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk4_y trk4_y trk4_x trk4_ys vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mn_trk4_yclk trk4_ys clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk4_b trk4_b trk4_y vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk4_b trk4_b trk4_y trk4_bs vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mn_trk4_bclk trk4_bs clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk4_on trk4_on trk4_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk4_on trk4_on trk4_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_ctrk4_left tank_p trk4_left cap_cmim w=1.815u l=1.815u
x_ctrk4_right tank_n trk4_right cap_cmim w=1.815u l=1.815u
x_ctrk4_bridge trk4_left trk4_right cap_cmim w=1.49u l=1.49u
x_mn_trk4_switch trk4_left trk4_on trk4_right vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x_rtrk4_left trk4_left trk4_b vss rhigh w=0.5u l=35u
x_rtrk4_right trk4_right trk4_b vss rhigh w=0.5u l=35u

x_mp_trk5_in trk5_xs trk5 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mp_trk5_x trk5_x clock trk5_xs vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk5_x trk5_x trk5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk5_y trk5_y clock vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk5_y trk5_y trk5_x trk5_ys vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mn_trk5_yclk trk5_ys clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk5_b trk5_b trk5_y vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk5_b trk5_b trk5_y trk5_bs vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mn_trk5_bclk trk5_bs clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk5_on trk5_on trk5_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk5_on trk5_on trk5_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_ctrk5_left tank_p trk5_left cap_cmim w=1.815u l=1.815u
x_ctrk5_right tank_n trk5_right cap_cmim w=1.815u l=1.815u
x_ctrk5_bridge trk5_left trk5_right cap_cmim w=1.49u l=1.49u
x_mn_trk5_switch trk5_left trk5_on trk5_right vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x_rtrk5_left trk5_left trk5_b vss rhigh w=0.5u l=35u
x_rtrk5_right trk5_right trk5_b vss rhigh w=0.5u l=35u

x_mp_trk6_in trk6_xs trk6 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mp_trk6_x trk6_x clock trk6_xs vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk6_x trk6_x trk6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk6_y trk6_y clock vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk6_y trk6_y trk6_x trk6_ys vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mn_trk6_yclk trk6_ys clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk6_b trk6_b trk6_y vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk6_b trk6_b trk6_y trk6_bs vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mn_trk6_bclk trk6_bs clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk6_on trk6_on trk6_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk6_on trk6_on trk6_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_ctrk6_left tank_p trk6_left cap_cmim w=1.815u l=1.815u
x_ctrk6_right tank_n trk6_right cap_cmim w=1.815u l=1.815u
x_ctrk6_bridge trk6_left trk6_right cap_cmim w=1.49u l=1.49u
x_mn_trk6_switch trk6_left trk6_on trk6_right vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x_rtrk6_left trk6_left trk6_b vss rhigh w=0.5u l=35u
x_rtrk6_right trk6_right trk6_b vss rhigh w=0.5u l=35u

x_mp_trk7_in trk7_xs trk7 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mp_trk7_x trk7_x clock trk7_xs vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk7_x trk7_x trk7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk7_y trk7_y clock vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk7_y trk7_y trk7_x trk7_ys vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mn_trk7_yclk trk7_ys clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk7_b trk7_b trk7_y vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk7_b trk7_b trk7_y trk7_bs vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mn_trk7_bclk trk7_bs clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk7_on trk7_on trk7_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk7_on trk7_on trk7_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_ctrk7_left tank_p trk7_left cap_cmim w=1.815u l=1.815u
x_ctrk7_right tank_n trk7_right cap_cmim w=1.815u l=1.815u
x_ctrk7_bridge trk7_left trk7_right cap_cmim w=1.49u l=1.49u
x_mn_trk7_switch trk7_left trk7_on trk7_right vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x_rtrk7_left trk7_left trk7_b vss rhigh w=0.5u l=35u
x_rtrk7_right trk7_right trk7_b vss rhigh w=0.5u l=35u

x_mp_trk8_in trk8_xs trk8 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mp_trk8_x trk8_x clock trk8_xs vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk8_x trk8_x trk8 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk8_y trk8_y clock vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk8_y trk8_y trk8_x trk8_ys vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mn_trk8_yclk trk8_ys clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk8_b trk8_b trk8_y vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk8_b trk8_b trk8_y trk8_bs vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mn_trk8_bclk trk8_bs clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk8_on trk8_on trk8_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk8_on trk8_on trk8_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_ctrk8_left tank_p trk8_left cap_cmim w=1.815u l=1.815u
x_ctrk8_right tank_n trk8_right cap_cmim w=1.815u l=1.815u
x_ctrk8_bridge trk8_left trk8_right cap_cmim w=1.49u l=1.49u
x_mn_trk8_switch trk8_left trk8_on trk8_right vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x_rtrk8_left trk8_left trk8_b vss rhigh w=0.5u l=35u
x_rtrk8_right trk8_right trk8_b vss rhigh w=0.5u l=35u

x_mp_trk9_in trk9_xs trk9 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mp_trk9_x trk9_x clock trk9_xs vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk9_x trk9_x trk9 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk9_y trk9_y clock vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk9_y trk9_y trk9_x trk9_ys vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mn_trk9_yclk trk9_ys clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk9_b trk9_b trk9_y vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk9_b trk9_b trk9_y trk9_bs vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mn_trk9_bclk trk9_bs clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk9_on trk9_on trk9_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk9_on trk9_on trk9_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_ctrk9_left tank_p trk9_left cap_cmim w=1.815u l=1.815u
x_ctrk9_right tank_n trk9_right cap_cmim w=1.815u l=1.815u
x_ctrk9_bridge trk9_left trk9_right cap_cmim w=1.49u l=1.49u
x_mn_trk9_switch trk9_left trk9_on trk9_right vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x_rtrk9_left trk9_left trk9_b vss rhigh w=0.5u l=35u
x_rtrk9_right trk9_right trk9_b vss rhigh w=0.5u l=35u

x_mp_trk10_in trk10_xs trk10 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mp_trk10_x trk10_x clock trk10_xs vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk10_x trk10_x trk10 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk10_y trk10_y clock vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk10_y trk10_y trk10_x trk10_ys vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mn_trk10_yclk trk10_ys clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk10_b trk10_b trk10_y vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk10_b trk10_b trk10_y trk10_bs vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mn_trk10_bclk trk10_bs clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk10_on trk10_on trk10_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk10_on trk10_on trk10_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_ctrk10_left tank_p trk10_left cap_cmim w=1.815u l=1.815u
x_ctrk10_right tank_n trk10_right cap_cmim w=1.815u l=1.815u
x_ctrk10_bridge trk10_left trk10_right cap_cmim w=1.49u l=1.49u
x_mn_trk10_switch trk10_left trk10_on trk10_right vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x_rtrk10_left trk10_left trk10_b vss rhigh w=0.5u l=35u
x_rtrk10_right trk10_right trk10_b vss rhigh w=0.5u l=35u

x_mp_trk11_in trk11_xs trk11 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mp_trk11_x trk11_x clock trk11_xs vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk11_x trk11_x trk11 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk11_y trk11_y clock vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk11_y trk11_y trk11_x trk11_ys vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mn_trk11_yclk trk11_ys clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk11_b trk11_b trk11_y vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk11_b trk11_b trk11_y trk11_bs vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mn_trk11_bclk trk11_bs clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk11_on trk11_on trk11_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk11_on trk11_on trk11_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_ctrk11_left tank_p trk11_left cap_cmim w=1.815u l=1.815u
x_ctrk11_right tank_n trk11_right cap_cmim w=1.815u l=1.815u
x_ctrk11_bridge trk11_left trk11_right cap_cmim w=1.49u l=1.49u
x_mn_trk11_switch trk11_left trk11_on trk11_right vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x_rtrk11_left trk11_left trk11_b vss rhigh w=0.5u l=35u
x_rtrk11_right trk11_right trk11_b vss rhigh w=0.5u l=35u

x_mp_trk12_in trk12_xs trk12 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mp_trk12_x trk12_x clock trk12_xs vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk12_x trk12_x trk12 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk12_y trk12_y clock vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk12_y trk12_y trk12_x trk12_ys vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mn_trk12_yclk trk12_ys clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk12_b trk12_b trk12_y vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk12_b trk12_b trk12_y trk12_bs vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mn_trk12_bclk trk12_bs clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk12_on trk12_on trk12_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk12_on trk12_on trk12_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_ctrk12_left tank_p trk12_left cap_cmim w=1.815u l=1.815u
x_ctrk12_right tank_n trk12_right cap_cmim w=1.815u l=1.815u
x_ctrk12_bridge trk12_left trk12_right cap_cmim w=1.49u l=1.49u
x_mn_trk12_switch trk12_left trk12_on trk12_right vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x_rtrk12_left trk12_left trk12_b vss rhigh w=0.5u l=35u
x_rtrk12_right trk12_right trk12_b vss rhigh w=0.5u l=35u

x_mp_trk13_in trk13_xs trk13 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mp_trk13_x trk13_x clock trk13_xs vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk13_x trk13_x trk13 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk13_y trk13_y clock vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk13_y trk13_y trk13_x trk13_ys vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mn_trk13_yclk trk13_ys clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk13_b trk13_b trk13_y vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk13_b trk13_b trk13_y trk13_bs vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mn_trk13_bclk trk13_bs clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk13_on trk13_on trk13_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk13_on trk13_on trk13_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_ctrk13_left tank_p trk13_left cap_cmim w=1.815u l=1.815u
x_ctrk13_right tank_n trk13_right cap_cmim w=1.815u l=1.815u
x_ctrk13_bridge trk13_left trk13_right cap_cmim w=1.49u l=1.49u
x_mn_trk13_switch trk13_left trk13_on trk13_right vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x_rtrk13_left trk13_left trk13_b vss rhigh w=0.5u l=35u
x_rtrk13_right trk13_right trk13_b vss rhigh w=0.5u l=35u

x_mp_trk14_in trk14_xs trk14 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mp_trk14_x trk14_x clock trk14_xs vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk14_x trk14_x trk14 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk14_y trk14_y clock vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk14_y trk14_y trk14_x trk14_ys vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mn_trk14_yclk trk14_ys clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk14_b trk14_b trk14_y vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk14_b trk14_b trk14_y trk14_bs vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mn_trk14_bclk trk14_bs clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk14_on trk14_on trk14_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk14_on trk14_on trk14_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_ctrk14_left tank_p trk14_left cap_cmim w=1.815u l=1.815u
x_ctrk14_right tank_n trk14_right cap_cmim w=1.815u l=1.815u
x_ctrk14_bridge trk14_left trk14_right cap_cmim w=1.49u l=1.49u
x_mn_trk14_switch trk14_left trk14_on trk14_right vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x_rtrk14_left trk14_left trk14_b vss rhigh w=0.5u l=35u
x_rtrk14_right trk14_right trk14_b vss rhigh w=0.5u l=35u

x_mp_trk15_in trk15_xs trk15 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mp_trk15_x trk15_x clock trk15_xs vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk15_x trk15_x trk15 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk15_y trk15_y clock vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk15_y trk15_y trk15_x trk15_ys vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mn_trk15_yclk trk15_ys clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk15_b trk15_b trk15_y vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk15_b trk15_b trk15_y trk15_bs vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mn_trk15_bclk trk15_bs clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_mp_trk15_on trk15_on trk15_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
x_mn_trk15_on trk15_on trk15_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
x_ctrk15_left tank_p trk15_left cap_cmim w=1.815u l=1.815u
x_ctrk15_right tank_n trk15_right cap_cmim w=1.815u l=1.815u
x_ctrk15_bridge trk15_left trk15_right cap_cmim w=1.49u l=1.49u
x_mn_trk15_switch trk15_left trk15_on trk15_right vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x_rtrk15_left trk15_left trk15_b vss rhigh w=0.5u l=35u
x_rtrk15_right trk15_right trk15_b vss rhigh w=0.5u l=35u

.ends dco_core
